varcx driver fit: {{title}}
* One copy of the cell drives the victim wire (ICG) or an aggressor wire (buffer) of each
* training net; the other wires are tied to ground at their near ends. The input rises, then
* falls, so that both edges are measured in one run.
.include "{{model}}"
.include "{{netlist}}"
{{nets}}
.temp {{temp}}
.options method=gear reltol=1e-3
vdd vdd 0 {{vdd}}
vss vss 0 0
vin in 0 pwl({{input}})
{{instances}}
.control
pre_osdi {{osdi}}
set num_threads=1
tran 1p {{stop}} 0 2p
{{measures}}
.endc
.end
