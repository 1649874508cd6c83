#!/usr/bin/env bash
# The main job on its default sample: our Liberty at tt, and every net of the default sweep
# reduced and compared with linear ngspice (summary in doc/results/reduction.md).
set -euo pipefail
cd "$(dirname "$0")/.."

cargo run --release -- charlib
cargo run --release -- reduce --sweep --compare --write doc/results/reduction.md
