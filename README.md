# varcx

varcx makes reference data for delay calculators that handle coupled RC clock nets in ASAP7. It builds coupled RC ladders from the platform's RC data, reduces them to moment-matched models, and checks both against transistor-level ngspice runs of a real clock net, in which an ICGx2 drives the clock pins of four sequentials while BUFx4 cells switch the neighbouring wires. The six cells of that testbench are characterised into our own Liberty from our own ngspice runs, so that OpenSTA can time the clock paths from our numbers alone.

The coupling method follows "Coupling Analysis Methods" (Time-Domain Crosstalk Analysis, Worst-Case Analysis and Statistical Methods). We work with RC only. The inductance, transmission-line, S-parameter, eye-diagram and bathtub parts of that reference do not apply to on-chip clock wires of a few hundred micrometres, and varcx does not model them.

This release holds the first links of that chain. The net generator builds the coupled RC ladders from the ASAP7 platform's RC data into `tests/cases/`, and the reduction engine turns each of them into moments, two-pole and Arnoldi models, a pi model of the driving point and near-end and far-end noise, checked against linear ngspice runs of the same ladder. The transistor-level testbench runs any of these nets at the typical, slow and fast corners, searches the worst aggressor pattern and skew of every figure on the reduced model behind current-source models of the ICG and the buffers, and confirms it in ngspice. The kit's cell netlists are prepared for ngspice, with deck templates and a runner with its cache, and BUFx4_ASAP7_75t_R and ICGx2_ASAP7_75t_R are characterised into our Liberty at the typical corner. What is not built yet is listed in `signoff/pending`, which CI prints.

## Commands

The main job, on its default sample, characterises BUFx4 and ICGx2 at tt into `build/lib/tt/varcx_asap7_tt.lib`, reduces every net of the default sweep, compares it with linear ngspice (`doc/results/reduction.md`) and times it against it (`doc/results/reduction_speed.md`), and runs the testbench on the CI pair and the validation set at tt, ss and ff (`doc/results/bench_CORNER.md`), with both driver models against it (`doc/results/drivers_CORNER.md`) and the accuracy gates of the current-source model and of the reduced nets played back in ngspice (`doc/results/accuracy.md`):

    bash scripts/main.sh

It rewrites those committed result pages, so run it on a clean tree and commit what it writes. From an empty cache nearly all of its ngspice time is the testbench of the validation set. The committed pages come from runs of 2026-12-21 on a machine shared with other runs and a CI run: the first run after the stage inputs were mixed by load took 256.2 core-minutes of ngspice for 1109 decks at tt, and the run that wrote the pages took 203.2 core-minutes for 892 decks at ss, with 308 more from the cache of an interrupted run of the same code, and tt from the cache. Earlier runs at both corners took 394.5 core-minutes for 2018 decks (2026-12-20) and 658 core-minutes for 2318 decks on a busier machine (2026-12-21). At `JOBS=8` that is one to one and a half hours of wall time per two corners, and at `JOBS=2` three to five and a half hours; these are the core-minutes divided by the runs at once, not timed runs of the whole job. The ff corner adds a third of about the same size; the validation set has not been benched at ff yet (`signoff/pending`). It runs as many ngspice runs at once as the machine has cores; `JOBS=2 bash scripts/main.sh` holds it to two. Every stage prints a progress line (done, running, failed, of how many) and its run count.

The tests (unit tests, ngspice cross-checks, the CI pair of nets reduced and compared, run through the testbench at tt and ss with the accuracy gates and its sense check, the sample characterised afresh and sign-off):

    bash scripts/test.sh

`varcx charlib --corner ff --cells ICGx2_ASAP7_75t_R --jobs 4` picks the corner, the cells and the number of ngspice runs at once. `varcx prepare CELL` writes a prepared netlist to `build/netlists/`, and `varcx header --corner tt` prints what the corner's shipped Liberty header sets.

