// The second simulation of the current-source model: the drivers' tables as XSPICE table2d
// sources, with the same capacitances and recorded stage inputs, driving the full ladder in
// ngspice, against varcx's own solver on the reduced net

use super::model::{CurrentDrivers, Engine, NetModel, Stimulus};
use super::pattern::{Activity, Direction, Victim};
use crate::circuit::Context;
use crate::driver::CellModel;
use crate::driver::receiver::Receiver;
use crate::driver::solve::{self, Input};
use crate::driver::table::Table2;
use crate::network::Network;
use crate::reduce::response::Pwl;
use crate::spice::{Deck, Measurements, render, template};
use anyhow::{Context as _, Result, anyhow, bail};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

/// Agreement required of the two simulations: delays and slews, and glitch peaks.
pub const DELAY_BOUND: f64 = 0.5e-12;
pub const PEAK_BOUND: f64 = 1e-3;
/// Idle time in the deck before the earliest input moves.
const LEAD: f64 = 10e-12;

/// The table in table2d's file format: the counts of x and y points, the x values, the y values,
/// then one row a y value with the values along x.
pub fn table_file(table: &Table2, title: &str) -> String {
    described_file(table, title, "x: stage input (V), y: output (V), value: current into the output (A)")
}

/// The table in table2d's file format with `axes` saying what its axes and values are.
pub fn described_file(table: &Table2, title: &str, axes: &str) -> String {
    let mut text = format!("* {title}\n* {axes}\n");
    text.push_str(&format!("{}\n{}\n", table.x.len(), table.y.len()));
    let line =
        |values: &mut dyn Iterator<Item = f64>| values.map(|v| format!("{v:.12e}")).collect::<Vec<_>>().join(" ");
    text.push_str(&line(&mut table.x.iter().copied()));
    text.push('\n');
    text.push_str(&line(&mut table.y.iter().copied()));
    text.push('\n');
    for j in 0..table.y.len() {
        text.push_str(&line(&mut (0..table.x.len()).map(|i| table.values[i][j])));
        text.push('\n');
    }
    text
}

/// Reads a table2d file back; a count that does not match its rows fails (table2d itself reads a
/// missing row as zeros without a word).
pub fn read_table_file(text: &str) -> Result<Table2> {
    let lines: Vec<&str> =
        text.lines().map(str::trim).filter(|line| !line.is_empty() && !line.starts_with('*')).collect();
    let numbers = |line: &str| -> Result<Vec<f64>> {
        line.split_whitespace()
            .map(|word| word.parse::<f64>().map_err(|_| anyhow!("'{word}' is not a number")))
            .collect()
    };
    let count = |index: usize, what: &str| -> Result<usize> {
        let line = lines.get(index).ok_or_else(|| anyhow!("the table file has no {what}"))?;
        line.parse().map_err(|_| anyhow!("the table file's {what} '{line}' is not a count"))
    };
    let (nx, ny) = (count(0, "x count")?, count(1, "y count")?);
    if lines.len() != 4 + ny {
        bail!("the table file has {} lines of values for {ny} rows", lines.len().saturating_sub(4));
    }
    let x = numbers(lines[2])?;
    let y = numbers(lines[3])?;
    if x.len() != nx || y.len() != ny {
        bail!("the table file's axes hold {} and {} values for counts {nx} and {ny}", x.len(), y.len());
    }
    let mut values = vec![vec![0.0; ny]; nx];
    for j in 0..ny {
        let row = numbers(lines[4 + j])?;
        if row.len() != nx {
            bail!("row {} of the table file holds {} values for {nx}", j + 1, row.len());
        }
        for i in 0..nx {
            values[i][j] = row[i];
        }
    }
    Table2::new(x, y, values)
}

/// Writes the table under BUILD/tables, named by its content, so that a deck that names it
/// changes its cache key with it.
fn write_table(build: &Path, cell: &CellModel) -> Result<PathBuf> {
    let text = table_file(&cell.table, &format!("{} at {}, written by varcx", cell.cell, cell.corner));
    write_named(build, &format!("{}-{}", cell.cell, cell.corner), &text)
}

