varcx testbench: {{title}}
* ICGx2 drives the victim of the net from its near end, and the four sinks tap it at L/4,
* L/2, 3L/4 and L. BUFx4 cells drive the aggressors from their near ends; the far ends are
* open. Each point sets the sources' levels and start times with alterparam.
.include "{{model}}"
{{includes}}
.param vdd={{vdd}} ramp={{ramp}} {{params}}
.temp {{temp}}
* The operating point is plain Newton from the guesses below: about 20 iterations at tt and
* ss, and up to 101 at ff (M3_L50_S1p0_1p5_A2 with the victim low and both aggressors high, 98
* even from its own operating point), so Newton gets 300 rather than ngspice's 100. ngspice's
* default order stays, so gmin and source stepping still follow if Newton fails; they start
* from nothing and can leave a latch in the other state, which the check of the sink outputs
* at t = 0 catches.
.options method=gear reltol=1e-3 itl1=300
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pwl(0 {clk0} {tclk} {clk0} {tclk+ramp} {clk1})
vena ena 0 {vdd}
vse se 0 0
xicg vss vdd ena se clk gclk ICGx2_ASAP7_75t_R
xnet {{net_ports}} {{net}}
{{aggressors}}
{{sinks}}
* Newton's starting guess on every named node of the cells and on the wire ends, from the state
* run. Every node is guessed, because Newton from 0 V fails even on a lone BUFx4, and no node
* is held with .ic, which would clamp the operating point to a sample taken mid-transient.
{{guesses}}
.control
pre_osdi {{osdi}}
set num_threads=1
save {{saved}}
{{points}}
.endc
.end
