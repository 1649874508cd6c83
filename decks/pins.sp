varcx sink clock pins: {{title}}
* Each sink's clock pin is driven by an ideal ramp of its own, with its data input and its state
* as in the testbench before this edge. The charge out of each clock source over the edge,
* over the swing, is that pin's capacitance for the edge.
.include "{{model}}"
{{includes}}
.temp {{temp}}
.options method=gear reltol=1e-3
vdd vdd 0 {{vdd}}
vss vss 0 0
{{sources}}
{{sinks}}
* Newton's starting guess on every named node of the four sinks, from the state run
{{initial}}
.control
pre_osdi {{osdi}}
set num_threads=1
tran 0.1p {{stop}} 0 0.5p
{{measures}}
.endc
.end
