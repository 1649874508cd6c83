# Current-source driver models

The reduced net needs a driver in front of it, and a ramp behind one resistance is not close enough to the transistor. While the victim switches, the ICG's output stage behaves more like a current source than like a resistor, so coupled noise moves the waveform further than a linear driver allows. We therefore model the output stage of ICGx2_ASAP7_75t_R and of BUFx4_ASAP7_75t_R as a current source controlled by its own input and output voltages, and integrate it together with the reduced net. The code is in `src/driver/`, the runs it shares with the testbench in `src/circuit/`, and its second simulation in `src/bench/table2d.rs`.

    cargo run --release -- drivers --corner tt
    cargo run --release -- drivers tests/cases/M3_L50_S1p0_1p5_A2.sp tests/cases/M5_L50_S1p0_A1.sp
    cargo run --release -- bench tests/cases/M3_L50_S1p0_1p5_A2.sp --validation --corner tt --corner ss \
        --drivers-page 'doc/results/drivers_{corner}.md' --accuracy doc/results/accuracy.md

The first command builds the models at one corner and prints them, and fails if the stage inputs of any layer could not be recorded. A layer without values in the platform files is refused before anything runs. With nets named, it also runs the second simulation on each of them and fails where it disagrees with our solver. `varcx bench` builds the same models, searches with them and writes the comparison of both driver models against the transistor testbench with `--drivers-page`.

## The model

| part | how it is obtained | deck |
|---|---|---|
| output current I(v_in, v_out) | one nested DC sweep with the output stage's gates and the output forced by sources | `decks/stage_dc.sp` |
| output capacitance, Miller capacitance | charge through the output's source under small steps of the output and of the stage input, at 15 bias points each | `decks/stage_cap.sp` |
| stage input v_in(t) | the cell's own training run into the 20, 100 and 400 um training nets of the layer, per edge, at a maximum step of 0.5 ps; each net's model mixes the two recordings around the capacitance of the wire that the cell drives | `decks/driver.sp` |
| sink clock pins | each sink's clock pin as its input stage: the current of the pin's inverter into the sink's internal clock node from a nested DC sweep of that inverter alone, and the charge of the pin and of the internal node under small steps of each, at 49 bias points in three decks | `decks/stage_dc.sp`, `decks/receiver_cap.sp`, `decks/receiver_cap_unshunted.sp` first at ff and for a deck that failed at tt and ss |
| second clock inverter | only for a sink whose stage misses the fixture: the inverter behind the internal clock node as a stage of its own, its current into its output from a nested DC sweep of that inverter alone, and the charges of the pin, the internal node and that output under small steps, 49 bias points over (pin, internal node) and 49 over (internal node, second output), in three decks | `decks/stage_dc.sp`, `decks/receiver_second_cap.sp` |
| stage model check | every sink's clock pin behind a ramp, 2, 6 and 20 kohm and 1.9 fF, both edges, transistor pin against stage model | `decks/receiver_fixture.sp` |

