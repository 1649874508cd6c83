// The CCS receiver baseline of the drivers page: the quiet slews of the benched net that the
// current-source model misses most, with each sink's pin as the two-piece capacitance of a CCS
// receiver model in place of its own pin model

use super::bias::quiet_slews;
use super::model::CurrentDrivers;
use super::pattern::Direction;
use super::run::NetResult;
use crate::circuit::Context;
use crate::driver::Models;
use crate::driver::receiver::{FIXTURE_RESISTANCES, FixtureRow, PinForm, Receiver};
use anyhow::{Context as _, Result, bail};

/// Quiet slews by edge (rise, fall) and sink.
pub type Slews = [[f64; 4]; 2];

/// The benched net whose current-source quiet slew lies furthest from ngspice's.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Worst {
    pub index: usize,
    pub error: f64,
    pub edge: Direction,
    pub sink: usize,
}

/// ngspice's quiet slews of a benched net.
pub fn ngspice_slews(result: &NetResult) -> Slews {
    [result.quiet_rise[0].slews, result.quiet_fall.slews]
}

/// The current-source model's quiet slews less ngspice's.
pub fn quiet_slew_errors(result: &NetResult) -> Slews {
    let ngspice = ngspice_slews(result);
    std::array::from_fn(|slot| std::array::from_fn(|k| result.model_quiet[slot].slews[k] - ngspice[slot][k]))
}

/// The net of the error furthest from zero over every sink and both edges, the first on a tie;
/// none without nets, and an error that is not a number fails.
pub fn worst_of(errors: &[Slews]) -> Result<Option<Worst>> {
    let mut worst: Option<Worst> = None;
    for (index, net) in errors.iter().enumerate() {
        for (slot, edge) in Direction::BOTH.iter().enumerate() {
            for (k, error) in net[slot].iter().enumerate() {
                if !error.is_finite() {
                    bail!(
                        "benched net {} gives a quiet {} slew error at sink{} that is not a number",
                        index + 1,
                        edge.name(),
                        k + 1
                    );
                }
                if worst.is_none_or(|found| error.abs() > found.error.abs()) {
                    worst = Some(Worst { index, error: *error, edge: *edge, sink: k + 1 });
                }
            }
        }
    }
    Ok(worst)
}

/// C1 and C2 of sink `slot` on an edge of `direction` at the transistor slew `slew`: linear in
/// the fixture's transistor slew between its rows at the fixture's resistances, and the end
/// row's values outside them. A missing or repeated row, or slews that are not numbers or not
/// apart, fail.
pub fn pieces(rows: &[FixtureRow], slot: usize, direction: Direction, slew: f64) -> Result<[f64; 2]> {
    let what = format!("sink{} {} edge", slot + 1, direction.name());
    if !slew.is_finite() {
        bail!("{what}: the slew {slew:e} s to look up is not a number");
    }
    let mut points: Vec<(f64, [f64; 2])> = Vec::new();
    for resistance in FIXTURE_RESISTANCES {
        let found: Vec<&FixtureRow> = rows
            .iter()
            .filter(|row| row.slot == slot && row.direction == direction && row.resistance == resistance)
            .collect();
        match found.as_slice() {
            [row] => points.push((row.transistor.slew, row.ccs)),
            [] => bail!("{what}: the fixture has no row at {:.0} kohm", resistance / 1e3),
            _ => bail!("{what}: the fixture has {} rows at {:.0} kohm", found.len(), resistance / 1e3),
        }
    }
    if points.iter().any(|(at, ccs)| !at.is_finite() || ccs.iter().any(|c| !c.is_finite())) {
        bail!("{what}: a fixture row's slew or CCS capacitance is not a number");
    }
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    if points.windows(2).any(|pair| !(pair[1].0 > pair[0].0)) {
        bail!("{what}: two fixture rows give the same transistor slew");
    }
    let last = points.len() - 1;
    if slew <= points[0].0 {
        return Ok(points[0].1);
    }
    if slew >= points[last].0 {
        return Ok(points[last].1);
    }
    let k = points.partition_point(|(at, _)| *at <= slew) - 1;
    let ((s0, c0), (s1, c1)) = (points[k], points[k + 1]);
    let w = (slew - s0) / (s1 - s0);
    Ok(std::array::from_fn(|piece| c0[piece] + w * (c1[piece] - c0[piece])))
}

/// The baseline of one net: ngspice's quiet slews, the current-source model's with its own pin
/// models, and the same model's with two-piece CCS pins, with the pieces of each edge and sink.
#[derive(Debug, Clone, PartialEq)]
pub struct Baseline {
    pub net: String,
    pub worst: Worst,
    pub forms: Vec<PinForm>,
    pub pieces: [[[f64; 2]; 4]; 2],
    pub ngspice: Slews,
    pub model: Slews,
    pub ccs: Slews,
}

