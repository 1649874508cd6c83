Design review
=============

The plan was reviewed before any design work and fixed afterwards ("Design review of the varcx
plan", findings R1 to R11). A second reading of the plan added four cases (S1 to S4), found without
simulation. Case B1 was found while building the net generator and changes a fact of the plan, not
its structure. A review of that change, by reading and with OpenROAD runs, added B2 and B3. Case C1
was found while building the reduction engine, by comparing it with ngspice, and D1 while building
the testbench. D2 came from the testbench's first results. The review of the driver-model change ("Review of the driver-model change", third
round) gave T1 to T5. A review of the testbench landing ran nets outside the committed sweep
through the generator, the reduction and the testbench, and found E1 to E5. Trying every command
from a fresh clone with about 60 bad inputs, as a new user would, found F1 to F8, and a CI run held
to two cores found G1. Building the gates at three corners found H1, and building the sink
stages found H2, which corrects the first review's note that the stage input may be recorded at
one load. The review of the pin and
operating-point change ("Review of the pin and operating-point change", fourth round) gave P1 and P2,
and a review of the gates landing (issue 26) gave K1 to K9. The table keeps each
case with the fix and the test or run that covers it. Where the part is not built yet, the cover
names the work that will add it, and the case has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - M5, 200 um, 1.0x, two aggressors: the all-pole [0/2] fit puts a pole in the right half
       plane at every sink, and Elmore is 11% to 65% off the exact ladder.
     - high
     - Two-pole model is the [1/2] Pade fit from m0 to m3; where its check fails, an Arnoldi
       projection raised in order, never Elmore.
     - ``fits_of_r1_on_both_nets`` finds [0/2] unstable and [1/2] stable at those sinks, and
       ``r1_published_delays_against_linear_ngspice`` holds the published delays and slews to
       5% or 2 ps of the linear ngspice run. Note that the [1/2] model, though stable, is 5.2%
       slow at the far end of M5_L200_S1p0_A2 (``varcx reduce --compare``, run of 2026-12-19),
       so it is published only within 0.5% or 0.2 ps of the settled Arnoldi model.
   * - R2
     - With m2's sign flipped the fit overshoots, the fallback gives the clean delay and no
       figure changes.
     - high
     - Every figure records its model; the share of stable two-pole sinks is reported; MNA
       moments are checked against path tracing to 1e-9.
     - The second-moment [[fault]] entry, caught by the check of the fit's moments against
       path tracing (see S1). The stable and published two-pole shares are in the results.
   * - R3
     - M3, 200 um, 150 ps skew: the DFFHQNx2 clock pin crosses 50% three times, and a
       first-crossing measure shows no push-out.
     - high
     - Delays at the last crossing in both engines; crossings counted and reported; skew window
       from the reduced model with the aggressor's far-end slew.
     - ``r3_three_crossings_in_ngspice_and_the_model``: M3_L200_S1p0_A2, victim rising, both
       aggressors falling 150 ps after the clock, three crossings at the DFFHQNx2 clock pin in
       ngspice and in the reduced model, with the delay taken at the last one. ``varcx bench``
       lists every double clock edge by net, figure, pattern and skews.
   * - R4
     - Inverting the aggressor polarity maps the pattern set onto itself, so no check fails.
     - high
     - A sense check that shares no code with the search writes one deck at the reported worst
       skew and needs push-out above zero and pull-in below zero.
     - The aggressor-polarity [[fault]] entry, whose command is the bench on M5_L50_S1p0_A1
       and ``varcx sense``; with the fault the reported push-out is the pull-in, and the sense
       check fails (``signoff run``).
   * - R5
     - M3, 200 um, victim low: two-pole noise models miss the 10 mV bound by up to 20 mV.
     - high
     - Gated glitch figures come from the Arnoldi model; two-pole noise errors in a table of
       their own; 1 mV of the budget for the reduction.
     - ``r5_glitch_peaks_against_linear_ngspice`` (near and far end within 1 mV of the linear
       ngspice run), the coupling-to-ground [[fault]] entry, and the two-pole noise table in
       the reduction results.
   * - R6
     - With data tied, DFFHQNx2's QN changes at most once, the measure fails and the whole-path
       check cannot run.
     - high
     - Each sink's data input is driven to the complement of the state it holds.
     - Every rising-edge point of ``varcx bench`` fails unless each sink's output ends at its new
       level, and CLK to each output is measured with both stored values at tt. The whole-path
       check at every corner is not built yet.
   * - R7
     - CI characterised only BUFx4 and ICGx2 at tt, yet ran the path check at three corners.
     - high
     - The main job commits the full library, CI rebuilds a sample and ``[[rebuilt]]`` holds the
       committed tables to it.
     - Not built yet: the three-corner library. CI rebuilds BUFx4 and ICGx2 at tt today.
   * - R8
     - On M3 and M5 the minimum spacing is the first rule row, so spacing factors below 1 leave
       the table.
     - medium
     - The study is centred on the 1.5x nets, with a start-up check of the factor range.
     - Not built yet (sensitivity report).
   * - R9
     - Sink clock slews reach 1257 ps against a slew axis that ends at 320 ps; extrapolation
       adds 8.6% to a 549 ps path.
     - high
     - The sinks' CLK slew axis extends to 2560 ps.
     - Not built yet (the four sinks); sign-off's arcs check on the extended tables.
   * - R10
     - CI's ngspice sample was about ten times its budget.
     - high
     - Search on the reduced model, 5-point ngspice brackets, 4 x 4 constraint tables, a fixed
       CI sample.
     - CI prints the time of each stage; the characterisation prints its runs and core-hours
       per cell, and ``varcx bench`` its ngspice points, decks and core-minutes.
   * - R11
     - The full job was about 53,000 runs, and long nets outlast a 0.7 ns window.
     - medium
     - The default job is the validation set; stop times from the reduced model.
     - ``varcx bench`` sets each point's stop time from the reduced model. The main job runs
       the validation set at tt and ss and prints its decks and core-minutes per corner
       (``doc/results/accuracy.md``); ff is pending row ``brief:bench/ff`` (case H1).
   * - S1
     - For an RC sink with m0 = 1, m1 = -a, m2 = b, m3 = -c, the [1/2] denominator has
       a1 = (c - ab)/(b - a^2). Flipping m2 gives a1 = -(c + ab)/(b + a^2) < 0, so every fit is
       unstable, the Arnoldi fallback supplies the right delay and the delay check passes.
       The algebra was redone and holds.
     - high
     - Gate m2, as used by the fit, against an independent value at fixed sinks and aim the
       planted fault at it; fail when a sink listed as two-pole falls back.
     - ``fit_moments_match_path_tracing`` compares the moments as the fit used them with path
       tracing at every sink of three nets, and ``fits_of_r1_on_both_nets`` fails when a listed
       sink is found unstable. The second-moment [[fault]] patch flips m2 where the fit takes it
       and is caught by the first.
   * - S2
     - Last-crossing push-out jumps back to the first crossing where the dip stops reaching the
       threshold, so the worst skew sits at the jump and the two engines can land on opposite
       sides of it, tens of ps apart. Found by reading; not simulated, the part is not built.
     - high
     - Compare each engine's own maximum over skew, refined at the jump; keep same-skew
       comparisons on fixed unseen skews with corresponding crossings.
     - The push-out and pull-in gates compare each engine's own worst over skew, and both
       engines bisect a jump of the last crossing beside their best point (8 steps in the
       model, 4 runs in ngspice); same-skew delays are compared at three fixed skews a family,
       off the search's grid and more than 0.1 ps from every skew it evaluated, sink by sink
       where the crossing counts agree. ``the_line_search_bisects_a_jump_of_the_last_crossing_on_either_side``,
       ``jumps_are_found_beside_the_best_point_at_its_worst_place``, and the dip of every
       double-crossing worst point in ``doc/results/accuracy.md`` (``the_dip_past_the_threshold_against_a_hand_calculation``).
   * - S3
     - Nets at 20, 100 and 400 um are written to SPEF but compared only in the optional full
       sweep, so an unmeasured miss stays in the SPEF. Found by reading; the part is not built.
     - high
     - A net enters a corner's SPEF only after its comparisons at that corner have passed;
       every other net and corner is printed as missed or not checked.
     - Not built yet (SPEF writer); pending row ``brief:review2/3``.
   * - S4
     - A common skew only shifts the whole noise waveform of two unequal aggressors, so the
       one-dimensional search cannot align their peaks. Found by reading; not simulated, the part is
       not built.
     - high
     - Search the relative skew as well; for a quiet victim align the single-aggressor peaks
       from the reduced model, then refine in ngspice; test against a two-dimensional scan.
     - ``search_matches_a_two_dimensional_scan`` (push-out against a 17 x 17 scan of both
       skews, glitch against a scan of the relative skew, on M3_L50_S1p0_1p5_A2) and
       ``unequal_aggressors_in_both_orders``.
   * - B1
     - The plan read the OpenRCX rule's ground column as the ground of the whole wire with two
       neighbours (scale 0.76 on M5). OpenRCX adds it once per side: on three M5 wires at minimum
       spacing between M4 and M6 planes (OpenRCX test, run of 2026-12-19) it extracted 0.0721 fF/um
       of ground for the middle wire, twice the column, and the column plus the last row for the
       outer wires.
     - medium
     - Each side carries the column at its spacing, or the last row where it has no neighbour;
       the scale factors become 0.639, 0.653 and 0.552 on M3, M5 and M7 (layer table written by
       ``varcx tech``). The ground share of the
       M5 victim at minimum spacing rises from 16% to 27%, and its total stays at setRC's value.
     - The OpenRCX test (three wires on M5 at 1.0x and 1.5x and on M7 at 1.0x, 2% bound) and
       the hand calculation on M5_L200_S1p0_A2, both in CI.
   * - B2
     - OpenRCX looks its rule table up on a 4 nm grid that starts afresh at each row. M3 at 1.5x
       (0.027 um) lies off that grid, and OpenRCX takes the 0.026 um value: 4.0% more coupling
       than the straight line between rows that the nets carry.
     - medium
     - None to the nets: the straight line stays, because the grid is an artefact of the lookup.
       Since E1, OpenRCX's lookup is modelled, written in every net's header and held to
       extraction, and each net more than 2% from it is listed.
     - ``openrcx_lookup_matches_extraction_off_its_grid`` (M3 at 0.027 um); the eleven M3 nets at
       1.5x stand in ``signoff/pending`` as ``brief:netgen/openrcx/NET`` with 3.89% less
       coupling.
   * - B3
     - M6 and M7 rule rows start at 0.024 um, below the LEF minimum spacing of 0.032 um, so a
       net at 0.8x (0.0256 um) was accepted.
     - low
     - A spacing below the LEF minimum is refused.
     - The refusal test on M7 at 0.0256 um.
   * - C1
     - The Arnoldi order was raised until a figure moved less than its limit on one raise. On
       M5_L400_S1p0_A2 the near-end glitch moved 0.2 mV from order 5 to 6 while it was still
       1.8 mV off the linear ngspice run (run of 2026-12-19).
     - medium
     - A model has settled only when its figures move less than the limit on each of the last
       two raises, still at most order 10. M3_L400_S1p0_A2 does not settle by order 10 under
       this rule.
     - ``settling_needs_two_quiet_raises`` and the comparison over the default sweep; pending
       row ``brief:reduce/M3_L400_S1p0_A2``.
   * - D1
     - Setting every node of the five sequentials with ``.ic`` ran ngspice's operating point into
       a singular matrix and gmin stepping: 20.5 s of a 21.9 s run on M3_L50_S1p0_1p5_A2 at tt
       (scratch runs of 2026-12-19, not kept).
     - medium
     - Only the gate node of every transistor of the sequentials was set (135 nodes), which
       kept the states and took 4.5 s. Since P2 no node is set with ``.ic``: every named node
       of the ICG, the sinks and the aggressor buffers gets a ``.nodeset`` guess instead.
     - The state run checks every output's level, and every testbench point checks that each
       output ends where the clock edge leaves it.
   * - D2
     - The Thevenin driver (a ramp behind one resistance per layer, cell and edge) missed its own
       training runs by up to 12.6 ps (ICGx2 rising on M6), the quiet sink delays of the CI pair
       by about 11% and their slews by about 28%, the glitch peaks by 18% (206 mV against 175 mV
       at sink4 of M3_L50_S1p0_1p5_A2), and showed no push-out at ngspice's worst push-out skew
       (``doc/results/bench_tt.md`` and a probe on M6, runs of 2026-12-20).
     - high
     - Current-source models of the ICG's and the buffer's output stages (tables from DC
       sweeps, output and Miller capacitances from steps, the stage input recorded in the cell's
       own run, the sink pins on their nodes), integrated with the reduced net; the search runs
       on them, and the Thevenin model stays beside them as a baseline.
     - ``doc/results/accuracy.md`` (run of 2026-12-20): over the 25 nets of the validation set
       the current-source model's worst errors at tt are +1.3 ps on quiet delays, -1.2 ps on
       pull-ins, -13.9 ps (bound 18.3 ps) on the own worst push-outs and +5.8 mV on glitches
       (Thevenin: -15.1 ps, +22.5 ps, -33.5 ps and +38.9 mV), and every class passes at tt and
       ss but the quiet slews, which are fast by up to 2.78 ps at tt and 3.96 ps at ss and stand
       in ``signoff/pending`` as ``brief:gates/current-source/CORNER/NET/quiet-slew-EDGE`` on six
       and three nets. The solver is checked against its second simulation in ``table2d``
       (``varcx bench`` on every net, CI on the CI pair), which the ``miller-sign`` [[fault]]
       must fail. The gates fail CI on the CI pair at tt and ss.
   * - T1
     - M3, 1.0x, two aggressors rising against a victim held high at tt: the far end reaches
       1.023 V on a 400 um net, and a ``table2d`` driver tabled only from 0 to VDD freezes its
       current at the edge.
     - high
     - The output axis of the current table spans -0.5 VDD to 1.5 VDD (and the stage input -0.1
       VDD to 1.1 VDD, because the recorded gclkn leaves the rails by 30 mV); a point outside the
       table stops the solver by name, and the ``table2d`` run fails on its limit message.
     - ``axes_hold_their_ends_in_steps_of_a_fiftieth``, ``a_point_just_outside_is_refused``,
       ``a_point_outside_the_table_stops_the_run_with_cell_corner_and_time`` and
       ``only_the_listed_warnings_pass`` (the ``table2d`` message fails a run). In
       ``varcx drivers tests/cases/M3_L400_S1p0_A2.sp`` (run of 2026-12-20) both aggressors rising
       at zero skew against the held-high victim take the far end to 0.963 V and the ICG output,
       where the table is read, to 0.775 V, and the solver and ``table2d`` agree within 0.001 mV.
   * - T2
     - With m2 flipped, every [1/2] fit of an M3 ladder turns unstable, Arnoldi takes over and
       gates that judge the Arnoldi net stay green.
     - high
     - A published two-pole figure is judged with the two-pole model, and a pinned two-pole
       sink that falls back fails CI.
     - The second-moment [[fault]] entry (check of the fit's moments against path tracing);
       ``pinned_two_pole_sinks_of_the_ci_pair_stay_two_pole`` fails when any of the six sinks
       of the CI pair that publish the two-pole model falls back; ``varcx reduce --compare``
       judges each published two-pole figure with the two-pole model against linear ngspice, in
       CI on the CI pair. The bench's figures all come from the Arnoldi form, and its gates
       name it.
   * - T3
     - OpenRCX applies no setRC factor (0.943 to 0.617 on M2 to M7), so a scaled net is 6% to
       38% below its extraction at every spacing.
     - high
     - The comparison with OpenRCX is made before our scale, and the minimum-spacing total is
       held to setRC separately.
     - ``reading_matches_openrcx_on_its_grid_on_every_layer`` (M2 to M7, unscaled, 2%),
       ``the_setrc_total_holds_at_minimum_spacing_on_every_layer``, and ``varcx nets --check``
       in CI, which does both for every layer of the sweep.
   * - T4
     - M3, 20 um, tt: pin capacitances folded into the net with transistor sinks attached as
       well add 4.5 ps at the far sink against a 2 ps bound.
     - medium-high
     - Playback uses a reduction with a port at every sink and no folded pin; the current-source
       model uses the folded form; every figure records its form.
     - The playback gates of ``varcx bench`` (quiet delays and slews at every sink and every
       family at ngspice's worst point, CI pair at tt and ss in CI), and
       ``tests/playback.rs`` (the written subcircuit against the ladder in linear ngspice, a
       garbled one refused by name) with the read-back moments of the written form.
   * - T5
     - OpenRCX's 4 nm grid would turn the sensitivity study into steps; M5 at 1.5x computed as
       35.999 nm takes the 32 nm value (+12.3%).
     - medium
     - Our nets keep the straight line between rows, spacing is rounded to whole database units
       before any lookup, OpenRCX's value stands beside ours in each header, and every net more
       than 2% from it is listed.
     - ``a_spacing_just_under_a_grid_step_is_rounded_first`` and
       ``openrcx_lookup_on_and_off_its_grid`` (see E1).
   * - E1
     - ``varcx nets --layers M4 --lengths 50 --spacings 1.25 --aggressors 2`` (0.030 um) wrote a
       net with 5.1% less coupling and 2.7% more ground than OpenRCX extracts (it takes its
       0.028 um point), and nothing refused, warned or listed it.
     - medium
     - As T5. ``varcx nets`` prints every net beyond 2% with the pending row it needs, and
       ``varcx nets --check`` fails until every such net of the sweep has its row, and runs
       OpenRCX on every distinct layer and spacing of the sweep against our model of its lookup.
     - ``m4_at_1p25_is_found_and_listed``, ``pending_lists_every_committed_net_beyond_the_bound``,
       ``openrcx_lookup_matches_extraction_off_its_grid`` (0.027 to 0.044 um on M2 to M4, within
       0.01%), and ``varcx nets --check`` in CI.
   * - E2
     - ``varcx bench`` of an M4 net exited within a second with "case
       tests/cases/M4_L20_S1p0_A1.sp is missing" and benched none of the nets given, because the
       driver training nets existed only for M3, M5 and M7.
     - medium
     - The training nets are built from the platform files under ``build/training``; every net
       is read first and a bad one is named with its file; a failed net or layer fit leaves the
       others running.
     - ``a_layer_with_no_committed_nets_is_trained`` (M4), ``every_bad_net_is_named_before_anything_runs``
       and ``a_bad_net_among_good_ones_fails_alone``.
   * - E3
     - Sign-off plants each fault in a copy of the project, and the copy ran every deck again
       because the cache key held absolute paths: the three faults took 907 s of a 2006 s CI run,
       and 821 s of the test command here with an empty build folder on 8 cores (run of
       2026-12-20).
     - medium
     - The cache key writes the build folder and the project root as placeholders; every
       included file is hashed by its content.
     - ``a_copy_of_the_project_keeps_its_cache_and_a_changed_byte_misses``. In clean-clone CI
       runs of 2026-12-20 the faults' clean copies took all 27 decks of the bench from the cache,
       and the three faults took 348 s and 306 s on 8 cores (821 s before) and 454 s held to two cores
       (462 s in the previous landing). What remains on two cores is three builds of the patched
       crate (about 80 s each), the 16 decks that the polarity fault changes, and the bench's own
       model work.
   * - E4
     - ``varcx reduce`` of M5_L200_S1p0_A2 took 1.7 s on one core against about 0.45 s for the
       linear ngspice run of the same net; 90% of it went into sampling pole-residue responses at
       4000 points a figure.
     - medium
     - Crossings and extremes by certified root search on the closed form (exact crossing
       counts), one banded Cholesky factor and one Krylov basis a net, and an adaptive
       convolution check.
     - ``a_double_crossing_narrower_than_a_sample_counts_three`` and the benchmark page
       ``doc/results/reduction_speed.md``, which since K7 times both sides alike: the reduction
       alone a median 103 times ngspice's own analysis time over the sweep, the whole process
       24 times ngspice's (run of 2026-12-20); the goal of 100 times is row
       ``brief:reduce-speed``.
   * - E5
     - The comparison table printed an Elmore "error" that set the first moment against the 50%
       delay.
     - low
     - Elmore is given as its ratio to the ngspice 50% delay, apart from the errors.
     - ``doc/results/reduction.md``, written by the main job.
   * - F1
     - ``varcx bench --write PAGE`` on a set that holds a bad net wrote a page that said "0 nets"
       and left the failure out.
     - medium
     - The page counts the nets benched and failed, and lists every failed net with its error.
     - ``a_bad_net_among_good_ones_fails_alone``.
   * - F2
     - ``varcx bench`` read its nets only after the driver fits: a missing, empty or garbled net
       was reported 145 to 212 s after the start, after six netlists were written to build/.
     - medium
     - Every net is read first; a bad one is named with its file at once, and with no readable
       net the command fails before it prepares or runs anything.
     - ``every_bad_net_is_named_before_anything_runs`` and
       ``unreadable_nets_stop_the_bench_before_anything_is_prepared``.
   * - F3
     - The binary read its deck templates from the tree it was built in (seen with strace), so a
       copy with its own binary used the original's templates, and a moved tree broke it.
     - medium
     - The templates of ``decks/`` are built into the binary.
     - ``the_binary_opens_no_template_at_run_time`` (strace) and
       ``a_copy_with_a_changed_template_runs_its_own``.
   * - F4
     - SIGINT stopped varcx but left its ngspice runs going for about 10 s, with run folders
       holding only ``deck.sp``.
     - medium
     - An interrupt kills every ngspice and OpenROAD run that varcx started, removes their
       folders and exits with 130; runs are started under the lock that the interrupt takes.
     - ``an_interrupt_stops_the_runs_and_leaves_no_half_run``.
   * - F5
     - The cause of a net-file error went to stdout while stderr said only "0 of 1 nets reduced;
       1 failures"; a ladder cut by a resistor moved to a new node gave "node v5 hangs from no
       driver" and "reduced C has eigenvalue 0"; a Liberty file given as a net gave "line 1:
       element outside the subcircuit".
     - low
     - The command's error holds every cause; a cut ladder names the resistor and the ports cut
       off in reduce and bench alike; a node without capacitance is named with its resistors; a
       file without a subcircuit says so.
     - ``a_cut_ladder_names_its_resistor_in_reduce_and_bench`` and
       ``a_node_without_capacitance_and_a_liberty_file_are_named``.
   * - F6
     - ``--victim-ohm -5`` and ``--lengths -5`` were refused by the command-line parser as
       unexpected arguments before varcx saw them.
     - low
     - Numeric options take negative values, and varcx's own checks refuse them by name.
     - ``negative_driver_values_reach_varcx`` and ``command_line_refuses_what_it_cannot_build``.
   * - F7
     - Every testbench deck logged "voltage source vclk has non-increasing PWL time points" from
       placeholder parameters of zero, so a real warning would go unseen.
     - medium
     - The templates' placeholders give valid sources, and a run fails on any warning but the two
       listed in the README.
     - ``only_the_listed_warnings_pass``, and every ngspice run of CI.
   * - F8
     - The README did not say how long the main job takes, that it rewrites committed result
       pages, or how to hold it to fewer cores, and ``varcx charlib`` printed nothing for minutes.
     - low
     - The README says so; ``JOBS`` sets the main job's ngspice runs at once; every deck pool
       prints a progress line.
     - The README; CI's log shows the progress lines of charlib.
   * - G1
     - A clean-clone CI run held to two cores failed the interrupt test: a killed ngspice still
       showed state R when varcx had exited (run of 2026-12-20).
     - low
     - After the kill the interrupt handler polls each run, at most 500 times 10 ms apart, until
       it is gone or a zombie, and names any that still runs.
     - ``an_interrupt_stops_the_runs_and_leaves_no_half_run``, three times in a row held to two
       cores, and the clean-clone CI run held to two cores.
   * - H1
     - The testbench's operating point took 20 s of a 21 s point on M5_L50_S1p0_A1 at tt: Newton
       ran its 500 iterations without converging, then gmin stepping. At ff Newton and source
       stepping both fail at the ICG's latch (``xicg.n_m0_d``), and the CI pair at three corners
       would have taken about 150 core-minutes (scratch runs and a probe of the CI pair, run of
       2026-12-20).
     - medium
     - The decks go straight to source stepping at tt and ss (3.6 s for the same point, every
       figure the same to ngspice's printed digits) and straight to gmin stepping at ff (about
       40 s a point). At ff even that fails on a playback deck of M5_L50_S1p0_A1 (two runs),
       so the ff corner stayed out of CI and the main job until P2. The main job now benches
       ff, and CI does not, for its time on two cores.
     - Every testbench run in CI and the main job at tt and ss; ``doc/results/accuracy.md``
       gives the decks and core-minutes of each corner. The ff corner is pending row
       ``brief:bench/ff``.
   * - P1
     - A DFFHQNx2 clock pin at tt behind a ramp, 6 kohm and 1.9 fF: the transistor pin gives a
       38.01 ps slew, one capacitance 35.62 ps and a slow-sweep q(v) 35.70 ps, because the
       pin's extra charge is Miller charge that follows the lagging internal node. The
       current-source model's quiet slews were 2 to 4 ps fast on 50 um nets.
     - high
     - Each sink's clock pin is its input stage: the inverter's DC table into the internal
       clock node, bias tables of the pin's and the internal node's charge, and the internal
       node's slow load, solved with the net in port form. A stage that misses the fixture by
       more than 0.5 ps gets the two-inverter form, with the inverter behind the internal node
       as a node of its own: SDFHx1 and DFFHQNx2 at ss. A sink that misses in both forms, or
       whose capacitance runs fail, is named with its error and its pin is one capacitance at
       that corner. At ff the capacitance decks run without the node shunt, with which SDFHx1's
       and DFFHQNx2's fail, and every stage passes.
     - ``a_linear_pin_gives_the_analytic_rc_edge_within_one_percent``,
       ``miller_charge_that_lags_slows_the_pin``,
       ``a_zero_second_stage_gives_the_stage_of_one_inverter``,
       ``the_two_inverter_stages_match_their_transistor_pins_on_the_fixture_at_ss``, the fixture
       table that ``varcx drivers`` and ``varcx bench`` print (``doc/drivers.md``), and the
       gates of the CI pair.
   * - P2
     - ``tran ... uic`` from a saved operating point starts every run with a false glitch of up
       to 80 mV, because BSIM-CMG's internal nodes cannot be named; at ff Newton failed at the
       ICG's latch from no guess.
     - high
     - Every testbench deck gives Newton the state run's voltages on every named node of the ICG
       and the sinks as ``.nodeset``, and guesses for the wire ends and the aggressor buffers
       (a BUFx4 joined the state run), without ``uic``, with 300 Newton iterations; every point
       checks the sink outputs at t = 0. At ff an operating point took 38 Newton iterations and
       1.17 s against 1495 and 32.4 s before, and the CI pair ran every deck at ff. The sink
       fixtures and stage capacitance runs start from the state run too (by the internal node's
       level, with a 1 Tohm shunt), and the fixture allows 300 iterations.
     - ``state_guesses_and_logic_levels_give_the_same_point`` at tt and ff (the reference gives
       only the logic levels, because a deck with no guess starts DHLx1 in the wrong state), and
       the table in ``doc/bench.md`` (runs of 2026-12-20).
   * - H2
     - M7_L50_S1p0_A2 at tt with both aggressors against the held victim: the current-source
       model's glitch was 13.33 mV too large at the ICG output. In scratch runs with transistor
       BUFx4 cells in place of their tables, 9.6 mV of it went, because the aggressors' recorded
       stage input, taken into the 100 um training net, rose from 20% to 80% in 20.5 ps where
       the 50 um net's own took 25.1 ps. The first review had checked only the stage input's
       50% point, which moves by 0.14 ps over the loads; its slope moves by a third, because the
       output stage's Miller charge slows its own input the more the lighter the load
       (scratch runs of 2026-12-21, ``doc/drivers.md``).
     - high
     - Each driven wire's stage input mixes the recordings of the two training loads around its
       own capacitance (the victim's with the sinks' pins), and a wire outside the training
       loads stops the model by name.
     - ``a_load_between_two_training_loads_mixes_their_stage_inputs_in_capacitance``,
       ``a_load_outside_the_training_loads_or_unordered_loads_fail_by_name``, the drivers
       page's transition times by load, and the gates of the validation set
       (``doc/results/accuracy.md``).
   * - K1
     - Pending rows without errors excused 24 gate misses in a probe.
     - high
     - A row excuses a miss only where it records that miss, with the run's error at the row's
       precision; a stale row fails the run by name.
     - ``a_row_excuses_the_miss_that_it_records``, ``a_row_with_another_error_is_stale``,
       ``a_row_without_an_error_is_stale`` and ``rows_as_the_pending_list_had_them``.
   * - K2
     - A playback with no families gave 16 comparisons and no error.
     - high
     - Every family that the search covers must give its comparisons in both engines, or the
       run fails naming the net, class and corner.
     - ``a_family_without_its_figures_fails``.
   * - K3
     - The gate's tests did not sit just outside the 5% bound where the percentage governs, nor
       at the push-out bound, and no run of ``--gate`` had to fail.
     - medium
     - Tests at 2.99 and 3.01 ps on a 60 ps delay and at the push-out bound at ngspice's worst
       point, and the planted fault ``gate-quiet-delay``.
     - ``percentage_just_past_each_side``, ``push_out_bound_at_ngspice_worst_point`` and the
       ``[[fault]]`` entry, which ``bench --gate`` on the CI pair must fail.
   * - K4
     - A bad output path was found after the work (7.2 core-minutes for one net, the whole main
       job for the accuracy page).
     - medium
     - Every page path is checked for writing before the first run, and the error names it.
     - ``tests/cli.rs``.
   * - K5
     - ``drivers --layers M9`` exited 0 after a failed stage; ``--jobs 0`` was taken; a net that
       could not be timed left the benchmark at exit 0; ``sense`` ran another net than the case;
       an interrupt reported "no model figures to judge"; options lacked help; ``bench --help``
       named ff.
     - medium
     - Each refused or failed at once and by name; an interrupt waits for its own report.
     - ``tests/cli.rs`` and ``tests/runner.rs``.
   * - K6
     - The README gave no cost of the main job or the tests on two cores, and did not say which
       tools come with the machine.
     - low
     - The README gives them from named runs.
     - The README.
   * - K7
     - The speed page timed the reduction inside the process against ngspice as a whole
       process: 142 to 164 times on the page against about 30 times measured alike.
     - medium
     - Two ratios per net, each timed alike: the reduction against ngspice's own analysis time,
       and the process against the process; the Liberty header is read only to its first cell.
     - ``doc/results/reduction_speed.md`` and its tests in ``tests/reduce.rs``.
   * - K8
     - ``src/driver`` imported ``src/bench`` and the reverse, and ``main`` was 399 lines.
     - low
     - What both use moved into ``src/circuit``; each command's body lives beside its module.
     - A unit test that fails if ``src/driver`` names the testbench.
   * - K9
     - A comment in tests/playback.rs said that the Krylov space fills the net.
     - low
     - It now gives the 28 of 42 states.
     - tests/playback.rs.
