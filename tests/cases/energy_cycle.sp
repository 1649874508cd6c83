varcx check: energy of {{cell}} per input cycle from the mean supply current
* Six periods of a pulse train; the mean VDD current over the last three gives the energy of
* one rising and one falling output edge.
.include "{{model}}"
.include "{{netlist}}"
.temp {{temp}}
vdd vdd 0 {{vdd}}
vss vss 0 0
vin {{node}} 0 pulse(0 {{vdd}} {{delay}} {{ramp}} {{ramp}} {{width}} {{period}})
{{held}}
xdut {{ports}} {{cell}}
cload {{output}} 0 {{load}}
.control
pre_osdi {{osdi}}
set num_threads=1
tran 1p {{stop}} 0 {{max_step}}
meas tran supply avg i(vdd) from={{from}} to={{stop}}
.endc
.end
