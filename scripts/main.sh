#!/usr/bin/env bash
# The main job on its default sample: our Liberty at tt, every net of the default sweep reduced
# and compared with linear ngspice (doc/results/reduction.md) and timed against it
# (doc/results/reduction_speed.md), and the testbench on the CI pair and the validation set at tt,
# ss and ff (doc/results/bench_CORNER.md) with both driver models against it
# (doc/results/drivers_CORNER.md) and the accuracy gates (doc/results/accuracy.md).
set -euo pipefail
cd "$(dirname "$0")/.."
# ngspice runs at once; JOBS=2 holds the job to two cores
jobs=${JOBS:-$(nproc)}

cargo run --release -- charlib --jobs "$jobs"
cargo run --release -- reduce --sweep --compare --jobs "$jobs" --write doc/results/reduction.md
cargo run --release -- reduce --sweep --benchmark doc/results/reduction_speed.md
cargo run --release -- bench tests/cases/M3_L50_S1p0_1p5_A2.sp --validation --corner tt --corner ss --corner ff \
    --jobs "$jobs" --write 'doc/results/bench_{corner}.md' --drivers-page 'doc/results/drivers_{corner}.md' \
    --accuracy doc/results/accuracy.md
