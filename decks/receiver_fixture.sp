varcx receiver fixture: {{title}}
* The sink's clock pin is driven by an ideal ramp through a resistor, with a fixed capacitance on
* the pin, first rising and then falling. Each point sets the resistor. A zero-volt source in
* series with the clock pin carries the charge into the pin alone. Newton starts from the sink's
* voltages in the state run and may take 300 iterations. At ff with neither, and again with the
* guess and the default 100 iterations, no operating point was found for the 6 kohm point of
* SDFHx1 and DFFHQNx2, by Newton or by any stepping mode.
.include "{{model}}"
{{includes}}
.param vdd={{vdd}} rdrive=1k
.temp {{temp}}
.options method=gear reltol=1e-4 itl1=300
vdd vdd 0 {vdd}
vss vss 0 0
vsrc src 0 pwl({{ramp}})
{{fixtures}}
{{sinks}}
{{initial}}
.control
pre_osdi {{osdi}}
set num_threads=1
{{points}}
.endc
.end
