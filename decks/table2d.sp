varcx second simulation of the current-source drivers: {{title}}
* The drivers' current tables drive the full ladder of the net as XSPICE table2d sources, with
* the same capacitances and recorded stage inputs as varcx's own solver, so that ngspice
* integrates the same model. Each driver has its recorded stage input as a PWL source; table2d
* reads (stage input, output) and pushes the table's current into the output (table2d draws its
* value out of the first node of %id, here ground). Two more table2d sources give the output and
* Miller capacitances at the present bias as voltages on 1 ohm sense resistors, and B sources draw
* the output capacitance's charge from the output's slope and push the Miller capacitance times
* the stage input's slope into the output, both slopes from 1 fF capacitors into grounded sense
* sources. Each sink's clock pin is its input stage: a table2d source for the inverter's current
* into the internal node, and table2d sources into 1 ohm sense resistors whose voltages are the
* stage's capacitances at the present bias, used by B sources. With verbose=1 table2d prints a
* message whenever a point leaves its table, where it would hold the edge value, and varcx fails
* the run on that message.
.include "{{net}}"
.options method=trap reltol=1e-6
{{models}}
{{drivers}}
xnet {{net_ports}} {{net_name}}
{{pins}}
.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.endc
.end
