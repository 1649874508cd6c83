// Pin capacitance, leakage and energy of BUFx4 at tt, each against a second simulation of another kind

use std::path::PathBuf;
use varcx::charlib::{self, Setup, cells};
use varcx::kit::{Corner, Kit};
use varcx::spice::{Deck, Runner, render};

/// Agreement asked of every figure here; a factor of 2 or a swapped edge is far outside it.
const TOLERANCE: f64 = 0.05;

const CELL: &str = "BUFx4_ASAP7_75t_R";

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn setup(name: &str) -> (Setup, Runner) {
    let kit = Kit::locate("asap7").expect("the asap7 kit must be installed for this test");
    let build = scratch(name);
    let setup = Setup::new(kit, Corner::Tt, &[CELL.to_string()], &build).unwrap();
    let runner = Runner::new(&build, 2).unwrap();
    (setup, runner)
}

fn case(name: &str) -> String {
    std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)).unwrap()
}

fn common(setup: &Setup) -> Vec<(&'static str, String)> {
    let bench = setup.bench(CELL).unwrap();
    vec![
        ("cell", CELL.to_string()),
        ("model", bench.model.display().to_string()),
        ("netlist", bench.netlist.display().to_string()),
        ("osdi", bench.osdi.display().to_string()),
        ("temp", bench.temperature.to_string()),
        ("vdd", bench.vdd.to_string()),
        ("ports", "vss vdd a y".to_string()),
    ]
}

fn close(what: &str, ours: f64, check: f64) {
    let error = (ours - check).abs() / check.abs();
    assert!(error <= TOLERANCE, "{what}: ours {ours:e}, second simulation {check:e}, {:.2}% apart", 100.0 * error);
    eprintln!("{what}: ours {ours:e}, second simulation {check:e}, {:.2}% apart", 100.0 * error);
}

#[test]
fn input_capacitance_against_small_signal_admittance() {
    let (setup, runner) = setup("crosscheck-capacitance");
    let bench = setup.bench(CELL).unwrap();
    let pin_case = &cells::BUFX4.pin_cases[0];
    let plan = charlib::pin_plan(bench, pin_case, &[20e-12], setup.axes.loads[0]).unwrap();
    let measured = runner.run(&bench.deck(&plan, "check-pin-a").unwrap()).unwrap();
    let result = charlib::pin_case_result(bench, pin_case, &plan, &measured).unwrap();
    let (rise, fall) = (result.rise, result.fall);

    // 5 mV steps across the swing
    let steps = (bench.vdd / 5e-3).round() as usize;
    let mut points = String::new();
    let mut expects = Vec::new();
    for k in 0..=steps {
        let level = bench.vdd * k as f64 / steps as f64;
        points.push_str(&format!(
            "alter vin dc={level:e}\nac lin 1 1meg 1meg\nlet c{k} = -imag(i(vin))/(2*pi*1e6)\nprint c{k}\n"
        ));
        expects.push(format!("c{k}"));
    }
    let mut values = common(&setup);
    values.extend([
        ("pin", "A".to_string()),
        ("node", "a".to_string()),
        ("held", String::new()),
        ("loads", format!("cload y 0 {:e}", setup.axes.loads[0])),
        ("points", points),
    ]);
    let text = render(&case("pincap_ac.sp"), "pincap_ac.sp", &values).unwrap();
    let sweep = runner.run(&Deck { name: "check-pin-a-ac".into(), text, expects, raw: None }).unwrap();
    let capacitance: Vec<f64> = (0..=steps).map(|k| sweep[&format!("c{k}")]).collect();
    let step = bench.vdd / steps as f64;
    let charge: f64 = capacitance.windows(2).map(|pair| 0.5 * (pair[0] + pair[1]) * step).sum();
    close("A rise capacitance", rise, charge / bench.vdd);
    close("A fall capacitance", fall, charge / bench.vdd);
}

#[test]
fn leakage_against_a_plain_operating_point() {
    let (setup, runner) = setup("crosscheck-leakage");
    let bench = setup.bench(CELL).unwrap();
    let spec = &cells::BUFX4;
    let sequence = runner.run(&charlib::leakage_sequence_deck(bench, spec, "check-leakage").unwrap()).unwrap();
    let decks = charlib::leakage_state_decks(bench, spec, &sequence, "check-leakage").unwrap();
    let states: Vec<_> = decks.iter().map(|deck| runner.run(deck).unwrap()).collect();
    let ours = charlib::leakage_result(bench, spec, &states).unwrap();

    for (when, level) in [("!A", 0.0), ("A", bench.vdd)] {
        let mut values = common(&setup);
        values.push(("held", format!("va a 0 {level}")));
        let text = render(&case("leakage_op.sp"), "leakage_op.sp", &values).unwrap();
        let name = format!("check-leakage-op-{}", if level > 0.0 { "high" } else { "low" });
        let op = runner.run(&Deck { name, text, expects: vec!["supply".into()], raw: None }).unwrap();
        let power = -bench.vdd * op["supply"];
        let listed = ours.iter().find(|(state, _)| state == when).unwrap().1;
        close(&format!("leakage when {when}"), listed, power);
    }
}

#[test]
fn energy_against_mean_supply_current() {
    let (setup, runner) = setup("crosscheck-energy");
    let bench = setup.bench(CELL).unwrap();
    let arc = &cells::BUFX4.arcs[0];
    let side = &arc.sides[0];
    let (slew, load) = (20e-12, 1.44e-15);
    let plan = charlib::arc_plan(bench, arc, side, slew, &[load]).unwrap();
    let measured = runner.run(&bench.deck(&plan, "check-energy").unwrap()).unwrap();
    let row = charlib::arc_row(bench, arc, side, &plan, &measured).unwrap();
    let ours = row.energy_rise[0] + row.energy_fall[0];

    let period = 1e-9;
    let ramp = setup.header.ramp_rise(slew);
    let mut values = common(&setup);
    values.extend([
        ("node", "a".to_string()),
        ("held", String::new()),
        ("output", "y".to_string()),
        ("load", format!("{load:e}")),
        ("delay", "100p".to_string()),
        ("ramp", format!("{ramp:e}")),
        ("width", format!("{:e}", period / 2.0 - ramp)),
        ("period", format!("{period:e}")),
        ("from", format!("{:e}", 100e-12 + 3.0 * period)),
        ("stop", format!("{:e}", 100e-12 + 6.0 * period)),
        ("max_step", format!("{:e}", charlib::max_step(load))),
    ]);
    let text = render(&case("energy_cycle.sp"), "energy_cycle.sp", &values).unwrap();
    let cycle = runner
        .run(&Deck { name: "check-energy-cycle".into(), text, expects: vec!["supply".into()], raw: None })
        .unwrap();
    // leakage over a cycle is about 0.2 aJ, below 0.1% of the energy compared
    let supplied = -bench.vdd * cycle["supply"] * period;
    let internal = supplied - load * bench.vdd * bench.vdd;
    close("rise plus fall internal energy", ours, internal);
}
