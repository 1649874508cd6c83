# Reduction and noise

`varcx reduce` turns a net from `tests/cases/` into the figures that a delay calculator is built around: the Elmore delay and the moments at every sink, a two-pole model with its stability verdict, an Arnoldi model of the whole coupled network, the pi model of the driving point, and the victim's near-end and far-end noise when the aggressors switch. `varcx reduce --compare` runs the same ladder with the same drivers in ngspice and prints every figure against it. Everything is linear in this part. The cells' own drivers come with the testbench, and the fitted Thevenin values will replace the ones used here.

    cargo run --release -- reduce tests/cases/M5_L200_S1p0_A2.sp --compare
    cargo run --release -- reduce --sweep --compare --write doc/results/reduction.md

## Drivers

Every wire is driven at x = 0 through a resistance from a source. A switching wire's source is a ramp from 0 to VDD, and a quiet wire's source stays at its rail, which is ground for the small-signal view. Two situations are reduced:

| situation | victim | aggressors | figures |
|---|---|---|---|
| delay | ramp behind `victim.resistance_ohm` | held by `aggressor.resistance_ohm` | delay, slew, moments, two-pole, pi model |
| noise | held by `victim.hold_ohm` | ramps behind `aggressor.resistance_ohm`, all at once | glitch peak and width at the near end and every sink |

The values come from a TOML file (`--drivers`, by default `tests/cases/linear_drivers.toml`), and single values can be overridden on the command line (`--victim-ohm`, `--victim-hold-ohm`, `--victim-ramp-ps`, `--aggressor-ohm`, `--aggressor-ramp-ps`). Ramps are given 0 to 100%. The default file holds the case of finding R1 of the design review: a 2 kohm victim driver and 1 kohm aggressor drivers, with 20 ps ramps. VDD and the thresholds come from the corner's shipped Liberty header (`--corner`, tt by default).

Since the network is linear, a falling victim edge is the mirror image of the rising one, and aggressors falling onto a high victim give the mirror image of the glitch we report. ASAP7's header uses the same thresholds for both edges, so the rising edge stands for both.

## Moments

The network is stamped into G and C by modified nodal analysis. Each driver resistance goes from its driver node to the source, which is ground for the moments, and each coupling capacitor stays between its two nodes. A unit source on wire w injects b = e/R at its driver node, and the moments follow from G m0 = b and G mq = -C m(q-1), with one LU factorisation of G.

Path tracing computes the same moments without a matrix. Every wire is a resistor tree hung from its driver resistance, so a vector of node currents gives node voltages by summing currents towards the root and then adding voltage drops outwards. The capacitor currents C m(q-1) are summed element by element, coupling capacitors included. This works on the coupled nets too, because coupling only enters through C. The two methods share no code beyond the network they read, and every run of `varcx reduce` holds the moments that the two-pole fit used against path tracing at every sink, to 1e-9 relative. The Elmore delay is -m1 from path tracing, that is the sum of R_ik C_k along the path. It is reported and never used as a fallback.

## Two-pole model

At every sink the [1/2] Pade approximant (a0 + a1 s) / (1 + b1 s + b2 s^2) is fitted to m0 to m3. The all-pole [0/2] fit from m0 to m2 is computed too and reported. Finding R1 of the design review showed that it puts a pole in the right half plane near the driver. Over the default sweep it fails the stability check at 212 of 240 sinks (run of 2026-12-19).

A two-pole model is stable where both poles lie in the left half plane and its step response stays within [0, 1] of its final value to 0.1%. The extremes of the step response are found in closed form, where the impulse response is zero, so a short overshoot cannot fall between samples.

The two-pole delay and slew are published where the model is stable and both lie within 0.5% or 0.2 ps, whichever is larger, of the settled Arnoldi model. That is one tenth of the mission's delay bound, in the same way as the glitch budget gives the reduction one tenth of its 10 mV. A stable [1/2] model is not always accurate: on M5_L200_S1p0_A2 it is stable at every sink yet 4.5 ps (5.2%) slow at the far end against ngspice (`varcx reduce tests/cases/M5_L200_S1p0_A2.sp --compare`, run of 2026-12-19). Where the two-pole model is not published, the report gives the reason (unstable, how far it lies from the Arnoldi model, or an edge that does not complete within the stop time), and the Arnoldi model gives the delay. Every delay carries the name of the model that produced it.

