varcx output stage table: {{title}}
* The output stage's input (the last port of the cell's _stage subcircuit) and the output are
* forced by sources. One nested DC sweep, the output inner and the stage input outer, gives the
* current that the cell pushes into its output at every pair of levels: i(vout) is positive
* where the cell sources current into the net. The cell's other inputs hold the values that
* enable the output stage; the forced input overrides the stage that drives it. A sink's sweep
* gives Newton the sink's stored state as a starting guess, because its latches are bistable.
.include "{{model}}"
.include "{{netlist}}"
.temp {{temp}}
vdd vdd 0 {{vdd}}
vss vss 0 0
vstage stage 0 0
vout out 0 0
xdut {{ports}}
{{initial}}
.control
pre_osdi {{osdi}}
set num_threads=1
dc vout {{out_from}} {{out_to}} {{out_step}} vstage {{in_from}} {{in_to}} {{in_step}}
set filetype=ascii
write {{raw}} v(stage) v(out) i(vout)
.endc
.end
