varcx testbench: {{title}}
* ICGx2 drives the victim of the net from its near end, and the four sinks tap it at L/4,
* L/2, 3L/4 and L. BUFx4 cells drive the aggressors from their near ends; the far ends are
* open. Each point sets the sources' levels and start times with alterparam.
.include "{{model}}"
{{includes}}
.param vdd={{vdd}} ramp={{ramp}} {{params}}
.temp {{temp}}
* The operating point takes most of a point's time, so it starts with source stepping
* (noopiter gminsteps=0) at tt and ss, where that is five times faster than the default, and
* with gmin stepping (noopiter) at ff, where the first two fail at the ICG's latch.
.options method=gear reltol=1e-3 {{op}}
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pwl(0 {clk0} {tclk} {clk0} {tclk+ramp} {clk1})
vena ena 0 {vdd}
vse se 0 0
xicg vss vdd ena se clk gclk ICGx2_ASAP7_75t_R
xnet {{net_ports}} {{net}}
{{aggressors}}
{{sinks}}
* sink states from the state run, on the gate node of every transistor of the five sequentials
{{initial}}
.control
pre_osdi {{osdi}}
set num_threads=1
save {{saved}}
{{points}}
.endc
.end
