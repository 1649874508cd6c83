// The current-source model's quiet slews with the drivers' output and Miller capacitances as
// their tables over the bias, and at the mean, the least and the greatest of their bias points

use super::model::{CurrentDrivers, Engine, NetModel, Stimulus};
use super::pattern::{Direction, Victim};
use crate::driver::BiasPick;
use crate::network::Network;
use crate::reduce::response::Thresholds;
use anyhow::{Context as _, Result, anyhow, bail};
use std::sync::Arc;

/// A shift of any quiet slew past this from its value with the means calls for the tables.
pub const SHIFT_LIMIT: f64 = 0.1e-12;

/// The quiet slews of one net at one corner, by pick (as in BiasPick::ALL), edge (rise, fall)
/// and sink.
#[derive(Debug, Clone, PartialEq)]
pub struct BiasSlews {
    pub net: String,
    pub corner: String,
    pub slews: [[[f64; 4]; 2]; 4],
}

/// The largest shift of a quiet slew from its value with the means.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Shift {
    pub value: f64,
    pub pick: BiasPick,
    pub edge: Direction,
    pub sink: usize,
}

impl Shift {
    pub fn exceeds(&self) -> bool {
        self.value.abs() > SHIFT_LIMIT
    }
}

fn index(pick: BiasPick) -> usize {
    BiasPick::ALL.iter().position(|found| *found == pick).unwrap_or_default()
}

/// The model's slew at every sink for a quiet victim edge of each of `edges`.
pub fn quiet_slews(
    network: &Network,
    vdd: f64,
    thresholds: [Thresholds; 2],
    drivers: CurrentDrivers,
    edges: &[Direction],
) -> Result<Vec<[f64; 4]>> {
    let model = NetModel::new(network.clone(), vdd, thresholds, Engine::Current(Arc::new(drivers)))?;
    edges
        .iter()
        .map(|direction| {
            let quiet = Stimulus::quiet(Victim::Switch(*direction), model.aggressors());
            Ok(model.switch_figures(&quiet)?.slews)
        })
        .collect()
}

/// The quiet slews with both cells' output and Miller capacitances at each pick together.
pub fn bias_slews(
    network: &Network,
    vdd: f64,
    thresholds: [Thresholds; 2],
    drivers: &CurrentDrivers,
    corner: &str,
) -> Result<BiasSlews> {
    let mut slews = [[[0.0; 4]; 2]; 4];
    for (index, pick) in BiasPick::ALL.iter().enumerate() {
        let mut moved = drivers.clone();
        for cell in [&mut moved.icg, &mut moved.buffer] {
            cell.capacitances = cell
                .capacitances
                .picked(*pick)
                .with_context(|| format!("{} at {corner}: capacitances at the {}", cell.cell, pick.name()))?;
        }
        let found = quiet_slews(network, vdd, thresholds, moved, &Direction::BOTH)
            .with_context(|| format!("net {} at {corner}, capacitances at the {}", network.name, pick.name()))?;
        slews[index] = [found[0], found[1]];
    }
    Ok(BiasSlews { net: network.name.clone(), corner: corner.to_string(), slews })
}

impl BiasSlews {
    /// The slew at `pick` less the slew with the means.
    pub fn shift(&self, pick: BiasPick, slot: usize, sink: usize) -> f64 {
        self.slews[index(pick)][slot][sink] - self.slews[index(BiasPick::Mean)][slot][sink]
    }

    /// The shift from the means furthest from zero over `picks`, both edges and every sink, the
    /// first on a tie; a slew that is not a number fails.
    pub fn largest_shift(&self, picks: &[BiasPick]) -> Result<Shift> {
        let mut largest: Option<Shift> = None;
        for pick in picks {
            for (slot, edge) in Direction::BOTH.iter().enumerate() {
                for sink in 0..4 {
                    let value = self.shift(*pick, slot, sink);
                    if !value.is_finite() {
                        bail!(
                            "net {} at {}: the quiet {} slew at sink{} with the capacitances at the {} or the mean is not a number",
                            self.net,
                            self.corner,
                            edge.name(),
                            sink + 1,
                            pick.name()
                        );
                    }
                    if largest.is_none_or(|found| value.abs() > found.value.abs()) {
                        largest = Some(Shift { value, pick: *pick, edge: *edge, sink: sink + 1 });
                    }
                }
            }
        }
        largest.ok_or_else(|| anyhow!("net {}: no capacitance pick to compare with the means", self.net))
    }
}

