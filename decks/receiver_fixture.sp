varcx receiver fixture: {{title}}
* The sink's clock pin is driven by an ideal ramp through a resistor, with a fixed capacitance on
* the pin, first rising and then falling. Each point sets the resistor. A zero-volt source in
* series with the clock pin carries the charge into the pin alone.
.include "{{model}}"
{{includes}}
.param vdd={{vdd}} rdrive=1k
.temp {{temp}}
.options method=gear reltol=1e-4
vdd vdd 0 {vdd}
vss vss 0 0
vsrc src 0 pwl({{ramp}})
{{fixtures}}
{{sinks}}
.control
pre_osdi {{osdi}}
set num_threads=1
{{points}}
.endc
.end
