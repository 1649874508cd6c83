// Markdown summaries of the current-source driver models

use super::{Models, Moved};

/// The models at one corner: each cell's table extremes, capacitances with their spread over the
/// bias points, the sink pins, and each recorded stage input with its spread over the loads.
pub fn summary(models: &Models) -> String {
    let mut text = format!(
        "Current-source drivers at {}, each with its output and Miller capacitances as bilinear tables over its {} bias points:\n\n",
        models.corner,
        super::BIAS_INPUTS.len() * super::BIAS_OUTPUTS.len()
    );
    text.push_str(
        "| cell | table points | largest current out (uA) | largest current in (uA) | C out mean (fF) | C out range (fF) | C Miller mean (fF) | C Miller range (fF) |\n\
         |---|---|---|---|---|---|---|---|\n",
    );
    for cell in [&models.icg, &models.buffer] {
        let values: Vec<f64> = cell.table.values.iter().flatten().copied().collect();
        let most = values.iter().copied().fold(f64::MIN, f64::max);
        let least = values.iter().copied().fold(f64::MAX, f64::min);
        let range = |moved: Moved| {
            let found: Vec<f64> =
                cell.capacitances.points.iter().filter(|(bias, _)| bias.moved == moved).map(|(_, c)| *c).collect();
            let low = found.iter().copied().fold(f64::MAX, f64::min);
            let high = found.iter().copied().fold(f64::MIN, f64::max);
            format!("{:.3} to {:.3}", low * 1e15, high * 1e15)
        };
        text.push_str(&format!(
            "| {} | {} x {} | {:.1} | {:.1} | {:.3} | {} | {:.3} | {} |\n",
            cell.cell,
            cell.table.x.len(),
            cell.table.y.len(),
            most * 1e6,
            -least * 1e6,
            cell.capacitances.output * 1e15,
            range(Moved::Output),
            cell.capacitances.miller * 1e15,
            range(Moved::Input),
        ));
    }
    text.push_str("\n| sink | clock pin rise (fF) | clock pin fall (fF) |\n|---|---|---|\n");
    for (k, [rise, fall]) in models.pins.iter().enumerate() {
        text.push_str(&format!("| sink{} | {:.4} | {:.4} |\n", k + 1, rise * 1e15, fall * 1e15));
    }
    text.push_str(&fixture(models));
    text.push_str(
        "\nStage inputs, recorded into each training load: the nominal load's waveform with the spread of the others \
         from it, and the time from 20% to 80% of the swing into every load by the capacitance of the wire that the \
         cell drives. A net's model mixes the two recordings around the capacitance of each driven wire, the sinks' \
         pins included on the victim:\n\n\
         | layer | cell | output edge | load | first (V) | last (V) | lowest (V) | highest (V) | largest difference (mV) | mid-swing shift (ps) | 20% to 80% by load |\n\
         |---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    for layer in &models.layers {
        for (cell, recordings) in [(&models.icg.cell, &layer.icg), (&models.buffer.cell, &layer.buffer)] {
            for (edge, recording) in ["rise", "fall"].iter().zip(recordings) {
                let low = recording.wave.points.iter().map(|(_, v)| *v).fold(f64::MAX, f64::min);
                let high = recording.wave.points.iter().map(|(_, v)| *v).fold(f64::MIN, f64::max);
                let by_load: Vec<String> = recording
                    .loads
                    .iter()
                    .map(|(capacitance, wave)| match transition(wave) {
                        Some(time) => format!("{:.2} fF: {:.2} ps", capacitance * 1e15, time * 1e12),
                        None => format!("{:.2} fF: no full swing", capacitance * 1e15),
                    })
                    .collect();
                text.push_str(&format!(
                    "| {} | {} | {edge} | {} | {:.4} | {:.4} | {:.4} | {:.4} | {:.2} | {:.2} | {} |\n",
                    layer.layer,
                    cell,
                    recording.load,
                    recording.first(),
                    recording.last(),
                    low,
                    high,
                    recording.spread * 1e3,
                    recording.shift * 1e12,
                    by_load.join(", ")
                ));
            }
        }
    }
    text
}

