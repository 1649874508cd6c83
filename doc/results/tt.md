# Results at tt

These figures come from one run of `.ci/run` on a clean clone of commit 5903118, on 2026-12-19, held to two cores with `taskset -c 0,1`. The library was characterised afresh in that run (58 decks, none from the cache).

## Characterisation

| cell | ngspice analyses | core-hours |
|---|---|---|
| BUFx4_ASAP7_75t_R | 73 | 0.0041 |
| ICGx2_ASAP7_75t_R | 307 | 0.0645 |

An analysis is one transient point or one DC operating point. ICGx2 costs more because its CLK to GCLK arc runs under four side states.

## Sign-off

`signoff run signoff/varcx.toml` ended `SIGNOFF OPEN`: lock, logic, arcs and reference passed, and liberty failed only on the ff and ss corners, which are on the pending list. The library is therefore not signed off.

| check | result |
|---|---|
| reference, tt | median error against the kit's tables 2.63% over 364 entries (bound 25%, plain netlists) |
| arcs | 31 of 31 items passed: delay and slew on and between grid points, capacitance, leakage and energy |
| logic | BUFx4 and ICGx2 agree with their Liberty functions |
| liberty | OpenSTA and Yosys read the file with no complaint; ff and ss have no library yet |

Sign-off notes that ICGx2 has no setup or hold of ENA yet. Those tables are on the pending list.

## CI stages

| stage | time on two cores |
|---|---|
| install | 4 s |
| cargo test (with the build) | 47 s |
| characterisation of the sample | 130 s |
| signoff run | 13 s |
| whole run | 194 s |
