varcx output stage capacitance: {{title}}
* The output stage's input and the output are held at one bias point by sources, then one of
* them moves by a small step. The charge through the output's source over the window, less
* the charge that the stage's DC current carries (the current before the step over its first
* part, the mean over the step, the current after it over the rest), is the charge that the
* step moved through the capacitances. Stepping the output gives the output capacitance with
* the input held; stepping the input gives the Miller capacitance from input to output. The
* operating point with every gate forced against its own driver needs more than the default
* 100 iterations at some bias points, hence itl1.
.include "{{model}}"
.include "{{netlist}}"
.param vdd={{vdd}} vin={{vin}} vout={{vout}} din=0 dout=0
.temp {{temp}}
.options method=gear reltol=1e-4 itl1=500
vdd vdd 0 {vdd}
vss vss 0 0
vstage stage 0 pwl(0 {vin} {{t0}} {vin} {{t1}} {vin+din})
vout out 0 pwl(0 {vout} {{t0}} {vout} {{t1}} {vout+dout})
xdut {{ports}}
.control
pre_osdi {{osdi}}
set num_threads=1
{{points}}
.endc
.end