## Arnoldi model

The Arnoldi model is a congruence projection (PRIMA) of the whole coupled network. The basis spans the block Krylov space of G^-1 C started from G^-1 B, one column for each switching source, and is kept orthonormal by Gram-Schmidt done twice. The reduced G and C are V^T G V and V^T C V, which stay symmetric and definite for an RC network, so the model is passive and its poles are real and negative. The transfer to each output is written in pole-residue form by a Cholesky factorisation of the reduced G and a symmetric eigendecomposition.

The order is the number of Krylov blocks. It is raised from 3 by one until the 50% delays move less than 0.1 ps (delay model) or the glitch peaks less than 0.5 mV (noise model) on each of the last two raises, and it is at most 10. One quiet raise is not enough. On M5_L400_S1p0_A2 the near-end glitch moved 0.2 mV from order 5 to 6 while it was still 1.8 mV off its settled value and off ngspice (an order-by-order scan of the noise model from orders 3 to 14 and the linear ngspice run of the main job, both of 2026-12-19; the scan was a scratch test that is not kept in the repository). A net whose model does not settle by order 10 fails with the figure that still moves. M3_L400_S1p0_A2 is such a net. Its near-end glitch moves 0.73 mV from order 8 to 9 (main job, run of 2026-12-19) and would settle at order 11 (the same scan), and the net stands in `signoff/pending` as a listed miss.

## Pi model

The driving-point admittance of the victim, with the aggressors held by their drivers, is expanded as Y(s) = y1 s + y2 s^2 + y3 s^3 by holding the driver node at one volt and solving for the other nodes moment by moment. The pi model follows O'Brien and Savarino: C2 = y2^2 / y3, C1 = y1 - C2 and R = -y3^2 / y2^3. For a single segment with C/2 at each end this gives C1 = C2 = C/2 and R equal to the segment's resistance, which is one of the tests.

## Noise

The noise transfer from each aggressor's source to the victim's driver node (near end) and to every sink comes from the Arnoldi model of the noise situation. Its DC gain is zero. The response to a ramp is written in closed form: a piecewise-linear waveform is a sum of ramps that start where the slope changes, and the response to a unit ramp is the integral of the step response. A second path takes the numerical convolution of the impulse response with any piecewise-linear waveform. It is evaluated by parts, as the step response against the waveform's slope, with adaptive Simpson to 1 uV a segment. Its panels start at an eighth of the fastest time constant at the end of the segment and double in width away from it, because the first samples of a wide panel can agree with each other while both miss the sharp bend of a fast pole's step response there (they did on M3_L20_S1p0_A2, by 0.025 mV, while the panels were uniform). Every run compares the two at 8 times over the source ramp and 17 over the stop time, for every settled delay and noise model, and fails where they differ by more than 0.1 mV. Over the default sweep the largest difference was below 0.0001 mV (`varcx reduce --sweep`, run of 2026-12-20).

Aggressors add by superposition: the glitch of all aggressors at once is taken from the sum of their responses, and the single-aggressor glitches are reported beside it. The glitch peak is the largest excursion from the rail, taken at the zeros of the response's slope (see "Crossings and extremes"), and the width is the time the excursion stays above half of the peak. Two-pole noise models ([1/2] fits of each noise transfer) are reported in a table of their own and never gated, because finding R5 showed them 10 to 20 mV off at 200 um.

## Delay and slew

Delays run from the source's crossing of the input threshold to the node's last crossing of the output threshold. Slew is the time between the last crossings of the lower and upper slew thresholds, divided by `slew_derate_from_library`, because a Liberty table slew times the derate is the time between the thresholds. ASAP7's derate is 1. The number of output-threshold crossings is reported, so that a response that crosses more than once (finding R3) shows up. The stop time is the source ramp plus ten times the slowest time constant of the order-3 model.

## Crossings and extremes

