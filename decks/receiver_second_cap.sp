varcx receiver stage capacitance with the second inverter: {{title}}
* As receiver_cap.sp, with the outputs of the inverter behind the internal clock node (node
* second) held by a third source. Points of the first kind hold the second output where that
* inverter rests and step the pin or the internal node. Points of the second kind step the
* internal node or the second output, with the pin held on the side that keeps the internal node
* where it is forced, and give the second inverter's Miller charges both ways and the second
* output's load. The third source feeds the second output through 10 ohm: forced directly, the
* operating point search of DFFHQNx2 at mid-swing stopped on a singular matrix at the second
* inverter's transistors at ss, as did a scratch run of SDFHx1 with its second output held low.
* The inverter's DC current moves the node by about a millivolt across it, and the charge through
* the source is the same. Gmin stepping is off in the decks with the internal node high or low:
* there it failed where Newton failed from the guess and left singular-matrix warnings at the
* second inverter's gate net (SDFHx1 at ss, internal node low), and source stepping found the
* operating point. At mid-swing, with no guess, SDFHx1 needs it. Every point takes the charge
* through all three sources, because the pin's wiring couples to the second output directly.
.include "{{model}}"
.include "{{netlist}}"
.param vdd={{vdd}} vin=0 vout=0 vsec=0 din=0 dout=0 dsec=0
.temp {{temp}}
.options method=gear reltol=1e-4 itl1=500 rshunt=1e12{{stepping}}
vdd vdd 0 {vdd}
vss vss 0 0
vstage stage 0 pwl(0 {vin} {{t0}} {vin} {{t1}} {vin+din})
vout out 0 pwl(0 {vout} {{t0}} {vout} {{t1}} {vout+dout})
vsecond feed 0 pwl(0 {vsec} {{t0}} {vsec} {{t1}} {vsec+dsec})
rsecond feed second 10
xdut {{ports}}
{{initial}}
.control
pre_osdi {{osdi}}
set num_threads=1
{{points}}
.endc
.end
