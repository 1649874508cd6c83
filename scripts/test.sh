#!/usr/bin/env bash
# The project's test command: unit and ngspice tests, the committed nets, the sample characterised afresh, sign-off.
set -euo pipefail
cd "$(dirname "$0")/.."

stage() {
    local name=$1
    shift
    local start=$SECONDS
    echo "=== $name"
    "$@"
    echo "=== $name took $((SECONDS - start)) s"
}

stage "cargo test" cargo test --release
stage "committed nets and layer table against the platform files" \
    bash -c 'cargo run --release --quiet -- nets --check && cargo run --release --quiet -- tech --check doc/results/layer_rc.md'
stage "reduce the CI pair and compare with linear ngspice" \
    cargo run --release --quiet -- reduce tests/cases/M3_L50_S1p0_1p5_A2.sp tests/cases/M5_L50_S1p0_A1.sp --compare
# ff stays out: with it CI takes over an hour on two cores (signoff/pending, brief:bench/ff)
stage "testbench on the CI pair at tt and ss, with the accuracy gates" \
    cargo run --release --quiet -- bench tests/cases/M3_L50_S1p0_1p5_A2.sp tests/cases/M5_L50_S1p0_A1.sp \
    --corner tt --corner ss --gate
stage "sense check of the CI pair's worst push-out and pull-in" \
    cargo run --release --quiet -- sense build/bench/tt/M3_L50_S1p0_1p5_A2.toml build/bench/tt/M5_L50_S1p0_A1.toml
stage "characterise the sample (BUFx4 and ICGx2 at tt)" cargo run --release --quiet -- charlib --corner tt

# only SIGNOFF PASS is signed off; OPEN exits 0 with every failure on the pending list
stage "signoff run" signoff run signoff/varcx.toml

echo "=== signoff/pending: figures not met and parts not built yet"
cat signoff/pending
