# Platform RC data

Three files of the ASAP7 platform in `$FLOW_HOME/platforms/asap7` describe the wires. `setRC.tcl` gives one resistance and one capacitance per unit length for each routing layer, which OpenROAD uses to estimate parasitics before routing. `rcx_patterns.rules` is the OpenRCX extraction rule file, with tables of coupling and ground capacitance against spacing for every layer and every vertical context. The tech LEF `lef/asap7_tech_1x_201209.lef` gives the drawn geometry and no RC values. How varcx combines the rule tables with setRC is described in "Nets".

What follows about OpenRCX was read in the OpenROAD source. The cases under "Checks with OpenROAD" were also run with the installed OpenROAD (26Q2) on small DEFs.

## setRC.tcl

Each line is a `set_layer_rc` command. Its values are per unit length in the units of the first Liberty file read ("Set Layer RC" in the OpenROAD parasitics estimation documentation, which refers to the `set_wire_rc` convention, and "setRC Configuration" in the OpenROAD-flow-scripts platform bring-up guide). The ASAP7 Liberty files use kohm, fF and um, so the values are in kohm/um and fF/um, which is also how `report_layer_rc` prints them.

| layer | resistance (kohm/um) | capacitance (fF/um) |
|---|---|---|
| M1 | 0.0704175 | 1e-10 |
| M2 | 0.0462311 | 0.184542 |
| M3 | 0.0363251 | 0.153955 |
| M4 | 0.0203083 | 0.189434 |
| M5 | 0.0193005 | 0.171593 |
| M6 | 0.0118619 | 0.176146 |
| M7 | 0.0125311 | 0.147030 |

