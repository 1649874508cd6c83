varcx check: leakage of {{cell}} from a plain DC operating point
.include "{{model}}"
.include "{{netlist}}"
.temp {{temp}}
vdd vdd 0 {{vdd}}
vss vss 0 0
{{held}}
xdut {{ports}} {{cell}}
.control
pre_osdi {{osdi}}
set num_threads=1
op
let supply = i(vdd)
print supply
.endc
.end
