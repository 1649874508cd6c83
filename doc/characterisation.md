# Characterisation

`varcx charlib` characterises cells at one corner from the kit's own transistor netlists and writes one Liberty file for the corner. Every number in the file comes from our ngspice runs. The kit's Liberty is read for its header only: thresholds, slew derate, units, `nom_voltage`, `nom_temperature`, `nom_process` and the axes of its delay template.

## Netlists and models

The netlists are the kit's `.sp` files (`asap7sc7p5t_28_R.sp`, `_L` and `_SL`), which carry the extracted parasitics. `kit::prepare` takes the cell's subcircuit with every `PM_` subcircuit it uses and makes three changes for ngspice:

| change | reason |
|---|---|
| device names get a leading N (`M0` becomes `NM0`) | ngspice only hands N devices to an OSDI model (BSIM-CMG from `bsimcmg.osdi`) |
| the `W=` parameter is dropped | BSIM-CMG takes the fin count `nfin` and refuses W |
| resistors below 1 mohm are raised to 1 mohm | the extracted 1e-5 ohm resistors stop the operating point |

The result goes to `build/netlists/CELL.sp`. Sign-off prepares the kit netlists on its own, so its re-simulation is an independent check of this step.

## Decks

All timing, energy and capacitance runs use one template, `decks/cell.sp`. Its inputs step through a vector sequence written as text, for example

    CLK=0 ENA=1 SE=0 / GCLK=0 | CLK=1 / GCLK=1 | CLK=0 / GCLK=0

where each step lists the inputs that change and, after the slash, the outputs expected when it ends. Step 0 lasts `lead` and every later step `step`. A rising input takes `rampr` and a falling one `rampf` from rail to rail, which is the table slew divided by the slew derate and by the span between the slew thresholds (a 10-90 slew of 80 ps is a 100 ps ramp). The input is a straight ramp, as sign-off drives it.

One deck covers one slew row of one arc: the loads of the row are points of a single `.control` block (`alterparam`, `reset`, `tran`, `meas`). Each point's step is the input ramp plus 100 ps plus 15 ps per fF of load. Transient analysis uses gear integration and reltol 1e-3 with a largest step of 2 ps. Loads below 7.5 fF give output edges of a few picoseconds, so there the largest step is a tenth of a rough edge estimate (5 ps plus 2 ps per fF), but never below 0.25 ps. Before this cut, the 10 ps fall slew of ICGx2 at 0.72 fF read 6.69 ps against sign-off's 5.84 to 5.96 ps (sign-off run of 2026-12-19 on the library written with a 2 ps step everywhere).

Every output level that a sequence expects is measured 1 ps before its step ends and must lie within 2% of VDD of its rail. A point that has not settled fails the run.

## Measurements

| figure | definition |
|---|---|
| delay | related input at its `input_threshold_pct` to the last crossing of the output's `output_threshold_pct` |
| transition | last crossings of the slew thresholds, times `slew_derate_from_library` |
| internal energy of an output edge | energy from VDD over the step, less the step's length times the VDD current at its end, less C V^2 where the output rises into its load |
| internal energy of an input pin | the same over a step in which the pin toggles and no output moves |
| pin capacitance | charge out of the input's source over the edge, over VDD, averaged over the slew axis |
| leakage | VDD times the DC current from VDD in a DC operating point of the state |

The charge that an input's source delivers over a full edge depends only on the start and end states, so the pin capacitance hardly moves with slew. Rise and fall capacitance are each the largest over the pin's cases. For ICGx2 that means CLK with the gate open and closed, and ENA and SE with CLK low and high.

Leakage cannot be read from the end of a transient. After an edge some internal nodes creep towards their rail through devices that are off, and in ICGx2 the VDD current 40 ns after an SE pulse was still a third above its DC value (0.49 nA against 0.37 nA, in a transient run once on 2026-12-19 while the method was chosen, and not repeated in CI). We therefore walk the states with a transient (`leakage states` deck), write the node voltages halfway through each state to an ASCII rawfile, and start one DC operating point per state from them (`decks/leakage.sp`, with a `.nodeset` on every node). A latch thus keeps the value it was given. Without the node guesses, the state CLK & ENA & SE & GCLK of ICGx2 settled with GCLK low. The DC deck also measures each output and fails if it left its expected level.

## Arcs and side states

A delay arc is run under every side state that allows it, and each table entry is the slowest of them. The internal energy is taken from the first side state listed, the functional one.

| cell | arc | side states |
|---|---|---|
| BUFx4_ASAP7_75t_R | A to Y, positive unate | none |
| ICGx2_ASAP7_75t_R | CLK to GCLK, positive unate | ENA=1 SE=0; ENA=0 SE=1; ENA=1 SE=1; ENA falling while CLK is high |

In the last ICGx2 state the gate is closed during the high phase, so GCLK falls with ENA and SE both low.

ICGx2 is written as `clock_gating_integrated_cell : latch_posedge_precontrol`, with a statetable on CLK, ENA and SE for the internal node IQ (transparent while CLK is low and holding ENA | SE) and `state_function : "CLK & IQ"` on GCLK. CLK, ENA, SE and GCLK carry `clock_gate_clock_pin`, `clock_gate_enable_pin`, `clock_gate_test_pin` and `clock_gate_out_pin`.

## Axes

The slew axis is the kit template's (5 to 320 ps). The load axis is the kit template's (0.72 to 46.08 fF) with 92.16 and 200 fF added, so that it reaches 200 fF.

## Checks of our own

Sign-off re-simulates delays and slews on and between grid points. It compares pin capacitance, leakage and energy only within a factor of 1.35, so `tests/crosscheck.rs` compares each of them at one point of BUFx4 with a simulation of another kind, to 5%:

| figure | second simulation | agreement (`cargo test --release --test crosscheck`, 2026-12-19) |
|---|---|---|
| A rise and fall capacitance at 20 ps | small-signal admittance at 1 MHz, biased in 5 mV steps across the swing and integrated | 0.20% and 0.04% |
| leakage with A low and A high | a plain DC operating point with no node guesses | 0.18% and 0.00% |
| rise plus fall energy at 20 ps, 1.44 fF | mean VDD current over three periods of a pulse train, less C V^2 | 0.00% |