/// The slews of every net as a Markdown table, and for each net the largest shift from the means
/// at the least or greatest bias point and with the tables.
pub fn table(rows: &[BiasSlews]) -> Result<String> {
    let mut text = String::from(
        "| net | corner | edge | sink | mean (ps) | least (ps) | shift (ps) | greatest (ps) | shift (ps) | tables (ps) | shift (ps) |\n\
         |---|---|---|---|---|---|---|---|---|---|---|\n",
    );
    let mut summary = String::new();
    for row in rows {
        for (slot, edge) in Direction::BOTH.iter().enumerate() {
            for sink in 0..4 {
                let at = |pick: BiasPick| row.slews[index(pick)][slot][sink] * 1e12;
                let shift = |pick: BiasPick| row.shift(pick, slot, sink) * 1e12;
                text.push_str(&format!(
                    "| {} | {} | {} | sink{} | {:.3} | {:.3} | {:+.3} | {:.3} | {:+.3} | {:.3} | {:+.3} |\n",
                    row.net,
                    row.corner,
                    edge.name(),
                    sink + 1,
                    at(BiasPick::Mean),
                    at(BiasPick::Least),
                    shift(BiasPick::Least),
                    at(BiasPick::Greatest),
                    shift(BiasPick::Greatest),
                    at(BiasPick::Tables),
                    shift(BiasPick::Tables)
                ));
            }
        }
        let extreme = row.largest_shift(&[BiasPick::Least, BiasPick::Greatest])?;
        let tables = row.largest_shift(&[BiasPick::Tables])?;
        summary.push_str(&format!(
            "{} at {}: largest shift from the means {:+.3} ps ({}, {} edge, sink{}), {} {:.1} ps; with the tables {:+.3} ps ({} edge, sink{})\n",
            row.net,
            row.corner,
            extreme.value * 1e12,
            extreme.pick.name(),
            extreme.edge.name(),
            extreme.sink,
            if extreme.exceeds() { "past" } else { "within" },
            SHIFT_LIMIT * 1e12,
            tables.value * 1e12,
            tables.edge.name(),
            tables.sink
        ));
    }
    text.push('\n');
    text.push_str(&summary);
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    const EXTREMES: [BiasPick; 2] = [BiasPick::Least, BiasPick::Greatest];

    fn slews(least: [f64; 4], greatest: [f64; 4]) -> BiasSlews {
        let mean = [40e-12, 41e-12, 42e-12, 43e-12];
        let shifted = |by: [f64; 4]| std::array::from_fn(|k| mean[k] + by[k]);
        let tables = [shifted([0.01e-12; 4]), mean];
        BiasSlews {
            net: "n".into(),
            corner: "tt".into(),
            slews: [tables, [mean, mean], [shifted(least), mean], [mean, shifted(greatest)]],
        }
    }

    #[test]
    fn the_largest_shift_of_a_known_case_in_either_order() {
        let small = [0.01e-12, -0.02e-12, 0.0, 0.03e-12];
        let large = [0.0, 0.0, -0.07e-12, 0.02e-12];
        let shift = slews(small, large).largest_shift(&EXTREMES).unwrap();
        assert_eq!((shift.pick, shift.edge, shift.sink), (BiasPick::Greatest, Direction::Fall, 3));
        assert!((shift.value + 0.07e-12).abs() < 1e-18, "{}", shift.value);
        let shift = slews(large, small).largest_shift(&EXTREMES).unwrap();
        assert_eq!((shift.pick, shift.edge, shift.sink), (BiasPick::Least, Direction::Rise, 3));
        assert!((shift.value + 0.07e-12).abs() < 1e-18);
        let tables = slews(small, large).largest_shift(&[BiasPick::Tables]).unwrap();
        assert_eq!((tables.edge, tables.sink), (Direction::Rise, 1));
        assert!((tables.value - 0.01e-12).abs() < 1e-18);
        let mut garbled = slews(small, large);
        garbled.slews[3][0][1] = f64::NAN;
        assert!(garbled.largest_shift(&EXTREMES).is_err());
        assert!(slews(small, large).largest_shift(&[]).is_err());
    }

    #[test]
    fn shift_limit_just_inside_and_just_past() {
        let shift = |value: f64| Shift { value, pick: BiasPick::Least, edge: Direction::Rise, sink: 1 };
        assert!(!shift(0.0999e-12).exceeds() && !shift(-0.0999e-12).exceeds());
        assert!(shift(0.1001e-12).exceeds() && shift(-0.1001e-12).exceeds());
    }

    #[test]
    fn the_table_names_each_net_with_its_largest_shift() {
        let text = table(&[slews([0.0; 4], [0.0, 0.0, 0.0, 0.12e-12])]).unwrap();
        assert!(
            text.contains("| n | tt | fall | sink4 | 43.000 | 43.000 | +0.000 | 43.120 | +0.120 | 43.000 | +0.000 |"),
            "{text}"
        );
        assert!(
            text.contains(
                "n at tt: largest shift from the means +0.120 ps (greatest, fall edge, sink4), past 0.1 ps; with the tables +0.010 ps (rise edge, sink1)"
            ),
            "{text}"
        );
    }
}