/// The sinks' stage models against the transistor pins on the fixture, with the two-piece CCS
/// receiver capacitances from the pins' own charge and what they give.
pub fn fixture(models: &Models) -> String {
    let mut text = format!(
        "\nSink clock pins on the fixture ({:.1} fF behind a ramp and each resistance), stage model against the transistor pin (bound {:.1} ps), \
         and the two-piece CCS receiver capacitances fitted to the pin's charge at the delay threshold:\n\n\
         | sink | kohm | edge | delay (ps) | error (ps) | slew (ps) | error (ps) | CCS C1, C2 (fF) | CCS slew error (ps) | |\n\
         |---|---|---|---|---|---|---|---|---|---|\n",
        super::receiver::FIXTURE_LOAD * 1e15,
        super::receiver::FIXTURE_BOUND * 1e12
    );
    for row in &models.fixture {
        text.push_str(&format!(
            "| sink{} | {:.0} | {} | {:.3} | {:+.3} | {:.3} | {:+.3} | {:.3}, {:.3} | {:+.3} | {} |\n",
            row.slot + 1,
            row.resistance / 1e3,
            row.direction.name(),
            row.transistor.delay * 1e12,
            row.delay_error() * 1e12,
            row.transistor.slew * 1e12,
            row.slew_error() * 1e12,
            row.ccs[0] * 1e15,
            row.ccs[1] * 1e15,
            (row.ccs_edge.slew - row.transistor.slew) * 1e12,
            if row.agrees() { "" } else { "MISS" }
        ));
    }
    if !models.two_inverter_fixture.is_empty() {
        text.push_str(
            "\nTwo-inverter stage models, with the inverter behind the internal clock node as a node of its own, \
             of the sinks whose stage of one inverter misses the fixture, against the same transistor pins:\n\n\
             | sink | kohm | edge | delay (ps) | error (ps) | slew (ps) | error (ps) | |\n\
             |---|---|---|---|---|---|---|---|\n",
        );
        for row in &models.two_inverter_fixture {
            text.push_str(&format!(
                "| sink{} | {:.0} | {} | {:.3} | {:+.3} | {:.3} | {:+.3} | {} |\n",
                row.slot + 1,
                row.resistance / 1e3,
                row.direction.name(),
                row.transistor.delay * 1e12,
                row.delay_error() * 1e12,
                row.transistor.slew * 1e12,
                row.slew_error() * 1e12,
                if row.agrees() { "" } else { "MISS" }
            ));
        }
    }
    for line in models.unmeasured_stages() {
        text.push_str(&format!("\nStage not measured, so the pin is one capacitance: {line}\n"));
    }
    match models.pin_models() {
        Ok(pins) => {
            let forms: Vec<String> =
                pins.iter().map(|pin| format!("sink{} {}", pin.slot + 1, pin.form.name())).collect();
            text.push_str(&format!(
                "\nPin models of the current-source model at {}: {}.\n",
                models.corner,
                forms.join(", ")
            ));
        }
        Err(error) => text.push_str(&format!("\nThe pin models at {} cannot be built: {error:#}\n", models.corner)),
    }
    text
}

/// Time from 20% to 80% of a waveform's swing from its first to its last value, at the first
/// crossing of each.
pub fn transition(wave: &crate::reduce::response::Pwl) -> Option<f64> {
    let (first, last) = (wave.points.first()?.1, wave.points.last()?.1);
    let at = |share: f64| -> Option<f64> {
        let level = first + share * (last - first);
        wave.points.windows(2).find_map(|pair| {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            let (a, b) = (v0 - level, v1 - level);
            (a != b && a * b <= 0.0).then(|| t0 + (t1 - t0) * a / (a - b))
        })
    };
    if first == last {
        return None;
    }
    Some(at(0.8)? - at(0.2)?)
}