Between two breakpoints of its input, a response is a + b t + sum c_k e^(p_k t), so its value, slope and curvature are known in closed form, and so is a bound M on the next derivative over any step ahead (each exponential taken at the end of the step where it is largest). From a point where the response lies a distance v from a level with slope g, a step h holds no crossing while v - g h - M h^2 / 2 stays positive, and a step shorter than |g| / M holds at most one, because the slope cannot change sign in it. The search takes the longer of the two steps, checks the sign at its end, and refines a crossing by Newton's method kept inside its bracket. So every crossing is found, however narrow, where sampling at 4000 points missed a double crossing narrower than a sample. Two crossings closer than 1e-18 s would count as none, and a search that needs more than 100,000 steps on one piece fails. Extremes are the zeros of the slope, found the same way one derivative up, and the glitch peak is the largest of them, the breakpoints and both ends. A few samples set a floor first, and stretches where the response provably stays below it are stepped over.

`varcx reduce --sweep --benchmark doc/results/reduction_speed.md` times this against ngspice in two ways, five times each, one net at a time on one thread. The analysis ratio sets the reduction alone, timed inside the process, against the analysis time that ngspice itself prints for the delay and the noise deck (`rusage time`). The process ratio sets `varcx reduce NET` as a process against ngspice as processes on the same two decks, both started and timed in the same way. Over the default sweep the analysis ratio had a median of 103 and a least of 40 (M7_L400_S1p5_A2), with 34 of 60 nets at 100 or more. The process ratio had a median of 24 and a least of 17 (M7_L20_S1p0_A2). The median share of the varcx process is 21% for the reduction and 23% for the convolution check, and the rest, a median 7.5 ms, is the process's own start, file reading, report and exit (`varcx reduce --sweep --benchmark doc/results/reduction_speed.md`, run of 2026-12-20). Before this search, sampling at 4000 points made `varcx reduce` of M5_L200_S1p0_A2 take longer than its ngspice run.

## Linear reference

`decks/linear.sp` runs the net file itself, included unchanged, with the same sources and resistances, for each of the two situations. It uses ngspice's trapezoidal integration with reltol 1e-4 and 4000 steps over the model's stop time, and measures the same figures with `.measure`: delay to the last rising crossing, the last crossings of the slew thresholds, the maximum of each victim node, and the first rise and last fall through half of it. The model sums the time above half of the peak, which is the same span for a glitch with one hump.

| figure | bound against linear ngspice |
|---|---|
| published delay and slew | 5% or 2 ps, whichever is larger (the mission's delay bound) |
| glitch peak (Arnoldi) | 1 mV (the reduction's share of the 10 mV glitch bound) |
| glitch width, two-pole delays and glitches not published | reported only |
| Elmore delay | its ratio to the ngspice 50% delay is given, not an error, because the first moment is a different quantity |

The glitch width is not gated because it is badly conditioned at the near end of long nets, where the waveform stays close to half its peak for a long time. A change of a few tenths of a millivolt in the peak moves the width there by tens of picoseconds. `varcx reduce --compare` fails on any missed bound, on a run that fails and on a moment that disagrees with path tracing. A net that has a row `brief:reduce/NET` in `signoff/pending` is printed as a listed miss where its model does not settle or misses a bound. A failed run or a disagreeing moment is never excused, and a listed net that passes is a failure until its row is removed. `doc/results/reduction.md` holds the comparison over the default sweep, written by the main job.

## Tests

`tests/reduce.rs` holds the engine's tests. Path tracing is held to MNA at every node of a branched tree to 1e-9 relative, and on three coupled nets to 1e-9 of the largest moment of each order, because many aggressor-node moments are close to zero. The Elmore delay of the tree and the pi model of one segment are compared with hand calculations. The step extremes are compared with the second-order overshoot formula and with the dip of a zero in the right half plane, each just inside and just outside the 0.1% limit. The published delays and slews of finding R1's nets, the two-pole delay at their first sink, and the near-end and far-end glitch peaks and the far-end glitch width of R5's net are compared with the linear ngspice run. The width is held there to 5% or 2 ps, once, as a second simulation of that figure. Two planted faults in `tests/faults/` are entered in `signoff/varcx.toml`: coupling lumped to ground must fail the R5 glitch test, and a flipped second moment must fail the check of the fit's moments against path tracing (finding R2 and case S1 of the design review).