/// Writes a cell's output and Miller capacitance tables in fF under BUILD/tables.
fn write_capacitances(build: &Path, cell: &CellModel) -> Result<[PathBuf; 2]> {
    let title = format!("{} at {}, written by varcx", cell.cell, cell.corner);
    let in_femtofarads = |table: &Table2| Table2 {
        x: table.x.clone(),
        y: table.y.clone(),
        values: table.values.iter().map(|row| row.iter().map(|value| value * 1e15).collect()).collect(),
    };
    let mut paths = Vec::new();
    for (name, table, what) in [
        ("cout", &cell.capacitances.output_table, "output capacitance"),
        ("cmil", &cell.capacitances.miller_table, "Miller capacitance"),
    ] {
        let axes = format!("x: stage input (V), y: output (V), value: {what} (fF)");
        let text = described_file(&in_femtofarads(table), &title, &axes);
        paths.push(write_named(build, &format!("{}-{}-{name}", cell.cell, cell.corner), &text)?);
    }
    Ok([paths[0].clone(), paths[1].clone()])
}

/// Writes a table file under BUILD/tables as STEM-DIGEST.tbl.
fn write_named(build: &Path, stem: &str, text: &str) -> Result<PathBuf> {
    let digest: String = Sha256::digest(text.as_bytes()).iter().take(6).map(|byte| format!("{byte:02x}")).collect();
    let folder = build.join("tables");
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let path = folder.join(format!("{stem}-{digest}.tbl"));
    if !path.exists() {
        crate::spice::write_whole(&path, text)?;
    }
    Ok(std::fs::canonicalize(path)?)
}

