varcx cell run: {{title}}
* Inputs step through a vector sequence: step 0 lasts {lead}, every later step {step}.
* Rising inputs take {rampr} and falling ones {rampf} from rail to rail.
.include "{{model}}"
.include "{{netlist}}"
.param vdd={{vdd}} rampr=10p rampf=10p lead=20p step=1n load=1f
.temp {{temp}}
.options method=gear reltol=1e-3
vdd vdd 0 {vdd}
vss vss 0 0
{{sources}}
xdut {{ports}} {{cell}}
{{loads}}
.control
pre_osdi {{osdi}}
set num_threads=1
{{points}}
.endc
.end
