varcx check: input capacitance of {{cell}} pin {{pin}} from small-signal admittance
* The input is biased in small steps across the swing and the AC current at 1 MHz gives
* C(V) = -imag(i(vin)) / (2 pi f). The test integrates C(V) over the swing, which is the
* charge a full transition delivers.
.include "{{model}}"
.include "{{netlist}}"
.temp {{temp}}
vdd vdd 0 {{vdd}}
vss vss 0 0
vin {{node}} 0 dc 0 ac 1
{{held}}
xdut {{ports}} {{cell}}
{{loads}}
.control
pre_osdi {{osdi}}
set num_threads=1
{{points}}
.endc
.end