/// The lines of one sink's stage model: the inverter's current into the internal node as a
/// table2d source, and each capacitance table as a table2d source into a 1 ohm sense resistor,
/// so that its node carries the capacitance in fF (the time constant in ps) at the present bias.
/// B sources then draw the pin's and the internal node's charge from each node's slope, and the
/// slow branch's current.
fn receiver_lines(build: &Path, receiver: &Receiver) -> Result<(String, String)> {
    let k = receiver.slot + 1;
    let stem = format!("{}-{}", receiver.cell, receiver.corner);
    let title = format!("sink{k} {} at {}, written by varcx", receiver.cell, receiver.corner);
    let axes = "x: pin (V), y: internal node (V)";
    let scaled = |table: &Table2, factor: f64| Table2 {
        x: table.x.clone(),
        y: table.y.clone(),
        values: table.values.iter().map(|row| row.iter().map(|value| value * factor).collect()).collect(),
    };
    let mut models = String::new();
    let mut lines = String::new();
    let sensed = [
        ("current", scaled(&receiver.current, 1.0), "value: current into the internal node (A)"),
        ("cpin", scaled(&receiver.pin, 1e15), "value: pin capacitance (fF)"),
        ("cpm", scaled(&receiver.pin_miller, 1e15), "value: Miller charge into the pin (fF)"),
        ("cim", scaled(&receiver.internal_miller, 1e15), "value: Miller charge into the internal node (fF)"),
        ("cint", scaled(&receiver.internal, 1e15), "value: internal node capacitance (fF)"),
        ("cslow", scaled(&receiver.slow, 1e15), "value: slow load of the internal node (fF)"),
        ("tau", scaled(&receiver.tau, 1e12), "value: time constant of the slow load (ps)"),
    ];
    for (name, table, value) in &sensed {
        let path =
            write_named(build, &format!("{stem}-{name}"), &described_file(table, &title, &format!("{axes}, {value}")))?;
        models.push_str(&format!(".model tbl_{name}{k} table2d(file=\"{}\" order=2 verbose=1)\n", path.display()));
        if *name == "current" {
            lines.push_str(&format!("arx{k} pin{k} int{k} %id(0 int{k}) tbl_current{k}\n"));
        } else {
            lines.push_str(&format!(
                "a{name}{k} pin{k} int{k} %id(0 {name}{k}) tbl_{name}{k}\nr{name}{k} {name}{k} 0 1\n"
            ));
        }
    }
    // each node's slope comes from a 1 fF capacitor into a grounded sense source, and the B sources
    // carry the rest of each capacitance; a B source with ddt() of its own node left ngspice's
    // operating point singular. The slow branch's far node (lag) follows the internal node with
    // time constant tau on a 1 fF capacitor of its own, while the internal node gives up the
    // branch's current C_slow / tau times their difference.
    for node in ["pin", "int"] {
        lines.push_str(&format!("cd{node}{k} {node}{k} sd{node}{k} 1f\nvsd{node}{k} sd{node}{k} 0 0\n"));
    }
    // the second output's Miller charges out of the pin and the internal node, in the
    // two-inverter form
    let (wired, behind) = if receiver.second.is_some() {
        (format!("-v(sps{k})*i(vsdsec{k})"), format!("-v(sim{k})*i(vsdsec{k})"))
    } else {
        (String::new(), String::new())
    };
    lines.push_str(&format!(
        "bpin{k} pin{k} 0 i=(v(cpin{k})-1)*i(vsdpin{k})-v(cpm{k})*i(vsdint{k}){wired}\n\
         bint{k} int{k} 0 i=(v(cint{k})-1)*i(vsdint{k})-v(cim{k})*i(vsdpin{k}){behind}\n\
         bslow{k} int{k} 0 i=1e-3*v(cslow{k})/v(tau{k})*(v(int{k})-v(lag{k}))\n\
         clag{k} lag{k} 0 1f\n\
         blag{k} 0 lag{k} i=1e-3*(v(int{k})-v(lag{k}))/v(tau{k})\n"
    ));
    if let Some(second) = &receiver.second {
        // the same over (internal node, second output) for the inverter behind the internal
        // node, whose output sec has a slow branch of its own through slag
        let axes = "x: internal node (V), y: second output (V)";
        let sensed = [
            ("scurrent", scaled(&second.current, 1.0), "value: current into the second output (A)"),
            ("sim", scaled(&second.internal_miller, 1e15), "value: Miller charge out of the internal node (fF)"),
            ("ssm", scaled(&second.second_miller, 1e15), "value: Miller charge into the second output (fF)"),
            ("cload", scaled(&second.load, 1e15), "value: second output capacitance (fF)"),
            ("sslow", scaled(&second.slow, 1e15), "value: slow load of the second output (fF)"),
            ("stau", scaled(&second.tau, 1e12), "value: time constant of the slow load (ps)"),
            ("sps", scaled(&second.pin_miller, 1e15), "value: Miller charge out of the pin (fF)"),
        ];
        for (name, table, value) in &sensed {
            let path = write_named(
                build,
                &format!("{stem}-{name}"),
                &described_file(table, &title, &format!("{axes}, {value}")),
            )?;
            models.push_str(&format!(".model tbl_{name}{k} table2d(file=\"{}\" order=2 verbose=1)\n", path.display()));
            if *name == "scurrent" {
                lines.push_str(&format!("arxs{k} int{k} sec{k} %id(0 sec{k}) tbl_scurrent{k}\n"));
            } else {
                lines.push_str(&format!(
                    "a{name}{k} int{k} sec{k} %id(0 {name}{k}) tbl_{name}{k}\nr{name}{k} {name}{k} 0 1\n"
                ));
            }
        }
        // the charge into the second output per volt of the pin, over (pin, internal node)
        let path = write_named(
            build,
            &format!("{stem}-ssp"),
            &described_file(
                &scaled(&second.from_pin, 1e15),
                &title,
                "x: pin (V), y: internal node (V), value: Miller charge into the second output (fF)",
            ),
        )?;
        models.push_str(&format!(".model tbl_ssp{k} table2d(file=\"{}\" order=2 verbose=1)\n", path.display()));
        lines.push_str(&format!("assp{k} pin{k} int{k} %id(0 ssp{k}) tbl_ssp{k}\nrssp{k} ssp{k} 0 1\n"));
        lines.push_str(&format!(
            "cdsec{k} sec{k} sdsec{k} 1f\nvsdsec{k} sdsec{k} 0 0\n\
             bsec{k} sec{k} 0 i=(v(cload{k})-1)*i(vsdsec{k})-v(ssm{k})*i(vsdint{k})-v(ssp{k})*i(vsdpin{k})\n\
             bsslow{k} sec{k} 0 i=1e-3*v(sslow{k})/v(stau{k})*(v(sec{k})-v(slag{k}))\n\
             cslag{k} slag{k} 0 1f\n\
             bslag{k} 0 slag{k} i=1e-3*(v(sec{k})-v(slag{k}))/v(stau{k})\n"
        ));
    }
    Ok((models, lines))
}

