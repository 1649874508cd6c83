# Transistor-level testbench

`varcx bench` runs the clock net of the mission in ngspice at one corner. ICGx2_ASAP7_75t_R drives the victim of a net from `tests/cases/` at its near end, four sequentials tap it, and BUFx4_ASAP7_75t_R cells drive the aggressors. For every figure (push-out and pull-in on both clock edges, and with the clock held low or high the glitch towards the other rail and the excursion past the victim's own rail) the worst pattern and skew are searched on a reduced model of the same net behind current-source models of the ICG and the buffers, and ngspice confirms them around the model's answer. The sense check then writes one deck of its own at the reported worst point.

    cargo run --release -- bench tests/cases/M3_L50_S1p0_1p5_A2.sp tests/cases/M5_L50_S1p0_A1.sp
    cargo run --release -- sense build/bench/tt/M3_L50_S1p0_1p5_A2.toml build/bench/tt/M5_L50_S1p0_A1.toml
    cargo run --release -- bench tests/cases/M3_L50_S1p0_1p5_A2.sp --validation --corner tt --corner ss \
        --write 'doc/results/bench_{corner}.md' --accuracy doc/results/accuracy.md

`--validation` adds the default validation set (M3, M5 and M7 at 50 and 200 um, 1.0x and 1.5x, one and two aggressors). `--corner` picks the corner and `--jobs` the number of ngspice runs at once. Every net is read before anything is prepared or run, so a missing, empty or garbled file, or a net on a layer without RC values, is printed by name with its file and the reason within a second. The other nets go on, and a net that fails later is reported the same way. A failed net appears on the `--write` page with its error, and it fails the command unless `signoff/pending` lists it as `brief:bench/NET`.

## The circuit

| instance | cell | connection |
|---|---|---|
| xicg | ICGx2_ASAP7_75t_R | CLK from an ideal ramp, ENA high, SE low, GCLK on the victim's near end |
| xsink1 | DFFASRHQNx1_ASAP7_75t_L | CLK at L/4, SETN and RESETN high |
| xsink2 | DHLx1_ASAP7_75t_SL | CLK at L/2 (a latch, open while CLK is high) |
| xsink3 | SDFHx1_ASAP7_75t_R | CLK at 3L/4, SE and SI low |
| xsink4 | DFFHQNx2_ASAP7_75t_R | CLK at L |
| xbuf1, xbuf2 | BUFx4_ASAP7_75t_R | A from an ideal ramp, Y on the aggressor's near end; far ends open |

The cell netlists are the kit's `.sp` files prepared as for characterisation (`doc/characterisation.md`), and the net is the subcircuit from `tests/cases/`. The sink outputs are not loaded. The ideal ramps at the ICG's CLK and at the buffers' inputs have a table slew of 20 ps, which is 25 ps from rail to rail with the header's 10% and 90% thresholds. Transients use gear integration, reltol 1e-3 and a 2 ps maximum step.

The skew of an aggressor is the time from the ICG's CLK threshold crossing to the buffer input's crossing. Every source starts at least 20 ps into the run. The stop time comes from the reduced model of the same point: the time after which every driver's stage input stays within 1% of its swing, plus five of the model's slowest time constants, and 100 ps more for the sinks' clock-to-output (50 ps left DFFASRHQNx1's output 24 mV short of its rail at ss in a run of M5_L50_S1p0_A1, 2026-12-20).

### Sink states

Every sink holds a known value before the measured edge, and its data input is driven to the complement, so that a rising clock edge moves every output (finding R6 of the design review) and a glitch that clocks a sink shows as a changed output. The latch is the exception while the clock is high: it is open then, so its data input holds the stored value. No sink captures on a falling edge, so every output keeps its value there.

The states come from a state run (`decks/state.sp`): the ICG and the four sinks share one ideal clock, which rises with D at the stored value. The flip-flops' D then moves to its complement, the clock falls, and the latch's D follows. A BUFx4 on the same clock sits beside them. The node voltages at two sample times (clock high, clock low) become the starting guesses of the testbench decks (below), so every data input is already where the testbench drives it. The state run checks that every output holds the value it was given, and that the ICG output and the buffer output follow the clock.

### Operating point