Via resistances are per cut in kohm (V1 to V3 0.0172, V4 and V5 0.0118, V6 and V7 0.0082, V8 0.0063). The file also sets `set_wire_rc` for signal and clock nets. M1 capacitance is a placeholder, because the fit gave a negative value (the file's own comment).

The header calls the values a "correlation result (aes, cva6, ibex, riscv32i)". The flow's `correlateRC.py` fits them by linear regression without intercept of each net's OpenRCX wire capacitance and resistance against its routed length per layer. The flow's net RC script reads the final SPEF without `-keep_capacitive_coupling` and takes each net's `wire_capacitance`, so coupling is counted there as ground at its full value. A setRC value is therefore an average total over those designs, coupling included, with whatever neighbour density they had, and not the capacitance of any one geometry.

## Extraction rule file

### Blocks

The header has `DIAGMODEL ON`, `LayerCount 10` (M1 to M9 and Pad) and one process corner (`DensityRate 1 0`, then `DensityModel 0` up to `END DensityModel 0`). For each metal layer m the blocks follow in a fixed order, and each block begins with a `WIDTH Table` line and holds one `DIST` table per context layer.

| block | table header | context of the wire on layer m |
|---|---|---|
| RESOVER | `Metal m RESOVER k` | resistance, only k = 0 has rows |
| OVER | `Metal m OVER k`, k = 0 to m-1 | nearest metal below is k (0 is the substrate) and no metal above within the context depth |
| UNDER | `Metal m UNDER k`, k = m+1 to 10 | nearest metal above is k and no metal below within the context depth |
| DIAGUNDER | `Metal m DIAGUNDER k` | coupling to a wire on layer k above that runs beside the wire, not over it |
| OVERUNDER | `Metal m OVER j UNDER k` | nearest metal below is j and nearest above is k |

A table with `DIST count 0` is empty (for example `Metal 5 UNDER 10`). `WIDTH Table 1 entries: 0.024` lists the wire widths characterised for the block, and `DIST count 12 width 0.024` says that the table holds 12 rows measured on a wire of drawn width 0.024 um. This file has exactly one width per layer, the LEF minimum width.

### Columns

In OVER, UNDER and OVERUNDER tables a row such as `0.024 9.53253e-05 3.6033e-05 0.0094967` reads as follows.

| column | meaning | unit |
|---|---|---|
| 1 | edge-to-edge spacing to the neighbour on one side | um |
| 2 | coupling capacitance to that one neighbour per unit length | pF/um (the same number as fF/nm) |
| 3 | ground capacitance of one side of the wire per unit length | pF/um |
| 4 | half the wire resistance per unit length | ohm/nm (the same number as kohm/um) |

The rule generator (OpenRCX `extMain::GenExtRules`) measures the middle wire of a pattern that has neighbours at the same spacing on both sides. It divides the wire's total coupling, total ground capacitance and total resistance by the wire length in nm and then by 2. Coupling to the pattern's context wires on the layers above and below is moved into ground first. So column 2 is per neighbour and column 3 is per side, and a wire with two neighbours at spacing s has ground capacitance 2 × column 3 and two coupling capacitors of column 2 each. The reader (`extDistRC::readRC`) converts column 1 to database units and divides the other columns by `dbFactor`, which `extMain::setCorners` sets to 1 for 1000 database units per um. Lengths in nm thus multiply the values directly. Written SPEF uses `*C_UNIT 1 PF` and `*R_UNIT 1 OHM`.

RESOVER rows are read differently (`extDistRC::readRC_res2`). Columns 1 and 2 are the spacings to the two neighbours, column 3 is 0 and column 4 is the full wire resistance in ohm/nm, because the generator doubles it again for this table. Every row of a layer has the same resistance here (M5 0.0189934 ohm/nm, that is 18.99 ohm/um against 19.3 ohm/um in setRC), so resistance does not depend on spacing. Extraction takes resistance from this table (`extMeasure::calcRes`).

DIAGUNDER rows have the lateral distance to the upper wire in column 1, 0 in column 2 and the diagonal coupling per unit length in column 3, where the generator stores it.

### Spacing rows

| layers | rule width (um) | spacing rows (um) |
|---|---|---|
| M1 to M3 | 0.018 | 0.018, 0.036, 0.045, 0.054, 0.063, 0.072, 0.081, 0.09, 0.108, 0.144, 0.18, 0.216 |
| M4 to M7 | 0.024 (M4, M5), 0.032 (M6, M7) | 0.024, 0.048, 0.06, 0.072, 0.084, 0.096, 0.108, 0.12, 0.144, 0.192, 0.24, 0.288 |
| M8, M9 | 0.04 | 0.04 to 0.48 in the same ratios |

The rows are 1, 2, 2.5, 3, 3.5, 4, 4.5, 5, 6, 8, 10 and 12 times the first spacing. On M6 and M7 the first row is 0.024 um although the LEF minimum spacing there is 0.032 um.

## How OpenRCX uses a table

OpenRCX measures one side of a wire at a time (`extMeasure::measureRC`, `extMeasure::computeAndStoreRC`). For each pair of facing wires at spacing s it adds one coupling capacitor of column 2 × length and adds column 3 × length to the ground of both wires. A wire with neighbours at s1 and s2 therefore gets ground fr(s1) + fr(s2) and couplings cc(s1) and cc(s2).

A side with no neighbour (none within `-cc_model` tracks, 10 by default) takes its ground from the last row of the table. The lookup for this case (`extDistWidthRCTable::getFringeRC` with its default index -1) returns `getLastRC`, not the first row, and the tables have no row at spacing 0.

Spacings between rows are not interpolated exactly. `extDistRCTable::interpolate` fills a table on a 4 nm grid with `lineSegment` between neighbouring rows, starting the grid afresh at each row, and a spacing is looked up at the grid point below it. `extDistRCTable::getComputeRC` returns the first row at or below the first spacing and the last row from 4 nm below the last spacing upwards. A neighbour beyond the last row is therefore treated like no neighbour. On M4 to M7 every row is a multiple of 4 nm, so a spacing on the 4 nm grid (0.032, 0.036 or 0.048 um) gets the straight-line value between its rows. On M1 to M3 the rows at 18, 45, 63 and 81 nm are not, and M3 at 27 nm gets the 26 nm value: the OpenRCX test measures 4.0% more coupling there than a straight line between the 0.018 and 0.036 um rows. Where two stretches reach the same grid index, the later one wins: on M3 at 44 nm the stretch from the 45 nm row writes index 11 after the stretch from 36 nm wrote its 44 nm value there, and the extraction gives the 45 nm row (OpenRCX test, run of 2026-12-20). varcx models this lookup (`Layer::openrcx_rule`) and holds it to extraction at every layer and spacing of the sweep.

Many tables end with rows whose coupling is 0 while column 3 jumps up by about the coupling that disappeared (M5 OVER 4 UNDER 6 goes from 1.88e-5 and 6.16e-5 at 0.084 um to 0 and 7.85e-5 at 0.096 um). At those spacings the generator found no separate coupling capacitor, and the neighbour's share sits in the ground column. Between the last row with coupling and the first without, interpolation makes the coupling fade linearly to zero.

Independently of the tables, a coupling capacitor below `-coupling_threshold` (0.1 fF by default) is grounded when it is stored (`extMeasure::makeCcap`).

Width is looked up with `extDistWidthRCTable::getWidthIndex`, which uses the last table for every width at or above the last entry. With one width per layer, a wide wire gets the minimum-width values per unit length, and neither its capacitance nor its resistance is scaled with width.

### Choice of the context table

For every stretch of a wire's length, `extMeasure::measureDiagFullOU` looks upward from layer m+1 for the nearest layer whose shapes overlap the wire, up to the context depth (`-context_depth`, 5 by default), and within that stretch downward from m-1 for the nearest layer below. A stretch with both uses `OVER j UNDER k`, one with only a layer above uses `UNDER k`, and one with only a layer below uses `OVER j`. A stretch with nothing uses `OVER 0`, the wire over substrate. Each stretch multiplies its own table's values by its own length, so one segment can mix tables. Because the nearest layer wins, an M5 stretch between M4 and M6 shapes uses `OVER 4 UNDER 6`, and `OVER 1 UNDER 6` applies only where M2, M3 and M4 are all absent below it. Power and ground shapes count as context.

Stretches with no overlapping layer above also get diagonal coupling to wires on nearby tracks of the layer above (`extMeasure::computeDiagOU`, `extMeasure::calcDiagRC`), which uses the DIAGUNDER tables.

### Power nets

Supply nets get no RC segments (`extMain::makeBlockRCsegs` skips them). A coupling to a supply shape therefore has no second segment, and `extMain::updateCoupCap` adds it to the signal wire's ground capacitance. The SPEF shows no coupling capacitor for it.

### Running the extraction

OpenRCX needs the tech LEF and cell LEFs, the routed design (DEF or ODB), `define_process_corner -ext_model_index 0 X`, `extract_parasitics -ext_model_file rcx_patterns.rules` and `write_spef`, which is what the flow's final report step runs. The file has no `OVER0`, `OVER1` or `VIARES` sections, so OpenRCX reads it with its first-version reader (`extRCModel::readRules_v1`).

## Worked example on M5

At the LEF minimum spacing 0.024 um with M4 below and M6 above, one side has cc = 9.53253e-5 pF/um and fr = 3.6033e-5 pF/um.

| case | ground (fF/um) | coupling (fF/um) | total (fF/um) |
|---|---|---|---|
| neighbours at 0.024 um on both sides, OVER 4 UNDER 6 | 0.0721 | 2 × 0.0953 | 0.2627 |
| no neighbours, OVER 4 UNDER 6 | 0.1520 | 0 | 0.1520 |
| no neighbours, OVER 0 | 0.0668 | 0 | 0.0668 |

The setRC value 0.1716 fF/um is 0.653 of the first row. Reading column 3 as the ground of the whole wire would give 2 × cc + fr = 0.2267 fF/um, which undercounts, because column 3 belongs to one side.

## Checks with OpenROAD

All wires were 100 um long on M5 with pins at both ends, extracted with the rule file and the commands above. These runs were made by hand on 2026-12-19, and their scripts are not kept. The first two rows are repeated on 50 um wires by the OpenRCX test, which runs in CI.

| layout | extracted (fF) | from the tables (fF) |
|---|---|---|
| three wires at spacing 0.024 um, VSS planes on M4 and M6, middle wire | ground 7.2066, two couplings of 9.5325 | 2 × 3.6033, 9.53253 |
| same, outer wire | ground 11.2057 | 3.6033 + 7.60243 (last row) |
| two wires at 0.036 um, no context | coupling 9.0148, ground 4.5300 each | interpolated 9.0148, 1.19223 + 3.33776 |
| two wires at 0.216 um | coupling 1.3161, ground 5.9134 each | interpolated 1.31606, 2.57561 + 3.33776 |
| two wires at 0.4 um | coupling 0, ground 6.6755 each | 2 × 3.33776 (last row) |
| wire of width 0.072 um, alone | ground 6.6755 | same as a 0.024 um wire |
| wire with a VDD stripe at 0.024 um on one side | ground 15.8145, no coupling | 11.3306 + 1.14609 + 3.33776 |

Every wire had 1899.34 ohm, which is the RESOVER value 0.0189934 ohm/nm times 100000 nm.

## LEF geometry

`UNITS DATABASE MICRONS 1000`. SPACING is edge to edge and PITCH is centre to centre. The routing layers carry no RESISTANCE or CAPACITANCE, so `-lef_res` and `set_wire_rc -layer` find nothing to use.

| layer | direction | width (um) | spacing (um) | pitch (um) |
|---|---|---|---|---|
| M1 | vertical | 0.018 | 0.018 | 0.036 |
| M2 | horizontal | 0.018 | 0.018 | 0.036 (0.045 first and last) |
| M3 | vertical | 0.018 | 0.018 | 0.036 |
| M4 | horizontal | 0.024 | 0.024 | 0.048 |
| M5 | vertical | 0.024 | 0.024 | 0.048 |
| M6 | horizontal | 0.032 | 0.032 | 0.064 |
| M7 | vertical | 0.032 | 0.032 | 0.064 |
| M8 | horizontal | 0.040 | 0.040 | 0.080 |
| M9 | vertical | 0.040 | 0.040 | 0.080 |

`LEF58_WIDTHTABLE` lists the legal wide widths (M5 0.024, 0.12, 0.216 and so on). The `SPACINGTABLE` raises the spacing to 0.072 um for M4 and M5 wires wider than 0.024 um and for M6 and M7 wires wider than 0.032 um.

## What we could not establish

- Why the M6 and M7 tables start at 0.024 um, below the LEF minimum spacing of 0.032 um. At 0.032 um OpenRCX interpolates between the 0.024 and 0.048 rows.
- Which reference extractor and process stack produced the values, and by what rule small couplings became ground. The reading of the zero-coupling rows comes from the generator code and the jump in column 3, not from any record of the run.
- DIAGUNDER use was read in the code and not checked by experiment.
- The second extraction flow (`extract_parasitics -version`, `extMeasureRC`) was not studied. The flow scripts use the default.

## Sources

- OpenROAD source, OpenRCX rule reader and tables: `extDistRC::readRC`, `extDistRC::readRC_res2`, `extDistRCTable::interpolate`, `extDistRCTable::getComputeRC`, `extDistWidthRCTable::getWidthIndex`, `extDistWidthRCTable::getFringeRC`, `extRCModel::readRules_v1` (The-OpenROAD-Project/OpenROAD, `src/rcx/src/extRCmodel.cpp`, `src/rcx/include/rcx/extRCap.h`).
- OpenROAD source, OpenRCX rule generator: `extMain::GenExtRules` (`src/rcx/src/extBenchDB.cpp`), `extMain::GetDBcoords2`.
- OpenROAD source, OpenRCX measurement: `extMeasure::measureRC`, `extMeasure::computeAndStoreRC`, `extMeasure::measureDiagFullOU`, `extMeasure::makeCcap`, `extMain::updateCoupCap` (`src/rcx/src/extmeasure.cpp`), `extMeasure::calcRes` (`src/rcx/src/extmeasure_res.cpp`).
- OpenROAD source, OpenRCX setup: `extMain::setCorners`, `extMain::makeBlockRCsegs` (`src/rcx/src/extmain.cpp`).
- OpenRCX documentation: `src/rcx/README.md` (extract_parasitics options) and `src/rcx/doc/model_file.README` (model file outline, units fF/nm and ohm/nm).
- OpenROAD parasitics estimation documentation, "Set Layer RC" and "Set Wire RC" (`src/est/README.md`).
- OpenROAD-flow-scripts, platform bring-up guide, "setRC Configuration" (`docs/contrib/PlatformBringUp.md`), `flow/util/correlateRC.py`, `flow/util/write_net_rc.tcl` and `flow/scripts/final_report.tcl`.