/// The baseline of the benched net that the current-source model's quiet slews miss most, or
/// none when no net was benched.
pub fn baseline(context: &Context, models: &Models, results: &[NetResult]) -> Result<Option<Baseline>> {
    let errors: Vec<Slews> = results.iter().map(quiet_slew_errors).collect();
    let Some(worst) = worst_of(&errors)? else { return Ok(None) };
    let result = &results[worst.index];
    let network = crate::reduce::read_case(&result.case)?;
    let drivers = CurrentDrivers::of(models, &result.layer, &network)?;
    let ngspice = ngspice_slews(result);
    let thresholds = context.both_thresholds();
    let mut pieces_of = [[[0.0; 2]; 4]; 2];
    let mut ccs = [[0.0; 4]; 2];
    for (slot, direction) in Direction::BOTH.iter().enumerate() {
        let level = thresholds[slot].input * context.vdd;
        let mut pins = Vec::new();
        for (k, stage) in drivers.receivers.iter().enumerate() {
            if stage.slot != k {
                bail!("net {}: the pin model of sink{} stands at sink{}", result.net, stage.slot + 1, k + 1);
            }
            let found = pieces(&models.fixture, k, *direction, ngspice[slot][k])?;
            pieces_of[slot][k] = found;
            pins.push(Receiver::two_piece(&stage.cell, k, &stage.corner, stage.vdd, *direction, level, found)?);
        }
        let mut two_piece = drivers.clone();
        two_piece.receivers = pins;
        let found = quiet_slews(&network, context.vdd, thresholds, two_piece, &[*direction])
            .with_context(|| format!("net {} with CCS receiver pins", result.net))?;
        ccs[slot] = found[0];
    }
    Ok(Some(Baseline {
        net: result.net.clone(),
        worst,
        forms: drivers.receivers.iter().map(|pin| pin.form).collect(),
        pieces: pieces_of,
        ngspice,
        model: [result.model_quiet[0].slews, result.model_quiet[1].slews],
        ccs,
    }))
}