`varcx nets` writes the default sweep of nets (61 files) to `tests/cases/` and prints every net that differs from OpenRCX's own lookup of the rule table by more than 2%, which must be listed in `signoff/pending`. `varcx nets --check` fails where a committed net differs from what the platform files give now or lacks its pending row, and runs OpenRCX on every layer and spacing of the sweep. `varcx tech` prints the per-layer R and C table that is committed in `doc/results/layer_rc.md`.

`varcx bench tests/cases/M5_L50_S1p0_A1.sp` runs the transistor-level testbench on one net at tt (`--corner tt --corner ss --corner ff` runs the three corners one after the other): the current-source driver models and the Thevenin baseline's fits on training nets that it builds under `build/training/`, the worst-pattern search on the reduced model and its confirmation in ngspice, with delay, slew, push-out, pull-in, glitch and double clock edges per sink, and the second simulation of the current-source model (its tables as XSPICE `table2d` sources on the full ladder), which must agree with our solver within 0.5 ps and 1 mV. It also plays the reduced net back in ngspice behind the transistor cells. `--drivers-page PAGE` writes both driver models against ngspice, and `--accuracy PAGE` the accuracy gates of every corner benched, which judge the current-source model and the playback against the testbench on the full ladder class by class; `--gate` fails on any comparison past the specification's bounds, as CI does on the CI pair at tt and ss. It writes the worst points to `build/bench/tt/NET.toml`, and `varcx sense build/bench/tt/NET.toml` checks their sense in a deck of its own. The method is in `doc/bench.md`.

