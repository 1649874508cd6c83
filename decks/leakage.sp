varcx leakage state: {{title}}
* DC operating point of one input state. The node guesses come from the transient that
* set the state, so a latch keeps the value it was given.
.include "{{model}}"
.include "{{netlist}}"
.temp {{temp}}
vdd vdd 0 {{vdd}}
vss vss 0 0
{{sources}}
xdut {{ports}} {{cell}}
{{nodesets}}
.control
pre_osdi {{osdi}}
set num_threads=1
op
let ivdd = i(vdd)
print ivdd
{{levels}}
.endc
.end
