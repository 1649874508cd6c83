varcx receiver stage capacitance: {{title}}
* The sink's clock pin (node stage) and the outputs of the inverter that it drives (node out, the
* sink's internal clock node) are held at one bias point by sources, then one of them moves by a
* small step. The charge through each source, less the charge that its DC current carries, is
* taken over windows that end at several times after the step. Stepping the pin gives the pin's
* own capacitance and its Miller charge into the internal node. Stepping the internal node gives
* the Miller charge back into the pin and the internal node's load, which keeps drawing charge
* for some picoseconds after the step through the cell's wiring and the clocked stages behind it.
* Newton starts from the sink's state with the clock high where the internal node is low, with
* the clock low where it is high, and from no guess at mid-swing, where the latches behind the
* node have no clear state and Newton and gmin stepping can fail before source stepping finds
* the operating point. At ff Newton still went to NaN at some points below mid-swing until every
* node had a 1 Tohm shunt to ground, which carries about a picoampere.
.include "{{model}}"
.include "{{netlist}}"
.param vdd={{vdd}} vin=0 vout=0 din=0 dout=0
.temp {{temp}}
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12
vdd vdd 0 {vdd}
vss vss 0 0
vstage stage 0 pwl(0 {vin} {{t0}} {vin} {{t1}} {vin+din})
vout out 0 pwl(0 {vout} {{t0}} {vout} {{t1}} {vout+dout})
xdut {{ports}}
{{initial}}
.control
pre_osdi {{osdi}}
set num_threads=1
{{points}}
.endc
.end
