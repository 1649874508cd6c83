varcx sink states: {{title}}
* The ICG and the four sinks share one ideal clock. CLK rises with D at the stored value; the
* flip-flops' D then moves to its complement, CLK falls, and the latch's D follows. The node
* voltages at the two sample times give the testbench's starting guesses for a high and a low
* clock. A BUFx4 on the same clock gives those of the aggressor buffers, input low and high.
.include "{{model}}"
{{includes}}
.temp {{temp}}
.options method=gear reltol=1e-3
vdd vdd 0 {{vdd}}
vss vss 0 0
vclk clk 0 pwl({{clock}})
vdflop dflop 0 pwl({{flop_data}})
vdlatch dlatch 0 pwl({{latch_data}})
vena ena 0 {{vdd}}
vse se 0 0
xicg vss vdd ena se clk gclk ICGx2_ASAP7_75t_R
{{buffer}}
{{sinks}}
.control
pre_osdi {{osdi}}
set num_threads=1
tran {{step}} {{stop}} 0 2p
{{measures}}
set filetype=ascii
linearize
write {{raw}}
.endc
.end
