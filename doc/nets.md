# Nets

A net is one victim wire with one or two aggressor wires running beside it on the same layer for its whole length. The victim is driven at x = 0 and tapped by the four sinks at one quarter, one half, three quarters and the full length. Each aggressor is driven at x = 0 and left open at its far end. `varcx nets` writes every net of the sweep as a SPICE subcircuit in `tests/cases/`, and ngspice, the reduction engine and the SPEF writer all read that same file.

## Values per unit length

Every value comes from three platform files under `$FLOW_HOME/platforms/asap7`, and nothing is typed in. "Platform RC data" describes the files themselves.

- Resistance per um is the layer's `set_layer_rc -resistance` in setRC.tcl, the same on every wire of the net.
- The total capacitance per um of a wire at minimum spacing with a neighbour on both sides is the layer's `-capacitance` in setRC.tcl.
- How that total splits into ground and coupling, and how both change with spacing, follows the OpenRCX rule table "Metal k OVER k-1 UNDER k+1" at the layer's width.

A rule row gives, at one spacing, the coupling to one neighbour (cc) and the ground capacitance of one side of the wire (fr). We add them side by side as OpenRCX does. A wire with neighbours at s1 and s2 has ground fr(s1) + fr(s2) and couplings cc(s1) and cc(s2). A side with no neighbour takes fr from the table's last row, which has no coupling. All rule values of a layer are then multiplied by one scale factor, chosen so that 2 (fr + cc) at the LEF minimum spacing equals setRC's capacitance.

For a two-aggressor net the per-um capacitance matrix is then, with the victim in the middle row,

```
        [ cg_a1 + cc_1        -cc_1              0          ]
    C = [ -cc_1          cg_v + cc_1 + cc_2    -cc_2        ]
        [ 0                   -cc_2          cg_a2 + cc_2   ]
```

where cg_v = k (fr(s1) + fr(s2)), cg_ai = k (fr(si) + fr_last) and cc_i = k cc(si). On M5 at minimum spacing (0.024 um) the row gives cc = 0.0953 fF/um and fr = 0.0360 fF/um, setRC gives 0.1716 fF/um, so k = 0.1716 / (2 x 0.1313) = 0.653. The victim then has cg_v = 0.0471 fF/um and cc = 0.0623 fF/um to each aggressor. These figures, and the others of this section that are not OpenRCX's, come from the layer table that `varcx tech` writes from the platform files.

A spacing is first rounded to whole database units of the tech LEF (1000 per um), as any drawn wire has it, and then interpolated linearly between rows. The usable range of a layer runs from its first row to its last row with nonzero coupling, and any spacing outside it is refused with an error that names the layer, the spacing and the rows. A spacing below the LEF minimum is refused too. That matters on M6 and M7, whose rows start at 0.024 um while the LEF minimum spacing is 0.032 um, so that the minimum spacing itself lies between the rows at 0.024 and 0.048 um. M1 is refused because its setRC capacitance is a placeholder (1e-10), and M8, M9 and Pad because setRC.tcl does not cover them.

OpenRCX itself does not interpolate exactly. It fills its table on a 4 nm grid from each row up to the next (a later stretch overwrites a grid index that the one before it filled) and takes the grid point below the spacing ("Platform RC data" gives the source). That is the straight line on the grid points and a step between them. M4 at 1.25x (0.030 um) takes the 0.028 um point, where our straight line has 5.1% less coupling and 2.7% more victim ground, and M3 at 1.5x (0.027 um) takes the 0.026 um point, 3.9% more coupling than ours. We keep the straight line, because the step is an artefact of the lookup and would turn the sensitivity study into steps, and we say where it matters. Every net's header gives OpenRCX's lookup beside ours, as rule values before the scale below, for the victim's ground and couplings and each aggressor's ground:

```
* OpenRCX looks up 0.03 um at its grid point 0.028 um; ours against OpenRCX's, rule values before the scale:
*   victim Cg 0.083378 against 0.081197 fF/um (+2.69%)
*   victim Cc to aggressor 1 0.080049 against 0.084345 fF/um (-5.09%)
```