Every point starts from a DC operating point that ngspice solves by plain Newton from a `.nodeset` guess on every node that a transistor touches. Every named node of the ICG and the sinks (2167 nodes with the sink outputs, most of them in the cells' parasitic networks) takes its voltage from the state run's sample of the same clock level and stored value. The victim's wire ends take the ICG output's level in that sample. Each aggressor buffer and its wire ends take the state run's buffer, with its input low or high as the point's aggressor starts, through a parameter expression of `a10`, `a20` that `alterparam` sets point by point. The guess must cover the buffers too: from 0 V Newton fails even on a lone BUFx4, and gmin stepping from nothing leaves DHLx1 holding the other value.

No node is held with `.ic`. An `.ic` clamps the operating point to the sample, which is taken while slow stack nodes are still moving (`xicg.n_m4_d` is at 0.24 V in the tt sample with the clock low and at 0.03 V in the operating point). `tran ... uic` is not used either, because BSIM-CMG's internal nodes cannot be named and would start at 0 V, which puts a false glitch of up to 80 mV at the start of a run (finding P2 of the fourth review). Newton gets 300 iterations instead of ngspice's 100, because M3_L50_S1p0_1p5_A2 at ff with the victim low and both aggressors high needs 101 from these guesses (and 98 from its own operating point). ngspice's default order stays, so gmin stepping and then source stepping still follow if Newton fails. Those start from nothing and can land a latch in the other state, so every point measures the sink outputs at t = 0 and fails unless each starts at the stored value.

Before this, the decks set only the gate nodes of the sequentials with `.ic` and skipped Newton (`noopiter gminsteps=0` at tt and ss, `noopiter` at ff). At ff source stepping failed at the ICG's latch, gmin stepping took 9 to 42 s a point, and in two runs it failed outright on the playback deck victim-low of M5_L50_S1p0_A1. The table compares the two on ten single-point decks per corner: both nets of the CI pair, each with the quiet rising and falling edge, the victim held low with the aggressors rising, held high with them falling, and rising against falling aggressors. Each deck was written by `BenchDeck` at the commit before and after the change, given `rusage totiter traniter time trantime` after its point and run with `ngspice -b`, three at a time on the shared machine (2026-12-20). Operating point iterations are the total less the transient's, and its seconds are ngspice's analysis time less the transient's.

| corner | Newton iterations, before | after | operating point (s), before | after | point (s), before | after |
|---|---|---|---|---|---|---|
| tt | 66 (62 to 72) | 22 (21 to 23) | 1.43 | 1.13 | 3.0 | 3.2 |
| ss | 59 (59) | 18 (17 to 19) | 1.33 | 1.15 | 3.1 | 3.3 |
| ff | 1495 (320 to 2016) | 38 (22 to 101) | 32.39 | 1.17 | 34.2 | 3.0 |

The iterations are means with their range, the seconds means. Before the change every tt and ss point went through source stepping and every ff point through gmin stepping; after it none of the thirty needs either. The point times at tt and ss move within the machine's noise, because most of what remains of the operating point is ngspice's own handling of 2400 guesses, not the Newton iterations.

The CI pair through the whole testbench, after the change:

    cargo run --release --quiet -- bench tests/cases/M3_L50_S1p0_1p5_A2.sp tests/cases/M5_L50_S1p0_A1.sp --corner ff --jobs 3
    cargo run --release --quiet -- bench tests/cases/M3_L50_S1p0_1p5_A2.sp tests/cases/M5_L50_S1p0_A1.sp --corner tt --gate --jobs 3

| corner | points | decks run, from the cache | core-minutes | wall time | Newton iterations a point | s a point |
|---|---|---|---|---|---|---|
| tt | 170 | 80, 24 | 10.6 | 5 min 17 s | 22 (21 to 28) | 4.34 |
| ff | 170 | 80, 24 | 10.6 | 4 min 54 s | 23 (14 to 101) | 4.07 |

Both ran on 2026-12-20 beside the other runs of the machine, and took their state runs, driver models and pin runs from the cache of earlier runs of the same decks that day. The last two columns come from running every testbench deck of each run again with `rusage` after each point, three at a time (median and range of the iterations, and ngspice seconds over points). No deck of either corner fell back to gmin or source stepping. The 101 iterations at ff are the 21 points of M3_L50_S1p0_1p5_A2 with the victim low and both aggressors starting high (push-out rise and undershoot low), and the playback decks take up to 74, because the reduced net's internal nodes have no guess. An ff point costs 0.94 times a tt point here, and 1.11 times in the same measure of an earlier pair of runs of the same points (3.73 s against 3.36 s), so the two corners differ by less than the machine's noise. At tt every figure of the CI pair is the same as before to the two decimals that the pages print but one: CLK to sink2's output capturing 0 on M3_L50_S1p0_1p5_A2 is 60.15 ps against 60.16 ps.

The sink stage models are built at ff too, where the sink stages' capacitance decks run without the node shunt, which SDFHx1's and DFFHQNx2's fail with (`doc/drivers.md`). In a clean-clone run of `.ci/run` that benched the CI pair at tt, ss and ff with `--gate`, held to two cores (`taskset -c 0,1`, commit b7f4f96, 2026-12-21), the pair passed every gate at all three corners, but the whole run took about 5300 s, past the 60 minutes that CI may take:

| stage | seconds on two cores |
|---|---|
| cargo test | 2209 (tests/drivers.rs 902, which builds the ss models with the two-inverter stages; tests/bench.rs 893) |
| bench of the CI pair at tt, ss and ff | 2044 (8.4, 17.0 and 22.1 core-minutes of ngspice; the ff corner about 900 s of it) |
| sense check | 40 |
| sample characterised | 178 |
| sign-off | about 820 (806 of them its five planted faults; it failed there on the aggressor-polarity fault's command, mended since) |

So CI benches the pair at tt and ss, and ff stands in `signoff/pending` (row `brief:bench/ff`). Even without ff the other stages came to about 4400 s, so CI's two-core hour is missed as well (row `brief:ci/two-core-hour`). An earlier run at commit d2ca7d0, before the two-inverter stages, took 4188 s with ff, and one at commit 4646b95 took 3223 s with the pair at tt and ss.

The run at d2ca7d0 came before the capacitance decks' second form, so SDFHx1's and DFFHQNx2's pins were one capacitance at ff there. With their stages, `varcx bench tests/cases/M3_L50_S1p0_1p5_A2.sp tests/cases/M5_L50_S1p0_A1.sp --corner ff --gate --jobs 2` (run of 2026-12-21) passed every gate on the CI pair at ff. Its largest errors were a push-out of +0.57 ps (bound 2.33 ps) at sink4 on M3_L50_S1p0_1p5_A2 and an undershoot of -4.10 mV (bound 10 mV) at sink4 on M5_L50_S1p0_A1, and its bench stage took 20.4 core-minutes of ngspice, with 49 of its 79 decks from the cache.

A saved operating point reused within a deck would start Newton on the exact solution. In scratch decks of M5_L50_S1p0_A1's quiet rise (runs of 2026-12-20) that took their guesses from the deck's own operating point, Newton took 5 iterations at tt and 13 at ff, against 22 and 24 from the state run. It saved no time beyond the noise of three repeated runs (1.0 to 1.4 s of operating point against 1.3 to 1.45 s), because the cost is in the guesses rather than the iterations, and ngspice cannot change a `.nodeset` from the control block, so each reuse would need a rawfile and a second deck. The decks therefore do not reuse one.

`state_guesses_and_logic_levels_give_the_same_point` in `tests/bench.rs` holds the operating point to what ngspice solves on its own. On M5_L50_S1p0_A1 at tt and ff it runs the quiet rising edge and the victim held low with the aggressor rising twice: once as the testbench writes it, and once with every guess moved to the rail of its logic level, so that only the stored state is given. Every delay, slew and CLK-to-output time, every glitch peak and width, and every sink output at t = 0 must agree within half the pages' last digit (0.005 ps, 0.005 mV). The largest difference is 0.0034 ps, CLK to sink4's output at ff; the glitches and the outputs at t = 0 agree to 0.00001 mV. A reference with no guess at all cannot be used: it starts DHLx1 at the other rail at both corners.

## Measurements

Every point of a deck prints its figures as `pN_name = value`. Delays and slews use the header's thresholds, and every delay is taken at the last crossing of its threshold, because a dip can make a clock pin cross three times (finding R3).

| figure | definition |
|---|---|
| CLK to pin | ICG CLK at the input threshold to the sink's clock pin at its last crossing of the input threshold |
| GCLK to pin | the ICG output's last crossing of the output threshold to the same pin crossing |
| CLK to output | ICG CLK to the sink output's last crossing of the output threshold, rising clock edges only, with each stored value |
| slew | time between the last crossings of the slew thresholds at the pin, divided by the slew derate |
| crossings | how often the pin crosses its threshold over the run, counted between ngspice's time points; more than one is a double clock edge |
| dip | how far the pin goes back past its threshold after its first crossing (zero with one crossing), from the samples after the first one above the threshold on a rising edge |
| push-out, pull-in | CLK to pin with the aggressors switching, less CLK to pin with them quiet at the victim's starting level |
| glitch peak | the larger excursion from the rail of the held victim, positive towards the other rail and negative past its own, at the ICG output and at each pin |
| undershoot, overshoot | the same figure when the aggressors push the victim past its own rail (below ground when low, above VDD when high) |
| glitch width | time between the first and the last crossing of half the peak; the results give the number of those crossings where it is more than two |

The model's glitch width is the time its excursion stays above half the peak, which is the same span for a glitch with one hump.

A point fails, and is never given a value, when a sink output does not start at its stored value, a measure is missing, a count is not a whole number, a delay lies outside the run, a glitch crosses its half an odd number of times (it has not returned), a pin has not settled within 2% of VDD at its rail by the stop time, or an output does not end at the level that the edge leaves. On a held victim or a falling edge a changed output is not a failure but a finding: a glitch, or a bump on the falling edge, has crossed the threshold and clocked the sink, and the report lists it.

## The reduced model and the drivers

The search runs on a model of the same net: an Arnoldi projection (`doc/reduction.md`) of order 10 with a port at every driven wire, behind current-source models of the ICG and the buffers and with the sink clock pins on their nodes, integrated at a fixed step of 0.1 ps. `doc/drivers.md` describes the models and the solver. They are built per corner from DC sweeps and capacitance runs of the output stages, the pin runs and the stage input recorded in each cell's training run, so nothing in them is fitted to a net.

A Thevenin model runs beside it at every ngspice point as a baseline: each cell is a ramp behind a resistance, and a held wire keeps the resistance of the edge that pulls it to its level. It is fitted per layer, cell, corner and edge. The training nets of a layer (20, 100 and 400 um, one aggressor at 1.0x) are built from the platform files by the net generator and written to `build/training/`, so any layer that the platform gives RC for can be benched, whether or not `tests/cases/` holds nets of it. One deck per cell drives them (the other wires grounded at their near ends) with one copy of the cell each, and measures the delay to the near and the far end and the near end's slew on both edges. The same run records the stage input for the current-source model. Nelder-Mead (400 steps) fits the ramp's start, its length and the resistance to those nine figures by least squares, and the model is evaluated in closed form.

A ramp behind one resistance leaves out the output stage's nonlinearity and, as fitted here, the sink pins. Its worst training error at tt is 9.82 ps, on M7 at the ICG's rising edge (`doc/results/bench_tt.md`). Over the validation set at tt it misses ngspice's worst rising push-out by up to 33.40 ps and the overshoot at the sinks by up to 58.78 mV (the Thevenin columns of `doc/results/accuracy.md`). Both pages come from the run of 2026-12-21. The accuracy gates below compare both models with ngspice on every benched net, and judge the current-source model.

## Patterns and the search

Each aggressor is quiet or switching. A family of patterns belongs to each figure:

| family | victim | switching aggressors |
|---|---|---|
| push-out rise, fall | that edge | against the victim |
| pull-in rise, fall | that edge | with the victim |
| glitch low, high | held at that level | leaving the victim's rail (rising on a low victim), so the glitch heads for the threshold |
| undershoot low, overshoot high | held at that level | moving towards the victim's rail, so it is pushed past it |

Every pattern of a family (each aggressor quiet or switching as the family says, not all quiet) is searched on the model, so each level of the victim is tried with both aggressor edges. The search maximises the size of the figure at the worst sink or place and keeps its sign. The largest excursion from the rail either way is the larger of a level's two noise figures. A glitch towards the other rail is positive, and one past the victim's own rail is negative. A pattern with one aggressor switching against the victim and another switching with it belongs to no family. By superposition its push-out, or its glitch, lies below that of the first aggressor alone.

The skew window of an aggressor covers every alignment in which its transition somewhere on its wire overlaps the victim's transition at some sink. Both come from the model: the victim from its first 2% to its last 98% over the four pins, and the aggressor switching alone from 2% at its near end to 98% at its far end. The far end's slew is therefore inside the window.

A line search takes 9 evenly spaced points over its window, then golden section between the neighbours of the best one, 16 evaluations in all. One switching aggressor gets one line over its window. Two switching aggressors on a switching victim get a line over a common skew, then one over the second aggressor's skew with the first held, then one over the first's, at most 48 evaluations. A line moves the skews only where its best point beats the best so far, because its own scan need not contain the point it started from. A held victim does not care about the common skew, so the second aggressor is placed where its single glitch peaks at the same time as the first one's, at the place where the two single peaks add up most, and one line refines the relative skew from there (finding S4 of the second review). The worst pattern of a family is the one with the largest figure, the first in a fixed order on a tie.

## Confirmation in ngspice

ngspice runs 5 points around the model's worst skews along one coordinate, spaced one sixteenth of the searched window apart: the aggressor's skew for one aggressor, a common shift for two on a switching victim, and the second aggressor's skew for two on a held victim. Golden section then refines between the neighbours of the best of them in four more runs, so ngspice finds its own worst point near a jump in the last crossing rather than inheriting the model's side of it (finding S2). A noise figure with one aggressor does not depend on the skew and takes one run. Three more runs give the quiet victim: the rising edge with each stored value, and the falling edge.

Where a neighbour of the best point crosses the threshold a different number of times at the best point's sink, the last crossing jumps between them: the dip that makes a third crossing stops reaching the threshold. The worst push-out then sits at the jump, so both engines bisect it, keeping the side with the best point's count. The model bisects 8 times after its 16 evaluations of a line, and ngspice 4 times, so each engine's own maximum is refined at its own jump. Such a push-out can rest on a dip of a few mV past the threshold that is gone a few ps of skew later, so the results list, for every worst point with more than one crossing, how far the pin dips past the threshold.

Beside the worst point, every delay family gets three ngspice points at fixed skews: each switching aggressor at 3/16, 9/16 and 13/16 of the skew window, off the search's scan grid of eighths, and moved by 0.25 ps until it lies more than 0.1 ps from every skew that the search evaluated. Both models are evaluated there too, and these same-skew points are compared sink by sink where both engines cross the threshold equally often.

Every corner is confirmed the same way. The points each net of the CI pair took are in the table under Results.

For superposition, every held-victim family whose worst point switches both aggressors runs each aggressor alone at its own skew, and the results set the two-aggressor glitch beside the sum of the two single glitches at every place.

## Playback

The reduced net itself is checked by playing it back in ngspice behind the transistor cells. `src/reduce/playback.rs` projects the bare net (no pins folded, because the transistor sinks bring their own, finding T4) onto a block Krylov space with a source at every port, 3 blocks deep, keeps every port as a state of its own and diagonalises the rest, so each internal node has one capacitor and one conductance to ground and couples to the ports only. Written as R and C elements (some negative, which ngspice takes without a warning), it is a subcircuit with the net's own name and ports, so the testbench deck includes it in place of the ladder unchanged. The CI pair's nets become 36 and 28 states against 63 and 42 ladder nodes (`doc/results/accuracy.md`, run of 2026-12-20). The playback runs the quiet rising and falling edges and every family's worst ngspice point, and its delays, slews and glitches are compared with the ladder's at the same points.

## Accuracy gates

Each comparison belongs to a class: a figure and arc kind at one corner, judged by one check. A delay or slew passes within 5% of ngspice's delay or 2 ps, whichever is larger, and a glitch peak within 10 mV (`signoff/varcx.limits.toml` gives the first two). For push-out and pull-in the 5% is of the whole delay at ngspice's worst point.

| check | class | compared |
|---|---|---|
| current-source model | quiet delay and slew, each edge | every sink |
| current-source model | push-out and pull-in, each edge | each engine's own worst over skew, at its own worst sink |
| current-source model | same-skew delay, each edge | every sink with corresponding crossings at the fixed skews |
| current-source model | each noise family, near end and sinks | every place at ngspice's worst point |
| playback | quiet delay and slew, each edge | every sink |
| playback | each family | the delay at every sink with corresponding crossings, or the glitch at every place, at ngspice's worst point |

The Thevenin model's error is shown beside the current-source model's in every class and judged by none. `--accuracy PAGE` writes the tables of every corner benched, the comparisons past their bounds by name, the points left out for unequal crossings, the dips and the superposition table. In CI `--gate` fails the command on any comparison past its bound and on any net that failed at any corner. Without it a miss must stand in `signoff/pending` as `brief:gates/CHECK/CORNER/NET/FIGURE`, and the row must record it exactly as the command prints it, place, error, both figures and bound at two decimals (`sink4 -2.52 ps (47.50 against 50.02 ps, bound 2.50 ps)`), or the command fails. A row of a class that this run judged at its net fails the command as well where it records an error that the run does not measure, records none, or the class now passes. A class that a searched family leaves without a comparison in either engine fails the command with its net, class and corner. So does a delay class whose every sink at a net is left out for unequal crossings, and the error gives both engines' crossing counts at each point and sink. A point left out where other sinks of its class still compare is only listed.

## Sense check

`varcx sense` reads the worst points that `varcx bench` wrote to `build/bench/CORNER/NET.toml`, takes the largest push-out and the most negative pull-in over both edges, and writes one deck for each in `src/sense.rs`. A report whose case file holds another net than the one it names is refused before anything runs. It shares nothing with the testbench decks, the patterns or the search. Only the kit's netlist preparation and the runner are common. Every aggressor that the reported pattern switches is made to switch against the victim for push-out and with it for pull-in, at the reported skews. The push-out must be above zero and the pull-in below zero, both as measured and as reported, and the two must agree within the delay bound (5% or 2 ps, whichever is larger) of the reported value (finding R4). The sink states are left to the operating point, because the check measures only the clock pin.

The planted fault `tests/faults/aggressor-polarity.patch` exchanges "with" and "against" in the search. The push-out search then runs aggressors that switch with the victim, and its largest delay change is the pull-in, so the reported push-out is negative, and the sense check fails. `scripts/faults.sh` writes the fault patches from the current sources.

## Results

`doc/results/bench_tt.md` and `doc/results/bench_ss.md` hold the results of the CI pair and the validation set at tt and ss, `doc/results/drivers_tt.md` and `doc/results/drivers_ss.md` the driver models, and `doc/results/accuracy.md` the gates. All of them come from the run of 2026-12-21, in which all 25 nets were benched at both corners. The decks it ran, those it took from the cache and its core-minutes of ngspice are in the table at the head of `doc/results/accuracy.md`. The CI pair at tt:

| net | push-out, rise and fall (ps) | pull-in, rise and fall (ps) | glitch low and undershoot (mV) | glitch high and overshoot (mV) | ngspice points |
|---|---|---|---|---|---|
| M3_L50_S1p0_1p5_A2 | 23.48, 15.84 | -15.27, -12.89 | 174.91, -179.60 | 199.44, -183.79 | 105 |
| M5_L50_S1p0_A1 | 12.82, 9.95 | -10.28, -8.50 | 102.09, -106.18 | 122.30, -111.32 | 65 |

Across the set the largest rising push-out at tt is on M7_L200_S1p0_A2, where the aggressors pull the far pins back through the threshold after the first crossing. Fifteen of the 25 nets show double clock edges (three crossings at a pin) in some of their ngspice points at tt. On M3_L200_S1p0_A2 the falling push-out with both aggressors rising 146.3 ps after the clock bumps sink4's clock pin back over the threshold, and DFFHQNx2 captures a new value. This is a false clock, and the results list it.

On M3_L50_S1p0_1p5_A2 the rising push-out comes with three crossings at sink3 and sink4. With the aggressors falling 13.1 and 14.5 ps after the clock, the pins dip 12.89 and 20.36 mV back past the threshold, and the push-out in the table above is taken at sink4's last crossing. The current-source model also crosses three times there and gives 23.75 ps. On M7_L200_S1p0_A2 ngspice's worst rising push-out is 274.29 ps at skews of 291.8 and 291.0 ps, with three crossings at sink4. The model crosses three times at the same skews and gives 275.28 ps, and its own worst is 275.57 ps. The crossings list of `doc/results/accuracy.md` gives every such point with its dip.

With two aggressors the glitch of both is 3.7 to 5.8 mV larger than the sum of the single glitches on M3_L50_S1p0_1p5_A2 at tt, and within 1.4 mV of it for the undershoot and overshoot (`doc/results/accuracy.md`). The difference is the drivers' nonlinearity, which superposition on the reduced model leaves out.

The case of finding R3 (M3_L200_S1p0_A2, victim rising, both aggressors falling 150 ps after the clock) gives three crossings at the DFFHQNx2 clock pin in ngspice and in the current-source model, and the delay is taken at the last one (`r3_three_crossings_in_ngspice_and_the_model`).
