// The linear ngspice reference: the same ladder and drivers, and the model against it

use super::{Model, Place, Reduction, Setup};
use crate::network::{Network, Role};
use crate::spice::{Deck, Measurements, render, template};
use anyhow::{Result, anyhow};
use std::fmt::Write;
use std::path::Path;

/// Bounds on the reduced model against the linear run: the mission's delay bound, and the
/// reduction's own share (1 mV) of the 10 mV glitch budget.
pub fn delay_bound(reference: f64) -> f64 {
    (0.05 * reference.abs()).max(2e-12)
}
pub const GLITCH_BOUND: f64 = 1e-3;

/// Samples of the ngspice transient over the stop time.
const STEPS: f64 = 4000.0;

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

/// One wire's source and driver resistance; `ramp` is None for a quiet wire.
fn driver_lines(wire: usize, node: &str, resistance: f64, ramp: Option<f64>) -> String {
    let source = match ramp {
        Some(ramp) => format!("PWL(0 0 {} {{vdd}})", number(ramp)),
        None => "0".into(),
    };
    format!("vsource{wire} source{wire} 0 {source}\nrdriver{wire} source{wire} {node} {}\n", number(resistance))
}

/// The delay deck (victim rising, aggressors quiet) and the noise deck (victim held, every
/// aggressor rising) of one net.
pub fn decks(network: &Network, case: &Path, reduction: &Reduction, setup: &Setup) -> Result<[Deck; 2]> {
    let text = template("linear.sp")?;
    let case = std::fs::canonicalize(case).map_err(|error| anyhow!("case {}: {error}", case.display()))?;
    let aggressors = network.aggressors();
    let roles = Role::order(aggressors);
    let ports: Vec<String> = roles.iter().map(|role| role.name()).collect();
    let drivers = setup.drivers;
    let thresholds = setup.thresholds;
    let vdd = setup.vdd;

    let mut delay_drivers =
        driver_lines(0, "victim_driver", drivers.victim.resistance_ohm, Some(drivers.victim.ramp_ps * 1e-12));
    let mut noise_drivers = driver_lines(0, "victim_driver", drivers.victim.hold_ohm, None);
    for k in 1..=aggressors {
        let node = Role::AggressorDriver(k).name();
        let resistance = drivers.aggressor.resistance_ohm;
        delay_drivers += &driver_lines(k.into(), &node, resistance, None);
        noise_drivers += &driver_lines(k.into(), &node, resistance, Some(drivers.aggressor.ramp_ps * 1e-12));
    }

    let mut delay_measures = String::new();
    let mut delay_expects = Vec::new();
    for sink in 1..=Role::SINKS {
        let _ = writeln!(
            delay_measures,
            "meas tran delay_sink{sink} trig v(source0) val={} rise=1 targ v(sink{sink}) val={} rise=last",
            number(thresholds.input * vdd),
            number(thresholds.output * vdd)
        );
        let _ = writeln!(
            delay_measures,
            "meas tran low_sink{sink} when v(sink{sink})={} rise=last",
            number(thresholds.lower * vdd)
        );
        let _ = writeln!(
            delay_measures,
            "meas tran high_sink{sink} when v(sink{sink})={} rise=last",
            number(thresholds.upper * vdd)
        );
        delay_expects.extend([format!("delay_sink{sink}"), format!("low_sink{sink}"), format!("high_sink{sink}")]);
    }

    let mut noise_measures = String::new();
    let mut noise_expects = Vec::new();
    for place in Place::ALL {
        let label = label(place);
        let node = place.role().name();
        let _ = writeln!(noise_measures, "meas tran peak_{label} max v({node})");
        let _ = writeln!(noise_measures, "let half_{label} = peak_{label} / 2");
        let _ = writeln!(noise_measures, "meas tran up_{label} when v({node})=$&half_{label} rise=1");
        let _ = writeln!(noise_measures, "meas tran down_{label} when v({node})=$&half_{label} fall=last");
        noise_expects.extend([format!("peak_{label}"), format!("up_{label}"), format!("down_{label}")]);
    }

    let deck = |kind: &str, drivers: String, stop: f64, measures: String, expects: Vec<String>| -> Result<Deck> {
        let title = format!("{} {kind}", network.name);
        let text = render(
            &text,
            "linear.sp",
            &[
                ("title", title),
                ("net", case.display().to_string()),
                ("vdd", number(vdd)),
                ("drivers", drivers.trim_end().to_string()),
                ("ports", ports.join(" ")),
                ("subckt", network.name.clone()),
                ("step", number(stop / STEPS)),
                ("stop", number(stop)),
                ("measures", measures.trim_end().to_string()),
            ],
        )?;
        Ok(Deck { name: format!("linear-{}-{kind}", network.name), text, expects, raw: None })
    };
    Ok([
        deck("delay", delay_drivers, reduction.delay_stop, delay_measures, delay_expects)?,
        deck("noise", noise_drivers, reduction.noise_stop, noise_measures, noise_expects)?,
    ])
}

