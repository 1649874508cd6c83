varcx receiver stage capacitance without the node shunt: {{title}}
* This is the deck of receiver_cap.sp without the 1 Tohm shunt from every node to ground. At tt
* and ss it runs only where that deck with the same bias points failed, and at ff it runs first,
* with receiver_cap.sp where it fails. With the shunt, BSIM-CMG went to NaN in Newton and in
* every stepping mode at ff at every bias point of SDFHx1's three decks and of DFFHQNx2's deck
* above mid-swing. Without it every point of those decks converged from the same guesses.
* The pin (node stage) and the internal clock node (node out) are held at one bias point, then
* one of them moves by a small step, and the charge through each source is taken over windows
* that end at several times after the step, as in receiver_cap.sp.
.include "{{model}}"
.include "{{netlist}}"
.param vdd={{vdd}} vin=0 vout=0 din=0 dout=0
.temp {{temp}}
.options method=gear reltol=1e-4 itl1=500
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
