#!/usr/bin/env bash
# Writes the planted-fault patches of tests/faults/ from the current sources. Run it whenever a
# file that a patch touches changes, so that every patch still applies.
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# plant FAULT FILE DESCRIPTION PYTHON-EDIT
plant() {
    local fault=$1 file=$2 description=$3 edit=$4
    mkdir -p "$work/a/$(dirname "$file")" "$work/b/$(dirname "$file")"
    cp "$file" "$work/a/$file"
    cp "$file" "$work/b/$file"
    python3 - "$work/b/$file" "$edit" <<'PY'
import sys
path, edit = sys.argv[1], sys.argv[2]
text = open(path).read()
old, new = edit.split("\n=====\n")
if text.count(old) != 1:
    sys.exit(f"{path}: the text to replace is not found exactly once")
open(path, "w").write(text.replace(old, new))
PY
    { printf '%s\n\n' "$description"
      (cd "$work" && diff -u --label "a/$file" --label "b/$file" "a/$file" "b/$file") || true
    } > "tests/faults/$fault.patch"
    echo "wrote tests/faults/$fault.patch"
}

plant coupling-to-ground src/reduce/moments.rs \
"Deliberate test bug: every coupling capacitor is lumped to ground at both of its nodes, so the
aggressors no longer reach the victim. The R5 glitch test against linear ngspice must fail." \
"        for capacitor in &network.couplings {
            let b = capacitor.b.ok_or_else(|| anyhow!(\"coupling capacitor {} has one node\", capacitor.name))?;
            c[(capacitor.a, capacitor.a)] += capacitor.value;
            c[(b, b)] += capacitor.value;
            c[(capacitor.a, b)] -= capacitor.value;
            c[(b, capacitor.a)] -= capacitor.value;
        }
=====
        for capacitor in &network.couplings {
            let b = capacitor.b.ok_or_else(|| anyhow!(\"coupling capacitor {} has one node\", capacitor.name))?;
            // deliberate test bug: the coupling capacitor is lumped to ground at both nodes
            c[(capacitor.a, capacitor.a)] += capacitor.value;
            c[(b, b)] += capacitor.value;
        }"

plant second-moment-sign src/reduce/mod.rs \
"Deliberate test bug: the second moment reaches the [1/2] fit with its sign flipped, so every
fit turns unstable and the Arnoldi model stands in. The check of the fit moments against path
tracing must fail." \
"        let used = [moments[0], moments[1], moments[2], moments[3]];
=====
        // deliberate test bug: m2 reaches the fit with its sign flipped
        let used = [moments[0], moments[1], -moments[2], moments[3]];"

plant aggressor-polarity src/bench/pattern.rs \
"Deliberate test bug: the worst-pattern search sends an aggressor that should switch against the
victim the same way as the victim, and one that should switch with it the other way. The sense
check, which writes its own deck, must fail." \
"            Activity::With => Some(reference),
            Activity::Against => Some(reference.opposite()),
=====
            // deliberate test bug: with and against are exchanged
            Activity::With => Some(reference.opposite()),
            Activity::Against => Some(reference),"

plant miller-sign src/driver/solve.rs \
"Deliberate test bug: the current-source model's solver takes the Miller capacitance's charge
with its sign flipped, so the stage input's edge pulls the output the wrong way. The second
simulation of the same model, the tables as table2d sources in ngspice, must differ from the
solver past its bounds." \
"            Ok((miller * (end - start) - output * (port - x[*state]), -output))
=====
            // deliberate test bug: the Miller charge's sign is flipped
            Ok((-miller * (end - start) - output * (port - x[*state]), -output))"

plant gate-quiet-delay src/bench/accuracy.rs \
"Deliberate test bug: the current-source model's quiet delay at every sink reaches the accuracy
gate 5 ps late. Only the comparison moves, so the ngspice decks are those of a clean run. The
gate on M5_L50_S1p0_A1, a net of the CI pair, must miss and fail the command." \
"            push(delay, place_name(k + 1), \"quiet\".into(), clk_pin, model.delays[k], clk_pin, baseline.delays[k]);
=====
            // deliberate test bug: the model's quiet delay reaches the gate 5 ps late
            let late = model.delays[k] + 5e-12;
            push(delay, place_name(k + 1), \"quiet\".into(), clk_pin, late, clk_pin, baseline.delays[k]);"