fn label(place: Place) -> String {
    match place {
        Place::Near => "near".into(),
        Place::Sink(index) => format!("sink{index}"),
    }
}

/// One figure of the model against ngspice.
#[derive(Debug, Clone)]
pub struct Row {
    pub net: String,
    pub place: String,
    pub figure: &'static str,
    pub model: String,
    pub value: f64,
    pub reference: f64,
    /// None where the figure is reported without a bound
    pub bound: Option<f64>,
}

impl Row {
    pub fn error(&self) -> f64 {
        self.value - self.reference
    }

    pub fn missed(&self) -> bool {
        self.bound.is_some_and(|bound| self.error().abs() > bound)
    }

    /// One line for a missed bound, in the figure's own unit.
    pub fn describe(&self) -> String {
        let (scale, unit) = unit(self.figure);
        let bound = self.bound.map_or("no bound".to_string(), |bound| format!("the bound {:.3} {unit}", bound * scale));
        format!(
            "{} {} {}: {} {:.3} {unit} against ngspice {:.3} {unit}, error {:+.3} {unit} beyond {bound}",
            self.net,
            self.place,
            self.figure,
            self.model,
            self.value * scale,
            self.reference * scale,
            self.error() * scale
        )
    }
}

fn value(values: &Measurements, name: &str) -> Result<f64> {
    values.get(name).copied().ok_or_else(|| anyhow!("ngspice printed no {name}"))
}

/// Rows of the model against the delay and noise runs of one net.
pub fn compare(reduction: &Reduction, setup: &Setup, delay: &Measurements, noise: &Measurements) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    let row = |place: String, figure, model: String, value, reference, bound| Row {
        net: reduction.net.clone(),
        place,
        figure,
        model,
        value,
        reference,
        bound,
    };
    for sink in &reduction.sinks {
        let place = format!("sink{}", sink.sink);
        let reference = value(delay, &format!("delay_{place}"))?;
        let slew = (value(delay, &format!("high_{place}"))? - value(delay, &format!("low_{place}"))?)
            / setup.thresholds.derate;
        let model = sink.model.name();
        rows.push(row(
            place.clone(),
            "delay",
            model.clone(),
            sink.published.delay,
            reference,
            Some(delay_bound(reference)),
        ));
        rows.push(row(place.clone(), "slew", model, sink.published.slew, slew, Some(delay_bound(slew))));
        match sink.model {
            Model::TwoPole => {
                let name = Model::Arnoldi(reduction.delay_order).name();
                rows.push(row(place.clone(), "delay", name, sink.arnoldi.delay, reference, None));
            }
            Model::Arnoldi(_) => {
                if let Ok(edge) = sink.two_pole_edge {
                    rows.push(row(place.clone(), "delay", "two-pole".into(), edge.delay, reference, None));
                }
            }
        }
    }
    let order = Model::Arnoldi(reduction.noise_order).name();
    for node in &reduction.noise {
        let label = label(node.place);
        let peak = value(noise, &format!("peak_{label}"))?;
        let width = value(noise, &format!("down_{label}"))? - value(noise, &format!("up_{label}"))?;
        let place = node.place.name();
        rows.push(row(place.clone(), "glitch peak", order.clone(), node.arnoldi.peak, peak, Some(GLITCH_BOUND)));
        rows.push(row(place.clone(), "glitch width", order.clone(), node.arnoldi.width, width, None));
        if let Ok(glitch) = &node.two_pole {
            rows.push(row(place.clone(), "two-pole glitch peak", "two-pole".into(), glitch.peak, peak, None));
        }
    }
    Ok(rows)
}

/// Scale and unit in which a figure is printed.
pub fn unit(figure: &str) -> (f64, &'static str) {
    if figure.contains("peak") { (1e3, "mV") } else { (1e12, "ps") }
}

/// The comparison as a fixed-width table, one row a figure.
pub fn table(rows: &[Row]) -> String {
    let mut out = String::new();
    let _ = writeln!(
        out,
        "{:<22} {:<9} {:<21} {:<11} {:>10} {:>10} {:>9} {:>8}  verdict",
        "net", "place", "figure", "model", "model", "ngspice", "error", "bound"
    );
    for row in rows {
        let (scale, unit) = unit(row.figure);
        let bound = row.bound.map_or("-".to_string(), |bound| format!("{:.2}", bound * scale));
        let verdict = match (row.bound, row.missed()) {
            (None, _) => "reported",
            (Some(_), false) => "ok",
            (Some(_), true) => "MISSED",
        };
        let _ = writeln!(
            out,
            "{:<22} {:<9} {:<21} {:<11} {:>10.3} {:>10.3} {:>9.3} {:>8}  {verdict} ({unit})",
            row.net,
            row.place,
            row.figure,
            row.model,
            row.value * scale,
            row.reference * scale,
            row.error() * scale,
            bound
        );
    }
    out
}