The stage input is the gate net of the transistors whose drains lie on the output net: gclkn in ICGx2 (the gates N_M12_g, N_M13_g, N_M26_g and N_M27_g in the kit's netlist) and the output inverter's input in BUFx4 (eight gates, N_M1_g to N_M9_g). `varcx` finds those gates in the extracted netlist and writes the cell again as `CELL_stage`, with every one of them as a port of its own, so that a deck can force them or record one. The DC sweep and the capacitance runs tie all of them to one source. Forcing only one point of the gate net left the others up to 3.3 mV off, because the stage that drives gclkn keeps fighting the source through the net's resistors. The recording takes the first gate.

The current table spans the stage input from -0.1 VDD to 1.1 VDD and the output from -0.5 VDD to 1.5 VDD, both in steps of VDD/50 (61 by 101 points). The output leaves the rails in glitches (a far end reached 1.023 V at tt on a 400 um M3 net in the third review of the plan) and even on an ordinary edge its Miller kick takes it below ground. The stage input leaves them too: the recorded gclkn reaches 0.728 V and -30 mV at tt, because the output couples back onto it. The table is the current that the cell pushes into the net, and it is interpolated bilinearly, as XSPICE `table2d` does for its value. A point outside the table stops the solver with the cell, corner and time. It is never clamped.

The capacitances come from steps of VDD/50 over 1 ps, with the charge integrated for 30 ps. The charge that the stage's DC current carries over that window is subtracted, taking the current before the step up to its start, the mean of the currents before and after over the step, and the current after it to the end. Stepping the output with the input held gives the output's capacitance. Stepping the stage input with the output held gives the Miller capacitance, the charge that an input edge pushes into the output. The bias points are every pair of the input at 0, VDD/2 and VDD and the output at 0, 1/4, 1/2, 3/4 and 1 of VDD, and the model takes each kind as a bilinear table over them. At tt the ICG's output capacitance averages 0.371 fF (0.347 to 0.417 fF over the bias points) and its Miller capacitance 0.382 fF (0.354 to 0.409 fF), and the buffer's are 0.700 fF and 0.748 fF. AC analysis at one bias point (input low, output high) gives the same values within 0.5% (`step_capacitances_against_ac_analysis`). The Miller capacitance is larger than the output's because it is a transcapacitance of the transistors plus the gate net's coupling to the output, and in ASAP7 nearly all of the output's capacitance is to its own gate net. These figures are from `varcx drivers --corner tt`, run of 2026-12-20, and `doc/results/drivers_tt.md` repeats them with the run that made it.

The model first took the mean of each kind. To see whether that is enough, `varcx drivers NETS` runs the quiet edges of every net it is given (rising and falling victim, aggressors quiet) with both cells' output and Miller capacitances at their means, then at the least of each kind's own bias points everywhere, then at the greatest (both cells moved together, and the output and Miller capacitance together), and prints every sink's slew with its shift from the means. On the CI pair the extremes moved the quiet slews by up to 0.25 ps, more than the 0.1 ps that a single value per kind may cost, so each kind is now a bilinear table over (stage input, output) on its 3 by 5 bias points, as the sink stages have theirs. The runs reach from ground to VDD only, so each table holds its values at the rails out to the current table's range, where glitches and Miller kicks take the output past the rails. The solver draws the output capacitance's charge and pushes the Miller charge over each step with both taken at the step's mean bias, as it does for the sink stages, and the second simulation reads the same tables through `table2d` sources. `varcx drivers` prints the slews with the tables beside the others. Largest shifts from the means over both edges and every sink, all at sink1 on the rising edge (`varcx drivers tests/cases/M5_L50_S1p0_A1.sp tests/cases/M3_L50_S1p0_1p5_A2.sp --corner tt` and the same with `--corner ss`, runs of 2026-12-21):

| net | corner | least (ps) | greatest (ps) | tables (ps) |
|---|---|---|---|---|
| M5_L50_S1p0_A1 | tt | -0.092 | +0.179 | +0.041 |
| M3_L50_S1p0_1p5_A2 | tt | -0.089 | +0.168 | +0.046 |
| M5_L50_S1p0_A1 | ss | -0.126 | +0.248 | +0.062 |
| M3_L50_S1p0_1p5_A2 | ss | -0.123 | +0.239 | +0.068 |

The tables move no quiet slew of the pair by more than 0.07 ps from the means. An edge sweeps the output from one rail to the other, so it meets values on both sides of the mean. The greatest bias point moves the slews about twice as far as the least because the capacitances spread unevenly about their means (the ICG's output capacitance lies 0.024 fF below and 0.046 fF above its mean at tt). With the tables the second simulation agrees with the solver within 0.001 ps and 0.002 mV at both corners (the same runs).

The recorded stage input is shifted so that the cell input's threshold crossing falls at t = 0, the same origin as the testbench's. The training run takes a maximum step of 0.5 ps for it: at ngspice's usual 2 ps the recorded edge was 11 mV off a run at 0.2 ps, at 0.5 ps it is 0.7 mV off. Its mid-swing crossing moves by at most 0.11 ps over the training loads, but its slope does not stay put. The output stage's Miller charge slows its own input, and the more so the lighter the load, because a light output swings while the input is still moving. On M7 at tt, BUFx4's rising stage input took 27.9 ps from 20% to 80% into the 20 um net and 20.5 ps into the 100 um net, and its largest difference from the 100 um waveform over the other loads is 61 mV. The model first used the 100 um waveform for every net of the layer. On M7_L50_S1p0_A2 that made both aggressors' edges too fast (12.0 ps from 80% to 20% at the driver in the transistor cell, 10.8 ps in the model), which put 9.6 mV of the 13.3 mV glitch error at the ICG output there (scratch runs of 2026-12-21 with the second simulation's deck and transistor BUFx4 cells in place of their tables). So each driven wire now takes its own stage input: the recordings of the two training loads whose wire capacitances lie around that wire's, mixed linearly in capacitance at every time point. The victim's wire counts the sinks' pins, which the training nets leave open. A wire outside the training loads stops the model with the net's name and the capacitances. It is never given the nearest recording. The drivers page lists each training load's capacitance with its transition time. A held wire takes the stage input at which the cell's rising output edge starts or ends.

## The sink clock pins

Each sink's clock pin drives one inverter, whose output is the sink's internal clock node (N_M0_s with N_M13_s in DFFHQNx2, N_M0_s with N_M16_s in SDFHx1 and DFFASRHQNx1, N_M0_s with N_M8_s in DHLx1). A pin modelled as one capacitance per edge made the quiet slews 2 to 4 ps fast on 50 um nets, and no charge q(v) of the pin alone mends that (finding P1 of the fourth review): much of the pin's charge is Miller charge through the inverter, which follows the internal node, and the internal node lags the pin. So each pin is modelled as that input stage, with the internal node as a state of its own:

    i_pin = C_pin dv_pin/dt - C_pin,int dv_int/dt
    C_int dv_int/dt - C_int,pin dv_pin/dt + i_slow = I(v_pin, v_int)
    C_slow dv_far/dt = i_slow = (C_slow / tau) (v_int - v_far)

`varcx` finds the inverter in the extracted netlist (the transistors whose gate lies on the CLK net) and writes the sink again as `CELL_receiver`, with the inverter's outputs as ports. The current table I(v_pin, v_int) comes from a nested DC sweep with the pin and the internal node forced, both from -0.5 VDD to 1.5 VDD in steps of VDD/50. That sweep runs on a copy of the cell with the inverter as its only transistors, because with the internal node forced the sink's latches lose their stable states at some points, where Newton and gmin stepping failed. The latches draw no DC current from the internal node, and a 1 Tohm shunt on every node keeps the floating nets defined.

The capacitances come from steps of VDD/50 over 1 ps at every pair of the pin at -0.5, 0, 1/4, 1/2, 3/4, 1 and 1.5 of VDD and the internal node at the same levels but for 1.25 VDD in place of 1.5 VDD. An inverter keeps the internal node near its rails, and at ff BSIM-CMG gave NaN with SDFHx1's internal node at 1.5 VDD. Stepping the pin gives C_pin and C_int,pin. Stepping the internal node gives C_pin,int, and the charge that the internal node draws over windows from 0.5 to 32 ps after the step. That charge keeps growing for some picoseconds through the cell's wiring and the clocked stages behind the node, so it is fitted as C_int at once plus C_slow that follows with time constant tau, by least squares with tau on a fixed logarithmic grid and C_slow never negative. All six are bilinear tables over the bias, held at the step's mean bias in each time step. The capacitances are not reciprocal (C_int,pin is about 0.16 fF and C_pin,int about 0.14 fF at tt), and bias matters: with the means of each table the 6 kohm slews were up to 0.58 ps slow, with the tables within 0.35 ps (scratch runs of the same fixture, 2026-12-20).

The latches behind the internal node make its operating point hard to find. The runs go into three decks by the internal node's level: below mid-swing Newton starts from the sink's voltages in the state run with the clock high, above it from those with the clock low, and at mid-swing, where the latches have no clear state, from no guess. With the clock-low guess at every point Newton went to NaN at tt at bias points far from that state. Every node has a 1 Tohm shunt to ground, which was added when Newton went to NaN at ff at some points below mid-swing. In the ff run of 2026-12-21 the shunt itself defeated four decks: BSIM-CMG gives NaN in Newton and in every stepping mode at every bias point of SDFHx1's three decks and of DFFHQNx2's deck above mid-swing, and without the shunt every point of those decks converges from the same guesses. So a deck that fails runs once more without the shunt (`decks/receiver_cap_unshunted.sp`, otherwise the same deck). At tt and ss only a failed deck takes that form, so that the decks that pass with the shunt, every deck at tt and ss among them, keep their text, their cached runs and their figures. At ff the decks run without the shunt first and with it only where that fails, because the runner keeps no failed run and every ff run would otherwise repeat the 140 failing points, about four minutes on two cores. Where both forms converge the shunt moves little: on DFFHQNx2's mid-swing deck at ff the capacitances after 32 ps differ by at most 0.0003 fF of 2 fF (a scratch run of 2026-12-21). A sink's three decks run one after the other, above mid-swing first, and a deck whose second form fails as well ends its measurement. Such a sink is named with both errors, and its pin is one capacitance at that corner. `varcx drivers` prints every deck that took the second form, and its progress line counts the failed first form as a failed run and the second form as one run more.

Before any gate runs on them, the stage models must match the transistor pins on a fixture: each clock pin on a ramp of the testbench's input slew behind 2, 6 and 20 kohm with 1.9 fF on the pin, both edges, delay and slew within 0.5 ps. `varcx drivers` and `varcx bench` print that table. A stage that misses it gets the two-inverter form described below, which faces the same fixture, and where that misses too the sink is named with its errors and its pin is one capacitance at that corner, on which the gates then judge the model. Beside it stand the two-piece CCS receiver capacitances that a CCS-based calculator would get, fitted to the transistor pin's own charge up to the delay threshold (receiver_capacitance1) and after it (receiver_capacitance2), and the slews that they give on the same fixture. No gate judges them.

The fixture's transistor decks start Newton from the sink's voltages in the state run and allow it 300 iterations. Without them, at ff no operating point was found for the 6 kohm point of SDFHx1 and DFFHQNx2. With the guess DHLx1 also starts from the state that the testbench gives it, which moved its 6 kohm rising slew at ss by 0.2 ps.

The worst error of each sink over the three resistances and both edges (`varcx drivers --corner CORNER --layers M5` at tt, ss and ff, runs of 2026-12-21, which print the whole table):

| sink | corner | delay error (ps) | slew error (ps) | where | CCS slew error (ps) | pin model |
|---|---|---|---|---|---|---|
| sink1 DFFASRHQNx1 | tt | -0.034 | +0.322 | 20 kohm fall | -0.894 | input stage |
| sink2 DHLx1 | tt | -0.022 | -0.255 | 6 kohm rise | -0.967 | input stage |
| sink3 SDFHx1 | tt | +0.009 | +0.277 | 6 kohm rise | -1.907 | input stage |
| sink4 DFFHQNx2 | tt | +0.009 | +0.271 | 6 kohm rise | -1.779 | input stage |
| sink1 DFFASRHQNx1 | ss | -0.020 | +0.205 | 20 kohm fall | -2.231 | input stage |
| sink2 DHLx1 | ss | -0.016 | +0.210 | 20 kohm rise | -1.009 | input stage |
| sink3 SDFHx1 | ss | -0.016 | -0.151 | 20 kohm fall | -2.761 | input stage with its second inverter |
| sink4 DFFHQNx2 | ss | -0.016 | -0.117 | 20 kohm fall | -2.860 | input stage with its second inverter |
| sink1 DFFASRHQNx1 | ff | -0.055 | +0.290 | 20 kohm fall | -0.820 | input stage |
| sink2 DHLx1 | ff | -0.033 | +0.177 | 20 kohm rise | +0.899 | input stage |
| sink3 SDFHx1 | ff | +0.014 | +0.401 | 20 kohm fall | -0.852 | input stage |
| sink4 DFFHQNx2 | ff | +0.013 | +0.410 | 20 kohm fall | -0.901 | input stage |

The rows of SDFHx1 and DFFHQNx2 at ss are those of their two-inverter stages. Every stage of one inverter passes at tt and ff, and at ff every deck comes from the form without the shunt. At ss those of SDFHx1 and DFFHQNx2 were too slow on the slowest falling edge (slew +0.855 ps and +0.651 ps at 20 kohm, with the error growing with the edge's length), so both sinks have the two-inverter stage at ss, which passes every row. The CCS baseline misses by up to 2.9 ps on the same fixture.

### The second clock inverter

The internal clock node of every sink drives a second inverter, whose output is the sink's second clock node (N_M1_d with N_M17_d in SDFHx1, N_M1_d with N_M14_d in DFFHQNx2), and the gates of the latches' clocked pass devices. The stage of one inverter takes that inverter into the internal node's load, which comes from small steps at fixed bias, where the second output follows the internal node with its own gain and delay. On a long edge the second output swings late, through the whole supply, and its Miller charge pulls the internal node back while it does. Waveforms of SDFHx1's 20 kohm falling edge at ss showed the transistor's internal node slowing as the second output swung (0.50 V against the model's 0.51 V 100 ps into the edge, 0.54 V against 0.57 V 8 ps later), and neither a denser bias grid (11 levels on either axis) nor charge windows to 128 ps mended the error.

Scratch decks of 2026-12-21 confirmed the cause. With the second output held at ground through 10 ohm, in the transistor fixture and in the capacitance runs alike, the stage of one inverter met the transistor pin at ss on every row, within 0.17 ps of slew:

| sink | 20 kohm fall, second output free (ps) | 20 kohm fall, second output held (ps) | worst row, second output held (ps) |
|---|---|---|---|
| sink3 SDFHx1 | +0.855 | +0.067 | +0.163 (6 kohm rise) |
| sink4 DFFHQNx2 | +0.651 | +0.089 | +0.156 (6 kohm rise) |

So a sink whose stage of one inverter misses the fixture at a corner gets a second form, with the second output v_sec as a node of its own:

    i_pin = C_pin dv_pin/dt - C_pin,int dv_int/dt - C_pin,sec dv_sec/dt
    C_int dv_int/dt - C_int,pin dv_pin/dt - C_int,sec dv_sec/dt + i_slow = I(v_pin, v_int)
    C_sec dv_sec/dt - C_sec,int dv_int/dt - C_sec,pin dv_pin/dt + i_slow,sec = I_sec(v_int, v_sec)

`varcx` finds that inverter as the transistors gated by the internal node whose channel ends on a rail, and writes the sink again as `CELL_second`, with the outputs of both inverters as ports. I_sec comes from a nested DC sweep of that inverter alone, over the same range as I. The latches' pass devices are dropped from that copy with everything else, because with the latch nodes between them floating the sweep of DFFHQNx2 found no operating point at some points. The capacitance runs hold the second output by a third source through 10 ohm (forced directly, DFFHQNx2's operating point search at mid-swing stopped on a singular matrix at the second inverter), in three decks by the internal node's level as before. Over (pin, internal node), with the second output where its inverter rests, they give the six tables of the first inverter, now with the internal node's own load measured with the second output held. Over (internal node, second output), with the pin on the side that drives the internal node to its level, they give C_int,sec, C_sec,int and the second output's load, fitted as fast and slow parts as the internal node's is. Every run takes the charge through all three sources, which gives the direct coupling of the pin's wiring to the second output both ways, C_pin,sec and C_sec,pin. It is small (about 0.005 fF of extracted coupling in DFFHQNx2), but the second output swings the whole supply in about 20 ps at the end of the slow edge. Without it DFFHQNx2's 20 kohm edges stayed 0.59 and 0.60 ps slow (`varcx drivers --corner ss --layers M5` in a run of the same day before the coupling was added).

The fixture decides the form of each sink and corner. The stages that pass keep their tables and their runs, so at tt and ff nothing changes, and only the 4 decks of each sink that needs it are added (7.3 minutes of wall time on two cores for both sinks at ss). The solver, the fixture's own run and the second simulation carry the second output as one more unknown per sink, held where it rests in a stage of one inverter, and the second simulation adds table2d sources for the second inverter's tables. On the CI pair at ss the second simulation agrees with the solver within 0.000 ps and 0.002 mV on all 56 figures (`varcx drivers tests/cases/M3_L50_S1p0_1p5_A2.sp tests/cases/M5_L50_S1p0_A1.sp --corner ss`, run of 2026-12-21).

The two-inverter stages on the fixture at ss (`varcx drivers --corner ss --layers M5`, run of 2026-12-21):

| sink | kohm | edge | delay error (ps) | slew error (ps) |
|---|---|---|---|---|
| sink3 SDFHx1 | 2 | rise | -0.001 | +0.022 |
| sink3 SDFHx1 | 2 | fall | -0.005 | +0.015 |
| sink3 SDFHx1 | 6 | rise | -0.001 | +0.146 |
| sink3 SDFHx1 | 6 | fall | -0.007 | +0.051 |
| sink3 SDFHx1 | 20 | rise | +0.003 | -0.130 |
| sink3 SDFHx1 | 20 | fall | -0.016 | -0.151 |
| sink4 DFFHQNx2 | 2 | rise | -0.001 | +0.023 |
| sink4 DFFHQNx2 | 2 | fall | -0.005 | +0.017 |
| sink4 DFFHQNx2 | 6 | rise | -0.001 | +0.136 |
| sink4 DFFHQNx2 | 6 | fall | -0.007 | +0.054 |
| sink4 DFFHQNx2 | 20 | rise | +0.003 | -0.074 |
| sink4 DFFHQNx2 | 20 | fall | -0.016 | -0.117 |

Building the second form only where the fixture asks for it keeps the passing tables of tt and ff, whose revalidation would take about three hours a corner. The price is that the pin models of SDFHx1 and DFFHQNx2 differ in form between ss and the other corners, which the fixture table and the drivers page state for each sink.

## The solver

The bare net is reduced in the port form that playback also uses (`doc/bench.md`): block Krylov projection from every port, three blocks deep, with every port node (the drivers, the four sinks and the aggressors' far ends) a state of its own. No pin is folded into the net, because each sink's stage sits at its port (finding T4). The reduced net C x' + G x = E u is integrated by the trapezoidal rule at a fixed step of 0.1 ps, so that each step is x1 = (2C/h + G)^-1 ((2C/h - G) x0 + E (u0 + u1)) with both matrices factored once.

In each step Newton solves the port voltages and each stage's internal node together. A driver injects its table's current at the start and end of the step, with the table's slope along the output in the Jacobian, and over the step the Miller charge of the stage input's change less the output capacitance's charge of the output's change, both capacitances from their tables at the step's mean bias. A sink's stage draws the charge C_pin dv_pin - C_pin,int dv_int over the step, with its capacitances at the step's mean bias, and its internal node obeys the trapezoidal rule on the inverter's current and the slow branch. Newton may take at most 30 iterations in a step, and a step that does not converge fails with the net, the time and the port or internal node that moved most. The run starts at rest with every wire where its driver's current is zero and each stage where its inverter's current is zero, and ends five of the slowest time constants of the net (with 1 mS at each driver standing in for the cell) after the last stage input has settled within 0.1% of its swing.

The testbench's search (`doc/bench.md`) runs on this model. With the earlier modal solver and pins of one capacitance, one evaluation of a whole net with all its ports, the quiet rising edge, took 5.7 to 91 ms on one thread over the validation set, against 3.1 to 8.7 s for the same point in ngspice with the transistor cells, a ratio of 87 to 766 (median 246, `doc/results/drivers_tt.md`, run of 2026-12-20, with six runs sharing six cores). Most of an ngspice point is its operating point (`doc/bench.md`). The long nets cost most, because their runs are longest at the fixed step. The port-form solver has not been timed over the validation set yet.

## The second simulation

The same model runs again in ngspice (`decks/table2d.sp`). Each driver's table is written in `table2d`'s file format, and an XSPICE `table2d` source reads the recorded stage input (a PWL source) and the output, and pushes the table's current into the net's driven node. Two more `table2d` sources give the output and Miller capacitances at the present bias, and B sources draw the output's charge and push the Miller charge of the stage input's slope into the output. The net is the full ladder of `tests/cases/`. Each sink's stage is a `table2d` source of the inverter's current into the internal node, and six more `table2d` sources put the stage's capacitances, at the present bias, as voltages on 1 ohm sense resistors (in fF and ps). B sources draw the pin's and the internal node's charge from the nodes' slopes, which 1 fF capacitors into grounded sense sources give, because a B source with `ddt()` of its own node left the operating point singular. The slow branch's far node follows the internal node with time constant tau on a capacitor of its own. The transient uses the trapezoidal rule with a 0.1 ps maximum step and reltol 1e-6, and ngspice's own absolute tolerances, because at 1e-15 A the sense currents stopped the first step.

`table2d` holds its edge value outside its table, so every deck sets `verbose=1`, and a run that prints "exceeds table limits", or any other code model message, fails. Note that `table2d` gives the solver partial derivatives that are not the slope of its own bilinear surface unless the grid spacing is one. That slows its Newton iterations but leaves the converged value alone, which is why the deck runs at reltol 1e-6.

Each net runs four cases: a quiet rising and a quiet falling edge, and the glitches past either rail with every aggressor switching against the held victim at zero skew. Our solver on the reduced net must agree with it within 0.5 ps on every delay and slew and 1 mV on every glitch peak. `varcx bench` runs it on every net that it benches and fails the net where they disagree, so CI runs it on the CI pair. With the stages on the CI pair at tt the largest differences were below 0.001 ps and 0.003 mV (`varcx drivers tests/cases/M5_L50_S1p0_A1.sp tests/cases/M3_L50_S1p0_1p5_A2.sp --corner tt`, run of 2026-12-20), so the port-form reduction and the fixed step add nothing that the bounds can see. Over the validation set, with the earlier pins of one capacitance and the modal solver, they were 0.002 ps and 0.003 mV at tt and 0.003 ps and 0.003 mV at ss (`doc/results/drivers_tt.md` and `doc/results/drivers_ss.md`, run of 2026-12-20). The planted fault `miller-sign` flips the Miller current's sign in our solver, which the second simulation must then disagree with: on a copy with the fault, `varcx drivers tests/cases/M5_L50_S1p0_A1.sp` found sink4's quiet rising delay 2.52 ps early against the second simulation and failed (a scratch run of 2026-12-20).

## Against the transistor testbench

The validation set was benched at tt and ss with the sink stages (the two-inverter stages for SDFHx1 and DFFHQNx2 at ss), the drivers' capacitance tables and the stage inputs mixed by load (`doc/results/accuracy.md`, run of 2026-12-21). Every class passes at both corners. Before the stage inputs were mixed by load, the glitches of M7_L50_S1p0_A2, the net with the least wire capacitance, missed with both aggressors against the held victim: the glitch high was 13.33 mV too large at the ICG output and up to 14.49 mV at the sinks at tt (10.51 and 11.03 mV at ss), and the undershoot low up to 11.35 mV at tt. The sink stages were first taken for the cause, but a scratch fixture of DFFHQNx2's pin on a glitch matched the stage's own table, and runs with transistor BUFx4 cells in the second simulation's deck put 9.6 mV of the 13.33 mV on the aggressors' stage inputs (see the stage inputs above). With the mixing the largest glitch error on that net is +2.19 mV at tt and +3.01 mV at ss.

The accuracy gates of `varcx bench` (`doc/bench.md`) judge the current-source model against ngspice on the full ladder with the transistor cells, class by class at each corner: quiet delays and slews at every sink, each engine's own worst push-out and pull-in over skew, delays at fixed skews that the search never visited, and every glitch place at ngspice's worst point. The Thevenin model (a ramp behind one resistance per layer, cell and edge, fitted to the training nets) stands beside it in every class as the baseline that an NLDM-based calculator would use, and no bound judges it. `varcx bench --drivers-page` writes the models themselves, the second simulation and the timing of each net; `doc/results/accuracy.md` holds the gates.

Over the 25 nets of the validation set (`doc/results/accuracy.md`, run of 2026-12-21) the error of each class's worst comparison, the one furthest past or nearest to its own bound, was:

| class | current-source model, tt | Thevenin, tt | current-source model, ss | Thevenin, ss |
|---|---|---|---|---|
| quiet delay, rise and fall | +0.24 ps, +0.18 ps | -15.1 ps, -12.1 ps | +0.36 ps, +0.40 ps | -21.9 ps, -17.7 ps |
| quiet slew, rise and fall | +0.42 ps, +0.89 ps | -23.5 ps, -21.3 ps | +0.14 ps, +0.60 ps | -32.0 ps, -26.2 ps |
| own worst push-out, rise and fall | +1.14 ps, +0.55 ps | -33.4 ps, +14.2 ps | +2.10 ps, +0.92 ps | -185.3 ps, -22.1 ps |
| own worst pull-in, rise and fall | -0.66 ps, -0.61 ps | +16.6 ps, +22.7 ps | -0.88 ps, -0.98 ps | +29.9 ps, +43.4 ps |
| same-skew delay, rise and fall | +1.41 ps, -0.73 ps | +245 ps, -93.4 ps | +2.50 ps, -5.17 ps (bound 5.85 ps) | +421 ps, -62.8 ps |
| glitch at the sinks, low and high | -1.61 mV, +1.73 mV | +34.7 mV, +38.9 mV | -1.54 mV, +1.27 mV | +28.5 mV, +37.4 mV |
| undershoot low, overshoot high at the sinks | +2.19 mV, +2.04 mV | -43.4 mV, -58.8 mV | +3.01 mV, +2.12 mV | -44.5 mV, -62.4 mV |

Every class passes at both corners. The one nearest its bound is the same-skew falling delay at ss, -5.17 ps against 5.85 ps at sink3 of M7_L200_S1p0_A1 on the push-out fall's fixed skews, where the run before the mixing and the two-inverter stages had -1.39 ps as its worst; which of the two changes moved it was not traced. The rising push-out of M7_L50_S1p0_A2 at tt, 0.09 ps from its bound before, is now +1.14 ps against 3.31 ps. The Thevenin baseline misses everywhere by tens of picoseconds or millivolts.

## A CCS receiver baseline

The drivers page of `varcx bench` (`doc/results/drivers_CORNER.md`) also shows what a calculator with CCS receiver models would get. It takes the benched net whose current-source quiet slew lies furthest from ngspice's, by the largest error in picoseconds over every sink and both edges rather than by the error against its bound, which the gates rank by. Its quiet edges run again with the same drivers and solver, but with each sink's clock pin as two capacitances, C1 until the pin crosses its delay threshold and C2 after it. C1 and C2 of each sink and edge come from the fixture's rows (above), interpolated linearly in the fixture's transistor slew at the slew that ngspice gives at that sink, and held at the end rows' values outside the three resistances. No gate judges these figures.

The pin's table steps from C1 to C2 across 1 mV centred on the threshold, so the pin has drawn exactly the step's charge once it is past it. A step of a microvolt left Newton swinging between the two capacitances in the time step that crosses the threshold whenever C2 is the larger, because the solver takes a stage's capacitances at the step's mean bias (a scratch run of `two_piece_pins_change_the_slope_at_their_threshold` with that step, 2026-12-21). Steps of 0.2 and 5 mV moved the CI pair's slews at tt by at most 0.002 ps (scratch runs of the bench, 2026-12-21).

On the CI pair (`varcx bench tests/cases/M3_L50_S1p0_1p5_A2.sp tests/cases/M5_L50_S1p0_A1.sp --corner tt --corner ss --gate --drivers-page PAGE`, run of 2026-12-21, with the drivers' capacitance tables) the net is M3_L50_S1p0_1p5_A2 at both corners. Its quiet slew errors against ngspice over the four sinks were:

| corner | edge | current-source model (ps) | with CCS pins (ps) |
|---|---|---|---|
| tt | rise | +0.17 to +0.28 | -1.21 to -0.77 |
| tt | fall | +0.30 to +0.80 | -0.90 to -0.73 |
| ss | rise | -2.08 to -1.84 | -1.75 to -1.32 |
| ss | fall | -1.42 to -0.48 | -1.12 to -0.74 |

At ss the current-source model keeps one capacitance for sinks 3 and 4, and there the CCS pins come closer. Over the validation set the drivers pages give the same table for the net that each corner picks (`doc/results/drivers_tt.md` and `doc/results/drivers_ss.md`, run of 2026-12-21).