/// A PWL source text from a waveform moved by `shift`.
fn pwl(wave: &Pwl, shift: f64) -> String {
    let points: Vec<String> = wave.points.iter().map(|(t, v)| format!("{:.6e} {v:.6e}", t + shift)).collect();
    format!("pwl({})", points.join(" "))
}

/// One case of the comparison.
#[derive(Debug, Clone, PartialEq)]
pub struct Case {
    pub name: &'static str,
    pub stimulus: Stimulus,
}

/// The cases of a net: a quiet rising and a quiet falling edge, and the glitches past either rail
/// with every aggressor switching against the held victim at zero skew.
pub fn cases(aggressors: usize) -> Vec<Case> {
    let against = |high: bool| Stimulus {
        victim: Victim::Hold { high },
        activities: vec![Activity::Against; aggressors],
        skews: vec![0.0; aggressors],
    };
    vec![
        Case { name: "quiet rise", stimulus: Stimulus::quiet(Victim::Switch(Direction::Rise), aggressors) },
        Case { name: "quiet fall", stimulus: Stimulus::quiet(Victim::Switch(Direction::Fall), aggressors) },
        Case { name: "undershoot low", stimulus: against(false) },
        Case { name: "overshoot high", stimulus: against(true) },
    ]
}

/// The deck of one case: where the solver's t = 0 falls in the run, and the deck.
pub fn deck(
    context: &Context,
    case_file: &Path,
    network: &Network,
    drivers: &CurrentDrivers,
    case: &Case,
    stop: f64,
) -> Result<(f64, Deck)> {
    let stimulus = &case.stimulus;
    let vdd = context.vdd;
    let icg_table = write_table(&context.build, &drivers.icg)?;
    let buffer_table = write_table(&context.build, &drivers.buffer)?;
    let mut cell_models = format!(
        ".model tbl_icg table2d(file=\"{}\" order=2 verbose=1)\n.model tbl_buffer table2d(file=\"{}\" order=2 verbose=1)\n",
        icg_table.display(),
        buffer_table.display()
    );
    for (name, cell) in [("icg", &drivers.icg), ("buffer", &drivers.buffer)] {
        let [output, miller] = write_capacitances(&context.build, cell)?;
        cell_models.push_str(&format!(
            ".model tbl_{name}_cout table2d(file=\"{}\" order=2 verbose=1)\n\
             .model tbl_{name}_cmil table2d(file=\"{}\" order=2 verbose=1)\n",
            output.display(),
            miller.display()
        ));
    }
    let inputs = drivers.inputs(stimulus);
    let shift = LEAD - inputs.iter().map(Input::start).fold(0.0, f64::min);
    let mut lines = String::new();
    let mut ports = vec!["port0".to_string()];
    ports.extend((1..=4).map(|k| format!("pin{k}")));
    for (wire, input) in inputs.iter().enumerate() {
        let model = if wire == 0 { "tbl_icg" } else { "tbl_buffer" };
        let source = match input {
            Input::Wave { recording, at } => pwl(&recording.wave, at + shift),
            Input::Level(level) => format!("{level:.9e}"),
        };
        // the capacitances at the present bias as voltages on 1 ohm sense resistors (in fF); a
        // 1 fF capacitor from the output into a grounded sense source gives the output's slope,
        // and one from the stage input the input's, for the B sources that draw the output
        // capacitance's charge and push the Miller charge into the output
        lines.push_str(&format!(
            "vin{wire} in{wire} 0 {source}\n\
             adrv{wire} in{wire} port{wire} %id(0 port{wire}) {model}\n\
             acout{wire} in{wire} port{wire} %id(0 capout{wire}) {model}_cout\n\
             rcout{wire} capout{wire} 0 1\n\
             acmil{wire} in{wire} port{wire} %id(0 capmil{wire}) {model}_cmil\n\
             rcmil{wire} capmil{wire} 0 1\n\
             cdout{wire} port{wire} sdout{wire} 1f\n\
             vsdout{wire} sdout{wire} 0 0\n\
             bout{wire} port{wire} 0 i=(v(capout{wire})-1)*i(vsdout{wire})\n\
             cmil{wire} in{wire} sense{wire} 1f\n\
             vsense{wire} sense{wire} 0 0\n\
             bmil{wire} 0 port{wire} i=v(capmil{wire})*i(vsense{wire})\n"
        ));
        if wire > 0 {
            ports.extend([format!("port{wire}"), format!("far{wire}")]);
        }
    }
    let mut pins = String::new();
    let mut receiver_models = String::new();
    // Newton's guess for each stage's internal nodes: where it rests on the victim's first level,
    // because table2d reports every iterate that leaves its table
    let level = if stimulus.victim.starts_high() { vdd } else { 0.0 };
    for receiver in &drivers.receivers {
        let (models, lines) = receiver_lines(&context.build, receiver)?;
        receiver_models.push_str(&models);
        pins.push_str(&lines);
        let rest = receiver.rest(level, 0.0)?;
        let k = receiver.slot + 1;
        pins.push_str(&format!(".nodeset v(int{k})={:.6e} v(lag{k})={:.6e}\n", rest.internal, rest.far));
        if receiver.second.is_some() {
            pins.push_str(&format!(".nodeset v(sec{k})={:.6e} v(slag{k})={:.6e}\n", rest.second, rest.second_far));
        }
    }
    let places = ["port0", "pin1", "pin2", "pin3", "pin4"];
    let mut measures = String::new();
    let mut expects = Vec::new();
    match stimulus.victim {
        Victim::Switch(direction) => {
            let thresholds = context.thresholds(direction);
            let edge = direction.name();
            for (place, node) in places.iter().enumerate() {
                for (name, share) in [
                    ("mid", if place == 0 { thresholds.output } else { thresholds.input }),
                    ("low", thresholds.lower),
                    ("high", thresholds.upper),
                ] {
                    measures
                        .push_str(&format!("meas tran {name}{place} when v({node})={:.9e} {edge}=last\n", share * vdd));
                    expects.push(format!("{name}{place}"));
                }
            }
        }
        Victim::Hold { .. } => {
            for (place, node) in places.iter().enumerate() {
                measures
                    .push_str(&format!("meas tran top{place} max v({node})\nmeas tran bottom{place} min v({node})\n"));
                expects.extend([format!("top{place}"), format!("bottom{place}")]);
            }
        }
    }
    let case_file = std::fs::canonicalize(case_file).with_context(|| format!("case {}", case_file.display()))?;
    let text = render(
        &template("table2d.sp")?,
        "table2d.sp",
        &[
            ("title", format!("{} at {}, {}", network.name, context.corner.name(), case.name)),
            ("net", case_file.display().to_string()),
            ("models", format!("{cell_models}{receiver_models}")),
            ("drivers", lines),
            ("net_ports", ports.join(" ")),
            ("net_name", network.name.clone()),
            ("pins", pins),
            ("step", format!("{:e}", solve::STEP)),
            ("stop", format!("{:.6e}", stop + shift)),
            ("measures", measures),
        ],
    )?;
    let name = format!("{}-{}-table2d-{}", network.name, context.corner.name(), case.name.replace(' ', "-"));
    Ok((shift, Deck { name, text, expects, raw: None }))
}