`varcx drivers --corner tt` builds the current-source models of ICGx2 and BUFx4 at one corner (output current tables from DC sweeps, output and Miller capacitances, the stage inputs recorded on each layer's training nets) and each sink's clock pin as its input stage, which must match the transistor pin on a fixture of 2, 6 and 20 kohm within 0.5 ps before the model uses it, and prints them; with nets named it also runs the second simulation on them. The method is in `doc/drivers.md`.

`varcx reduce tests/cases/M5_L200_S1p0_A2.sp --compare` reduces one net, prints its moments, models, pi model and noise, and compares them with a linear ngspice run; `--sweep` takes the whole default sweep. `varcx reduce --sweep --benchmark doc/results/reduction_speed.md` times the reduction of every net against its linear ngspice run, one net at a time on one thread. The linear drivers come from `tests/cases/linear_drivers.toml` or the command line. The method is in `doc/reduction.md`.

## What it needs

Every tool below but Rust's crates comes with the machine image, and `.ci/run` checks that each is there and installs the Debian packages that the tests use besides (strace and procps). CI must end within 60 minutes on two cores, and it does not yet (`signoff/pending`, rows `brief:ci/two-core-hour` and `brief:bench/ff`). A clean-clone run of `.ci/run` held to cores 0 and 1 with `taskset`, with the CI pair benched at tt, ss and ff, took about 5300 s at commit b7f4f96 (2026-12-21): cargo test 2209 s, the bench 2044 s, the sense check 40 s, the sample 178 s and sign-off about 820 s, which failed there on a planted fault's command that has been mended since. So CI benches the pair at tt and ss only; without the ff bench, about 900 s, that run would still have taken about 4400 s. The tests grew with the ss models of the two-inverter stages, and an earlier run at commit 4646b95 with the pair at tt and ss took 3223 s. `doc/results/tt.md` holds the characterisation and sign-off figures of one such CI run (its first line names the commit and date).

| tool | used for |
|---|---|
| Rust stable (cargo) | building varcx; crates from crates.io (clap, nom, nalgebra, rayon, serde, toml, sha2, anyhow) |
| ngspice 45 with OSDI and the XSPICE code models | every simulation, BSIM-CMG through `bsimcmg.osdi`, and `table2d` for the second simulation of the driver models |
| ASAP7 in `$PDK_ROOT/asap7` | cell netlists (`.sp`), model cards `7nm_{TT,FF,SS}.pm`, `bsimcmg.osdi` |
| ASAP7 platform in `$FLOW_HOME/platforms/asap7` | the shipped SEQ RVT Liberty headers, the cell LEF for areas, setRC.tcl, rcx_patterns.rules and the tech LEF for the nets |
| OpenROAD (`openroad`) | OpenRCX extraction in `varcx nets --check` and in the tests of our reading of the rule file |
| OpenSTA (`sta`) and Yosys | read our Liberty, through sign-off |
| `signoff` | the project's sign-off |

`signoff run signoff/varcx.toml` is the project's sign-off. It reads our Liberty with OpenSTA and Yosys, simulates the cells again and compares delays, slews, capacitances, leakage and energy, and compares our tables with the kit's. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, so the library is not signed off either. Sign-off also plants each [[fault]] of `signoff/varcx.toml` (patches in `tests/faults/`) in a copy of the project and requires the named test of ours to fail there.

## Layout

| folder | holds |
|---|---|
| `src/kit` | ASAP7 paths, netlist preparation, the Liberty header and LEF readers |
| `src/tech` | setRC.tcl, OpenRCX rule and tech LEF readers, and the per-layer R and C |
| `src/network` | the RC network and its SPICE subcircuit writer and reader |
| `src/netgen` | the coupled ladders, the sweep and its check |
| `src/reduce` | moments by MNA and path tracing, two-pole and Arnoldi models, the pi model, noise, the linear ngspice reference, and the reduced net written as a subcircuit for playback |
| `src/circuit` | what the testbench and the driver models share: the cells and how they are tied, the state runs, and the driver cells' runs into the training nets |
| `src/driver` | the current-source driver models: output current tables, capacitances, stage inputs and sink pins, and the solver with the reduced net |
| `src/bench` | the testbench decks and measurements, the Thevenin fits, the reduced-model twin, the pattern search and its ngspice confirmation, playback, the current-source model's second simulation with `table2d`, the accuracy gates, and the `bench` and `drivers` commands |
| `src/sense.rs` | the sense check, which writes its own deck apart from the search |
| `src/spice` | SPICE and rawfile readers, deck templates, the ngspice runner and its cache |
| `src/charlib` | the cells' vector plans, the measurements and the Liberty writer |
| `src/liberty` | the Liberty reader |
| `decks/` | deck templates, each runnable by hand after its `{{...}}` fields are filled; they are built into the binary, which reads no template at run time |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `doc/` | the characterisation method, the nets, the platform's RC data, the reduction, the design review and results |
| `tests/cases/` | inputs we wrote for the tests, the generated nets and the linear drivers; `tests/fixtures/` holds files taken from the kit |
| `tests/faults/` | planted faults, each a patch that sign-off applies to a copy, written by `scripts/faults.sh` |

Runs go to `build/runs/NAME-KEY-PROCESS/` (one folder and one thread each), and the parsed measurements of every successful run to `build/cache/` (with every point of the few vectors that a deck keeps whole, such as a DC sweep's), keyed by the SHA-256 of the deck, every file it includes and the ngspice version line. The key writes the build folder and the project root as placeholders, so a copy of the project with its build folder (as sign-off makes for each planted fault) takes its unchanged decks from the cache. A failed run is reported by name and never cached. A run fails on an error, a failed `.measure`, a transient that stopped early, a code model's message (such as `table2d`'s "exceeds table limits"), and on any warning but the two that our runs print as a matter of course: "Model issue" for the kit's model-card parameters that the OSDI BSIM-CMG does not take (version, coremod, capmod and nseg, each of which must be the only ones ignored), and "is a scalar - interpolation is not possible" where `linearize` passes over the measure results before a rawfile is written. An interrupt (Ctrl-C) stops every ngspice and OpenROAD run that varcx started, removes their run folders and exits with 130.