A net with any of these more than 2% apart is printed by `varcx nets` with the pending row that it needs, and `varcx nets --check` fails until every such net of the sweep has its row `brief:netgen/openrcx/NET` in `signoff/pending` and no row is left for a net within 2%. In the default sweep these are the eleven M3 nets at 1.5x, with 3.89% less coupling on each 1.5x side (`varcx nets --check`, run of 2026-12-20), and the M4 figures above come from `varcx nets --layers M4 --lengths 50 --spacings 1.25 --aggressors 2` of the same day.

The scale factor is one number per layer, so every wire keeps OpenRCX's ratio of coupling to total capacitance, and the wire with two neighbours at minimum spacing has setRC's total. Any other wire has less than setRC's value. A victim with one aggressor at minimum spacing has 0.78 to 0.79 of it on M3, M5 and M7 (0.1355 fF/um against 0.1716 on M5, from the layer table that `varcx tech` writes). setRC.tcl is itself a fit to OpenRCX totals over whole designs, so every net carries the scale factor times what OpenRCX would extract for the same geometry (0.64, 0.65 and 0.55 on M3, M5 and M7).

The values of every layer at 1.0x and 1.5x spacing are in the "Wire R and C per layer" table of the results, which `varcx tech` writes.

## The ladder

Each wire is a ladder of N equal segments, each a series resistor with half of the segment's capacitance at each end node. N is one segment per 5 um and at least 20, rounded up to a multiple of 4 so that every sink falls on a node. For the lengths of the sweep that gives 20 segments up to 100 um, 40 at 200 um and 80 at 400 um. Ground capacitors sit at every node, and the coupling capacitors join the victim node and the aggressor node at the same position. They are never lumped to ground.

| element | nodes | value |
|---|---|---|
| `Rv<i>` | `v<i-1>` to `v<i>` | R per um times the segment length |
| `Cv<i>` | `v<i>` to ground | cg_v times the segment length, half at both ends |
| `Ra<k>_<i>`, `Ca<k>_<i>` | the same on aggressor k (`a<k>_<i>`) | with cg_ak |
| `Cc<k>_<i>` | `v<i>` to `a<k>_<i>` | cc_k times the segment length, half at both ends |

Values are written in SI units with as many digits as reading them back needs, so that the file reads back to exactly the same network.

## Ports

The subcircuit's ports come in a fixed order, and the reader takes the aggressor count from their number (7 or 9).

| position | port | node |
|---|---|---|
| 1 | victim_driver | `v0` |
| 2 to 5 | sink1 to sink4 | `v<N/4>`, `v<N/2>`, `v<3N/4>`, `v<N>` |
| 6, 7 | aggressor1_driver, aggressor1_far | `a1_0`, `a1_<N>` |
| 8, 9 | aggressor2_driver, aggressor2_far | `a2_0`, `a2_<N>` |

The sinks are, in this order, DFFASRHQNx1_ASAP7_75t_L, DHLx1_ASAP7_75t_SL, SDFHx1_ASAP7_75t_R and DFFHQNx2_ASAP7_75t_R. The testbench connects them by port name.

## Files

A net is named after its layer, length, spacing and aggressor count, for example `M5_L200_S1p0_A2` (M5, 200 um, both aggressors at 1.0x the minimum spacing). A net whose two sides differ lists both, victim to aggressor 1 first (`M3_L50_S1p0_1p5_A2`). Comment lines at the top of each file give the command that wrote it, the layer, length and segment count, the spacing to each aggressor, R, Cg and Cc per um of each wire, the scale factor, and each platform file with its SHA-256. The tt Liberty header is listed as well, because setRC.tcl is in the Liberty's units (kohm/um and fF/um).

The files are generated. Regenerate them rather than editing them:

    cargo run --release -- nets

The default sweep is layers M3, M5 and M7, lengths 20, 50, 100, 200 and 400 um, spacings 1.0x and 1.5x, and one and two aggressors, which is 60 nets. It also holds the CI pair:

| net | why |
|---|---|
| M3_L50_S1p0_1p5_A2 | two aggressors at unequal spacings, for the worst-pattern finder in both orders |
| M5_L50_S1p0_A1 | one aggressor |

Both are 50 um long, a length that the driver fits never see (they train on 20, 100 and 400 um).

Other sweeps take `--layers`, `--lengths`, `--spacings` and `--aggressors`, with the defaults above for any axis left out. `--net M3:50:1.0:1.5` adds one net. `--out` picks the folder.

## Checks

`varcx nets --check` rebuilds the sweep in memory and compares every file with the committed one. It fails on a file that differs, one that is missing, and, for the default sweep, a generated file that the sweep no longer writes. It then checks the pending rows of the nets beyond 2% of OpenRCX's lookup, holds the scaled total of every layer of the sweep at minimum spacing to setRC's value to 1e-9, and runs OpenRCX on three parallel wires at every distinct layer and spacing of the sweep, where the extraction must agree with our model of OpenRCX's lookup within 2%. It prints every value with the straight line's difference beside it. `varcx tech --check doc/results/layer_rc.md` does the same for the layer table. CI runs both.

| check | what it compares |
|---|---|
| hand calculation | M5_L200_S1p0_A2: victim R, Cg and both Cc totals from the file against setRC's numbers and the rule row, typed into the test, to 1e-9. The victim's total per um equals setRC's. |
| OpenRCX on its grid | `extract_parasitics` with rcx_patterns.rules on three parallel 50 um wires between planes on the layers below and above, on every layer from M2 to M7 at its minimum spacing and at a second spacing on OpenRCX's grid (0.036 um on M2 to M5, 0.048 um on M6 and M7). The middle wire's coupling to each neighbour and its ground, and the outer wires' ground, must agree with our unscaled straight line within 2%. OpenRCX applies no setRC factor, so the comparison is made before our scale. |
| OpenRCX off its grid | the same wires at 0.027 um on M3, 0.028, 0.029 and 0.030 um on M4, 0.023 um on M2 and 0.044 um on M3 (where a later stretch overwrites the grid index), against our model of OpenRCX's lookup within 2%; the straight line must miss at 0.027, 0.029 and 0.030 um and agree at 0.028 um |
| OpenRCX's lookup | by hand on the M4 rows at 28 to 32 nm, the overwriting row at 44 nm on M3, and M5 at 1.5x computed a few ulps under 36 nm, which must round to the 36 nm point and not take 32 nm |
| listing | M4_L50_S1p25_A2 must be found with its row, a missing row and a stale row must fail, and the committed sweep must have exactly its eleven rows |
| interpolation | M6 and M7 at their minimum spacing, an off-row spacing in the first interval and one in the last interval with coupling, against a linear interpolation done by hand on rows whose values all differ. The rule table has one axis (spacing), because the file has one width per layer. |
| refusals | M1, M8, an unknown layer, a spacing 1 nm below the first row and 1 nm above the last row with coupling, a spacing below the LEF minimum on M7, a garbled setRC.tcl line and rule row, and a missing rules file, each failing with a named error |
| reader | a file reads back to the same network, and a garbled element line fails with its line number |

In the OpenRCX tests of 2026-12-20 (`cargo test --release --test openrcx`) every value on the grid matched our straight line within 0.01%, and every value off the grid matched our model of OpenRCX's lookup within 0.01%, including M3 at 0.044 um.

## Change from the plan

The plan read the rule's ground column as the ground of the whole wire with two neighbours, which gave scale factors of 0.76, 0.76 and 0.62 on M3, M5 and M7. OpenRCX adds the column once per side. With the OpenRCX reading the factors are 0.639, 0.653 and 0.552 (layer table written by `varcx tech`), and at minimum spacing the ground share of the victim's total rises from 16% to 27% on M5 while the total stays at setRC's value. The design review table keeps this as case B1.