/// The drivers page's section on the baseline.
pub fn section(baseline: Option<&Baseline>) -> String {
    let mut text = String::from("\n## A CCS receiver baseline\n\n");
    let Some(found) = baseline else {
        text.push_str("No net was benched at this corner, so there is no CCS baseline.\n");
        return text;
    };
    let forms: Vec<String> =
        found.forms.iter().enumerate().map(|(k, form)| format!("sink{} {}", k + 1, form.name())).collect();
    text.push_str(&format!(
        "What a CCS-based calculator would get on {net}, the benched net whose current-source quiet slew lies furthest from ngspice's \
         (the largest error in ps over every sink and both edges, not the error against its bound by which the gates rank, here {error:+.3} ps at sink{sink} on the {edge} edge): the same drivers and solver with each sink's clock pin \
         as the two-piece CCS receiver capacitance in place of its pin model ({forms}). The pin draws C1 until it crosses its delay threshold and C2 after it. \
         Both come from the fixture rows of that sink and edge, interpolated linearly in the fixture's transistor slew at ngspice's slew at that sink \
         and held at the end rows' values outside them. No gate judges these figures.\n\n\
         | edge | sink | ngspice (ps) | current-source model (ps) | error (ps) | CCS C1, C2 (fF) | with CCS pins (ps) | error (ps) |\n\
         |---|---|---|---|---|---|---|---|\n",
        net = found.net,
        error = found.worst.error * 1e12,
        sink = found.worst.sink,
        edge = found.worst.edge.name(),
        forms = forms.join(", "),
    ));
    for (slot, edge) in Direction::BOTH.iter().enumerate() {
        for k in 0..4 {
            let ngspice = found.ngspice[slot][k];
            text.push_str(&format!(
                "| {} | sink{} | {:.3} | {:.3} | {:+.3} | {:.3}, {:.3} | {:.3} | {:+.3} |\n",
                edge.name(),
                k + 1,
                ngspice * 1e12,
                found.model[slot][k] * 1e12,
                (found.model[slot][k] - ngspice) * 1e12,
                found.pieces[slot][k][0] * 1e15,
                found.pieces[slot][k][1] * 1e15,
                found.ccs[slot][k] * 1e12,
                (found.ccs[slot][k] - ngspice) * 1e12
            ));
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::driver::receiver::Edge;

    const VDD: f64 = 0.7;

    fn row(resistance: f64, direction: Direction, slew: f64, ccs: [f64; 2]) -> FixtureRow {
        let transistor = Edge { delay: 10e-12, slew };
        FixtureRow { slot: 2, resistance, direction, transistor, model: transistor, ccs, ccs_edge: transistor }
    }

    /// Rows of sink3 whose slews rise with the resistance, and whose pieces differ by edge.
    fn rows() -> Vec<FixtureRow> {
        vec![
            row(20e3, Direction::Rise, 80e-12, [0.50e-15, 0.70e-15]),
            row(2e3, Direction::Rise, 30e-12, [0.40e-15, 0.60e-15]),
            row(6e3, Direction::Rise, 40e-12, [0.44e-15, 0.66e-15]),
            row(2e3, Direction::Fall, 28e-12, [0.9e-15, 0.3e-15]),
            row(6e3, Direction::Fall, 38e-12, [0.8e-15, 0.4e-15]),
            row(20e3, Direction::Fall, 75e-12, [0.7e-15, 0.5e-15]),
        ]
    }

    fn close(found: [f64; 2], expected: [f64; 2]) -> bool {
        (0..2).all(|k| (found[k] - expected[k]).abs() < 1e-24)
    }

    #[test]
    fn pieces_between_rows_in_the_last_interval_and_held_outside() {
        let rows = rows();
        let at = |direction, slew| pieces(&rows, 2, direction, slew).unwrap();
        // a quarter of the way from 30 to 40 ps, and on a row
        assert!(close(at(Direction::Rise, 32.5e-12), [0.41e-15, 0.615e-15]));
        assert!(close(at(Direction::Rise, 40e-12), [0.44e-15, 0.66e-15]));
        // the last interval, from 40 to 80 ps, three quarters of the way
        assert!(close(at(Direction::Rise, 70e-12), [0.485e-15, 0.69e-15]));
        assert!(close(at(Direction::Fall, 56.5e-12), [0.75e-15, 0.45e-15]));
        // held at the end rows outside them
        assert!(close(at(Direction::Rise, 10e-12), [0.40e-15, 0.60e-15]));
        assert!(close(at(Direction::Rise, 200e-12), [0.50e-15, 0.70e-15]));
        assert!(close(at(Direction::Fall, 20e-12), [0.9e-15, 0.3e-15]));
    }

    #[test]
    fn pieces_refuse_a_missing_or_garbled_row() {
        let mut missing = rows();
        missing.remove(2);
        let error = pieces(&missing, 2, Direction::Rise, 35e-12).unwrap_err().to_string();
        assert!(error.contains("sink3 rise edge: the fixture has no row at 6 kohm"), "{error}");
        // the other edge still has all of its rows
        assert!(pieces(&missing, 2, Direction::Fall, 35e-12).is_ok());
        assert!(pieces(&rows(), 0, Direction::Rise, 35e-12).is_err());
        let mut repeated = rows();
        repeated.push(row(2e3, Direction::Rise, 31e-12, [0.4e-15, 0.6e-15]));
        assert!(pieces(&repeated, 2, Direction::Rise, 35e-12).is_err());
        let mut tied = rows();
        tied[1].transistor.slew = 40e-12;
        assert!(pieces(&tied, 2, Direction::Rise, 35e-12).is_err());
        let mut garbled = rows();
        garbled[0].ccs[1] = f64::NAN;
        assert!(pieces(&garbled, 2, Direction::Rise, 35e-12).is_err());
        assert!(pieces(&rows(), 2, Direction::Rise, f64::NAN).is_err());
    }

    #[test]
    fn the_step_table_on_both_sides_of_the_threshold_on_both_edges() {
        let level = 0.5 * VDD;
        let (first, second) = (0.3e-15, 0.8e-15);
        for (direction, below, above) in [(Direction::Rise, first, second), (Direction::Fall, second, first)] {
            let pin = Receiver::two_piece("SINK", 1, "tt", VDD, direction, level, [first, second]).unwrap();
            assert_eq!(pin.form, PinForm::Capacitance);
            let value = |at: f64| pin.capacitances(at, 0.0, 0.0).unwrap().pin;
            for at in [-0.3, 0.0, level - 1e-3] {
                assert_eq!(value(at), below, "{direction:?} at {at} V");
            }
            for at in [level + 1e-3, VDD, 1.0] {
                assert_eq!(value(at), above, "{direction:?} at {at} V");
            }
            // the mean across the threshold is that of the two pieces
            assert!((value(level) - 0.5 * (first + second)).abs() < 1e-27);
            let rest = pin.rest(0.0, 0.0).unwrap();
            assert!(rest.internal.abs() < 1e-12 && rest.current.abs() < 1e-18);
        }
        assert!(Receiver::two_piece("SINK", 1, "tt", VDD, Direction::Rise, level, [0.0, second]).is_err());
        assert!(Receiver::two_piece("SINK", 1, "tt", VDD, Direction::Rise, level, [first, f64::NAN]).is_err());
        assert!(Receiver::two_piece("SINK", 1, "tt", VDD, Direction::Rise, 1.5 * VDD, [first, second]).is_err());
    }

    #[test]
    fn the_worst_net_in_either_order() {
        let mut small = [[0.5e-12; 4]; 2];
        small[1][2] = -1.2e-12;
        let mut large = [[-0.2e-12; 4]; 2];
        large[0][3] = 1.9e-12;
        let worst = worst_of(&[small, large]).unwrap().unwrap();
        assert_eq!((worst.index, worst.edge, worst.sink), (1, Direction::Rise, 4));
        assert!((worst.error - 1.9e-12).abs() < 1e-24);
        let worst = worst_of(&[large, small]).unwrap().unwrap();
        assert_eq!((worst.index, worst.edge, worst.sink), (0, Direction::Rise, 4));
        // a fast slew counts as much as a slow one
        large[0][3] = 0.0;
        let worst = worst_of(&[large, small]).unwrap().unwrap();
        assert_eq!((worst.index, worst.edge, worst.sink), (1, Direction::Fall, 3));
        assert!(worst_of(&[]).unwrap().is_none());
        small[0][0] = f64::NAN;
        assert!(worst_of(&[large, small]).is_err());
    }
}