/// One figure of the comparison.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub net: String,
    pub case: &'static str,
    pub figure: String,
    pub ours: f64,
    pub ngspice: f64,
    /// true for a time, false for a voltage
    pub time: bool,
}

impl Row {
    pub fn difference(&self) -> f64 {
        self.ours - self.ngspice
    }

    pub fn bound(&self) -> f64 {
        if self.time { DELAY_BOUND } else { PEAK_BOUND }
    }

    /// Within its bound; a figure that is not a number is not.
    pub fn agrees(&self) -> bool {
        self.difference().abs() <= self.bound()
    }
}

/// The rows of one case from the solver's figures and the deck's values.
pub fn rows(model: &NetModel, case: &Case, shift: f64, values: &Measurements, derate: f64) -> Result<Vec<Row>> {
    let net = model.network.name.clone();
    let get = |key: &str| values.get(key).copied().ok_or_else(|| anyhow!("{net} {}: no value {key}", case.name));
    let names = ["ICG output", "sink1", "sink2", "sink3", "sink4"];
    let mut rows = Vec::new();
    let row = |figure: String, ours: f64, ngspice: f64, time: bool| Row {
        net: net.clone(),
        case: case.name,
        figure,
        ours,
        ngspice,
        time,
    };
    match case.stimulus.victim {
        Victim::Switch(_) => {
            let figures = model.switch_figures(&case.stimulus)?;
            rows.push(row("ICG output crossing".into(), figures.gclk, get("mid0")? - shift, true));
            for k in 1..=4 {
                rows.push(row(format!("sink{k} delay"), figures.delays[k - 1], get(&format!("mid{k}"))? - shift, true));
                let slew = (get(&format!("high{k}"))? - get(&format!("low{k}"))?).abs() / derate;
                rows.push(row(format!("sink{k} slew"), figures.slews[k - 1], slew, true));
            }
        }
        Victim::Hold { high } => {
            let figures = model.hold_figures(&case.stimulus)?;
            let rail = if high { model.vdd } else { 0.0 };
            let towards = if high { -1.0 } else { 1.0 };
            for (place, name) in names.iter().enumerate() {
                let (top, bottom) = (get(&format!("top{place}"))?, get(&format!("bottom{place}"))?);
                let (up, down) = (towards * (top - rail), towards * (bottom - rail));
                let ngspice = if up.abs() >= down.abs() { up } else { down };
                rows.push(row(format!("{name} peak"), figures.peaks[place], ngspice, false));
            }
        }
    }
    Ok(rows)
}

