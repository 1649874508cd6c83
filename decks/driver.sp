varcx driver fit: {{title}}
* One copy of the cell drives the victim wire (ICG) or an aggressor wire (buffer) of each
* training net; the other wires are tied to ground at their near ends. The input rises, then
* falls, so that both edges are measured in one run. The cell is its _stage subcircuit, whose
* first added port, a gate of the output stage, is recorded for the current-source model. The
* maximum step is 0.5 ps because that recording is the model's input: at 2 ps its edge was 11 mV
* off a 0.2 ps run, at 0.5 ps 0.7 mV.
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
tran 0.5p {{stop}} 0 0.5p
{{measures}}
{{record}}
.endc
.end