/// Runs the cases of one net in ngspice and in the solver.
pub fn compare(
    context: &Context,
    runner: &crate::spice::Runner,
    case_file: &Path,
    network: &Network,
    drivers: &CurrentDrivers,
) -> Result<Vec<Row>> {
    let model = NetModel::new(
        network.clone(),
        context.vdd,
        context.both_thresholds(),
        Engine::Current(std::sync::Arc::new(drivers.clone())),
    )?;
    let mut found = Vec::new();
    for case in cases(usize::from(network.aggressors())) {
        let stop = model.waveforms(&case.stimulus)?.stop;
        let (shift, deck) = deck(context, case_file, network, drivers, &case, stop)?;
        let values = runner.run(&deck)?;
        found.extend(rows(&model, &case, shift, &values, context.header.slew_derate)?);
    }
    Ok(found)
}

/// The comparison as a markdown table, and every row past its bound.
pub fn table(rows: &[Row]) -> (String, Vec<String>) {
    let mut text = String::from(
        "| net | case | figure | varcx solver | ngspice table2d | difference | bound |\n|---|---|---|---|---|---|---|\n",
    );
    let mut misses = Vec::new();
    for row in rows {
        let (scale, unit) = if row.time { (1e12, "ps") } else { (1e3, "mV") };
        let line = format!(
            "| {} | {} | {} | {:.3} {unit} | {:.3} {unit} | {:.3} {unit} | {:.1} {unit} |",
            row.net,
            row.case,
            row.figure,
            row.ours * scale,
            row.ngspice * scale,
            row.difference() * scale,
            row.bound() * scale
        );
        if !row.agrees() {
            misses.push(line.clone());
        }
        text.push_str(&line);
        text.push('\n');
    }
    (text, misses)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table() -> Table2 {
        crate::driver::table::sample()
    }

    // a stage's node named like a port of the net (the aggressors' far ends are far1 and far2)
    // ties the stage to the net; this happened once and moved a glitch by 29 mV
    #[test]
    fn stage_nodes_never_meet_the_nets_or_the_drivers_nodes() {
        let build = std::env::temp_dir().join(format!("varcx-stage-nodes-{}", std::process::id()));
        let mut taken = vec!["0".to_string(), "port0".to_string()];
        for k in 1..=4 {
            taken.push(format!("pin{k}"));
        }
        for wire in 0..=2 {
            taken.extend([format!("port{wire}"), format!("far{wire}"), format!("in{wire}"), format!("sense{wire}")]);
        }
        for slot in 0..4 {
            let stage = Receiver::capacitance("SINK", slot, "tt", 0.7, 0.5e-15).unwrap();
            let (_, lines) = receiver_lines(&build, &stage).unwrap();
            let k = slot + 1;
            for line in lines.lines() {
                let nodes: Vec<&str> = line
                    .split(|c: char| c.is_whitespace() || "()%,=*-/".contains(c))
                    .filter(|word| !word.is_empty())
                    .collect();
                for node in nodes.iter().skip(1) {
                    let shared = *node == format!("pin{k}") || *node == "0";
                    assert!(shared || !taken.contains(&node.to_string()), "{node} in: {line}");
                }
            }
        }
        std::fs::remove_dir_all(&build).ok();
    }

    #[test]
    fn the_file_lays_x_along_each_row_and_reads_back() {
        let text = table_file(&table(), "t");
        let lines: Vec<&str> = text.lines().filter(|line| !line.starts_with('*')).collect();
        assert_eq!(lines[0], "4");
        assert_eq!(lines[1], "4");
        // the first row is y = -0.5 with x running along it
        let first: Vec<f64> = lines[4].split_whitespace().map(|word| word.parse().unwrap()).collect();
        assert_eq!(first, vec![1.0, -1.0, 0.3, 9.0]);
        assert_eq!(read_table_file(&text).unwrap(), table());
    }

    #[test]
    fn a_garbled_or_short_file_fails() {
        let text = table_file(&table(), "t");
        let short: String = text.lines().take(text.lines().count() - 1).map(|line| format!("{line}\n")).collect();
        assert!(read_table_file(&short).unwrap_err().to_string().contains("3 lines of values for 4 rows"));
        let long = format!("{text}1 2 3 4\n");
        assert!(read_table_file(&long).is_err());
        assert!(read_table_file(&text.replacen("3.500000000000e0", "three", 1)).is_err());
        assert!(read_table_file(&text.replacen("4\n", "5\n", 1)).is_err());
        assert!(read_table_file("").is_err());
    }

    #[test]
    fn agreement_just_inside_and_just_outside_the_bounds() {
        let row = |ours: f64, ngspice: f64, time: bool| Row {
            net: "n".into(),
            case: "c",
            figure: "f".into(),
            ours,
            ngspice,
            time,
        };
        assert!(row(30.49e-12, 30e-12, true).agrees());
        assert!(!row(30.51e-12, 30e-12, true).agrees());
        assert!(row(29.51e-12, 30e-12, true).agrees());
        assert!(!row(29.49e-12, 30e-12, true).agrees());
        assert!(row(-0.1009, -0.1, false).agrees());
        assert!(!row(-0.1011, -0.1, false).agrees());
        assert!(!row(f64::NAN, -0.1, false).agrees());
        let (text, misses) = super::table(&[row(30.2e-12, 30e-12, true), row(0.1012, 0.1, false)]);
        assert_eq!(text.lines().count(), 4);
        assert_eq!(misses.len(), 1);
        assert!(misses[0].contains("1.200 mV"), "{}", misses[0]);
    }

    #[test]
    fn the_cases_hold_two_edges_and_two_glitches_past_the_rails() {
        let found = cases(2);
        assert_eq!(found.len(), 4);
        assert!(found.iter().filter(|case| matches!(case.stimulus.victim, Victim::Hold { .. })).count() == 2);
        assert!(found[2].stimulus.activities.iter().all(|activity| *activity == Activity::Against));
    }
}
