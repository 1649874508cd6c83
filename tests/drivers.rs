// The current-source driver models against ngspice: the current table's signs, the step
// capacitances against AC analysis, and the sink pins against AC analysis

use anyhow::{Result, anyhow, ensure};
use std::path::PathBuf;
use std::sync::OnceLock;
use varcx::circuit::Context;
use varcx::circuit::stage::{self, Driven, Stage};
use varcx::circuit::state::States;
use varcx::driver::receiver::PinForm;
use varcx::driver::{self, Models};
use varcx::kit::{Corner, Kit};
use varcx::spice::{Deck, Runner};
use varcx::tech::Tech;

type Built = std::result::Result<(Context, Runner, Models), String>;

/// The models at tt for M5, built once for every test here, in the project's build folder, so
/// that the CI stage that benches the CI pair takes these runs from the cache.
fn models() -> Result<&'static (Context, Runner, Models)> {
    static BUILT: OnceLock<Built> = OnceLock::new();
    built_at(&BUILT, Corner::Tt)
}

/// The same at ss.
fn models_ss() -> Result<&'static (Context, Runner, Models)> {
    static BUILT: OnceLock<Built> = OnceLock::new();
    built_at(&BUILT, Corner::Ss)
}

fn built_at(cell: &'static OnceLock<Built>, corner: Corner) -> Result<&'static (Context, Runner, Models)> {
    let built = cell.get_or_init(|| {
        let build = || -> Result<(Context, Runner, Models)> {
            let kit = Kit::locate("asap7").map_err(|error| anyhow!("the asap7 kit must be installed: {error:#}"))?;
            let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build");
            std::fs::create_dir_all(&folder)?;
            let runner = Runner::new(&folder, 4)?;
            let context = Context::new(&kit, corner, &folder, Tech::read(&kit)?)?;
            let states = States::run(&context, &runner)?;
            let models = driver::build(&context, &runner, &states, &["M5".to_string()], 4)?;
            Ok((context, runner, models))
        };
        build().map_err(|error| format!("{error:#}"))
    });
    built.as_ref().map_err(|error| anyhow!("{error}"))
}

#[test]
fn the_current_table_sources_with_the_input_low_and_sinks_with_it_high() -> Result<()> {
    let (context, _, models) = models()?;
    let vdd = context.vdd;
    for cell in [&models.icg, &models.buffer] {
        let (up, _) = cell.current(0.0, 0.5 * vdd, 0.0)?;
        let (down, _) = cell.current(vdd, 0.5 * vdd, 0.0)?;
        ensure!(up > 10e-6 && down < -10e-6, "{}: {up:e} A with the input low, {down:e} A with it high", cell.cell);
        let (_, slope) = cell.current(vdd, 1.4 * vdd, 0.0)?;
        ensure!(slope < 0.0, "{}: the current does not fall as the output rises ({slope:e})", cell.cell);
    }
    // the buffer's output stage is the stronger one
    let (icg, _) = models.icg.current(vdd, 0.5 * vdd, 0.0)?;
    let (buffer, _) = models.buffer.current(vdd, 0.5 * vdd, 0.0)?;
    ensure!(buffer < icg, "BUFx4 sinks {buffer:e} A, no more than ICGx2's {icg:e} A");
    ensure!(models.icg.current(1.2 * vdd, 0.5 * vdd, 3e-12).is_err(), "a point past the input axis was taken");
    Ok(())
}

/// An AC deck of the output stage at one bias point: the output's or the stage input's source
/// carries the AC signal, and the output source's current gives the capacitance at 1 GHz.
fn ac_deck(context: &Context, stage: &Stage, v_in: f64, v_out: f64, moved_output: bool) -> Result<Deck> {
    let model = context.model.display();
    let osdi = context.osdi.display();
    let (ac_in, ac_out) = if moved_output { ("", " ac 1") } else { (" ac 1", "") };
    let nodes = stage.forced_nodes()?;
    let text = format!(
        "AC capacitance of {cell}\n.include \"{model}\"\n.include \"{netlist}\"\n.temp {temp}\n\
         vdd vdd 0 {vdd}\nvss vss 0 0\nvstage stage 0 dc {v_in}{ac_in}\nvout out 0 dc {v_out}{ac_out}\n\
         xdut {nodes} {subckt}\n.control\npre_osdi {osdi}\nset num_threads=1\nac lin 1 1e9 1e9\n\
         let cap = imag(i(vout))\nprint cap\n.endc\n.end\n",
        cell = stage.driven.cell(),
        netlist = stage.path.display(),
        temp = context.temperature,
        vdd = context.vdd,
        subckt = stage.subckt,
    );
    Ok(Deck {
        name: format!("ac-{}-{}", stage.driven.cell(), if moved_output { "out" } else { "miller" }),
        text,
        expects: vec!["cap".into()],
        raw: None,
    })
}

// A second simulation of another kind: the small-signal capacitance from AC analysis at the bias
// points of the steps, against the step's charge, within 5%
#[test]
fn step_capacitances_against_ac_analysis() -> Result<()> {
    let (context, runner, models) = models()?;
    let omega = 2.0 * std::f64::consts::PI * 1e9;
    for (driven, cell) in [(Driven::Icg, &models.icg), (Driven::Buffer, &models.buffer)] {
        let stage = stage::stage(context, driven)?;
        for moved_output in [true, false] {
            // the input low and the output high: the pull-up on, no DC current
            let (v_in, v_out) = (0.0, context.vdd);
            let values = runner.run(&ac_deck(&context, &stage, v_in, v_out, moved_output)?)?;
            let imaginary = values["cap"];
            // a rising output draws current out of its source; a rising input pushes it in
            let ac = if moved_output { -imaginary / omega } else { imaginary / omega };
            let moved = if moved_output { driver::Moved::Output } else { driver::Moved::Input };
            let (_, step) = cell
                .capacitances
                .points
                .iter()
                .find(|(bias, _)| bias.moved == moved && bias.input == v_in && (bias.output - v_out).abs() < 1e-9)
                .ok_or_else(|| anyhow!("no step at that bias"))?;
            eprintln!("{} {moved:?}: step {:.4} fF, AC {:.4} fF", cell.cell, step * 1e15, ac * 1e15);
            ensure!((step / ac - 1.0).abs() < 0.05, "{} {moved:?}: step {step:e} F against AC {ac:e} F", cell.cell);
        }
    }
    Ok(())
}

// The sink pins against AC analysis: the charge of a rising clock edge over its swing against the
// mean of the small-signal capacitance over LEVELS + 1 clock levels. The clock inverters inside
// the sinks switch near mid-rail, where the small-signal figure peaks at three to four times its
// value at the rails, so the two differ by up to 13% (tt), and the bound is 20%, which still
// catches a factor of 2.
#[test]
fn sink_pins_against_ac_analysis() -> Result<()> {
    const LEVELS: usize = 20;
    let (context, runner, models) = models()?;
    let omega = 2.0 * std::f64::consts::PI * 1e9;
    let mut includes = String::new();
    let mut sinks = String::new();
    for (slot, cell) in varcx::circuit::cells::SINKS.iter().enumerate() {
        let k = slot + 1;
        let (path, ports) = context.netlist(cell)?;
        includes.push_str(&format!(".include \"{}\"\n", path.display()));
        let (line, _) = varcx::circuit::cells::sink_instance(
            k,
            cell,
            ports,
            &format!("pin{k}"),
            &format!("d{k}"),
            &format!("out{k}"),
        )?;
        sinks.push_str(&format!("{line}\nvpin{k} pin{k} 0 dc {{clock}} ac 1\nvd{k} d{k} 0 {}\n", context.vdd));
    }
    let mut points = String::new();
    let mut expects = Vec::new();
    for level in 0..=LEVELS {
        points.push_str(&format!(
            "alterparam clock={}\nreset\nac lin 1 1e9 1e9\n",
            context.vdd * level as f64 / LEVELS as f64
        ));
        for k in 1..=4 {
            points.push_str(&format!("let pin{k}_{level} = imag(i(vpin{k}))\nprint pin{k}_{level}\n"));
            expects.push(format!("pin{k}_{level}"));
        }
        points.push_str("destroy all\n");
    }
    let text = format!(
        "AC capacitance of the sink clock pins\n.include \"{}\"\n{includes}.param clock=0\n.temp {}\nvdd vdd 0 {}\nvss vss 0 0\n{sinks}\
         .control\npre_osdi {}\nset num_threads=1\n{points}.endc\n.end\n",
        context.model.display(),
        context.temperature,
        context.vdd,
        context.osdi.display()
    );
    let values = runner.run(&Deck { name: "ac-pins".into(), text, expects, raw: None })?;
    for k in 1..=4 {
        let at = |level: usize| -values[&format!("pin{k}_{level}")] / omega;
        let sum: f64 = (0..=LEVELS).map(at).sum();
        let mean = (sum - 0.5 * (at(0) + at(LEVELS))) / LEVELS as f64;
        let edge = models.pins[k - 1][0];
        eprintln!("sink{k}: rising edge {:.4} fF, mean of AC over the swing {:.4} fF", edge * 1e15, mean * 1e15);
        ensure!((edge / mean - 1.0).abs() < 0.2, "sink{k}: edge {edge:e} F against AC {mean:e} F");
    }
    Ok(())
}

/// Each sink's stage model against its transistor pin on the fixture at 2, 6 and 20 kohm, both
/// edges, within 0.5 ps of delay and slew; and its inverter pulls the internal node up with the
/// pin low and down with it high.
#[test]
fn every_sink_stage_matches_its_transistor_pin_on_the_fixture_at_tt() -> Result<()> {
    let (context, _, models) = models()?;
    let vdd = context.vdd;
    ensure!(models.receivers.len() == 4, "{} sink stages", models.receivers.len());
    ensure!(models.fixture.len() == 4 * 3 * 2, "{} fixture rows", models.fixture.len());
    for row in &models.fixture {
        eprintln!(
            "sink{} {:.0} kohm {}: delay {:+.3} ps, slew {:+.3} ps",
            row.slot + 1,
            row.resistance / 1e3,
            row.direction.name(),
            row.delay_error() * 1e12,
            row.slew_error() * 1e12
        );
    }
    let misses = models.fixture_misses();
    ensure!(misses.is_empty(), "{}", misses.join("\n"));
    for stage in &models.receivers {
        let up = stage.current.value(0.0, 0.5 * vdd).map_err(|outside| anyhow!("{outside:?}"))?;
        let down = stage.current.value(vdd, 0.5 * vdd).map_err(|outside| anyhow!("{outside:?}"))?;
        ensure!(
            up > 1e-6 && down < -1e-6,
            "sink{}: {up:e} A with the pin low, {down:e} A with it high",
            stage.slot + 1
        );
    }
    Ok(())
}

/// The capacitance decks' second form is the first without the node shunt: the same guesses,
/// bias points and measurements, and a header that says when it runs.
#[test]
fn the_second_form_of_a_capacitance_deck_drops_only_the_shunt() -> Result<()> {
    let (context, runner, _) = models()?;
    let states = States::run(context, runner)?;
    let stage = driver::receiver::receiver_stage(context, 2)?;
    let (decks, _) = driver::receiver::cap_decks(context, &stage, &states)?;
    let retries = driver::receiver::retry_decks(context, &stage, &states)?;
    ensure!(decks.len() == 3 && retries.len() == 3, "{} decks, {} second forms", decks.len(), retries.len());
    let body = |text: &str| -> Vec<String> {
        text.lines()
            .skip(1)
            .filter(|line| !line.starts_with('*'))
            .map(|line| line.replace(" rshunt=1e12", ""))
            .collect()
    };
    for (deck, retry) in decks.iter().zip(&retries) {
        ensure!(retry.name == format!("{}-unshunted", deck.name), "{} against {}", retry.name, deck.name);
        ensure!(retry.expects == deck.expects, "{}: other measurements", retry.name);
        ensure!(deck.text.contains("\n.options method=gear reltol=1e-4 itl1=500 rshunt=1e12\n"), "{}", deck.name);
        ensure!(!retry.text.contains("rshunt"), "{}", retry.name);
        ensure!(retry.text.contains("At tt\n* and ss it runs only where that deck"), "{}", retry.name);
        ensure!(body(&deck.text) == body(&retry.text), "{}: other lines than the shunt", retry.name);
    }
    ensure!(decks[0].text.contains(".nodeset") && !decks[1].text.contains(".nodeset"));
    Ok(())
}

/// At ss the stages of one inverter of SDFHx1 and DFFHQNx2 miss the fixture on the 20 kohm falling
/// edge, so those two sinks have the two-inverter stage, which must match their transistor pins
/// on every row; the other two keep the stage of one inverter.
#[test]
fn the_two_inverter_stages_match_their_transistor_pins_on_the_fixture_at_ss() -> Result<()> {
    let (_, _, models) = models_ss()?;
    ensure!(models.two_inverter_unmeasured.is_empty(), "{}", models.unmeasured_stages().join("\n"));
    let slots: Vec<usize> = models.two_inverter.iter().map(|stage| stage.slot).collect();
    ensure!(slots == [2, 3], "two-inverter stages at sinks {slots:?}");
    ensure!(models.two_inverter_fixture.len() == 2 * 3 * 2, "{} rows", models.two_inverter_fixture.len());
    for row in &models.two_inverter_fixture {
        eprintln!(
            "sink{} {:.0} kohm {}: delay {:+.3} ps, slew {:+.3} ps",
            row.slot + 1,
            row.resistance / 1e3,
            row.direction.name(),
            row.delay_error() * 1e12,
            row.slew_error() * 1e12
        );
    }
    let misses = models.fixture_misses();
    ensure!(misses.is_empty(), "{}", misses.join("\n"));
    let forms: Vec<PinForm> = models.pin_models()?.iter().map(|pin| pin.form).collect();
    ensure!(forms == [PinForm::Stage, PinForm::Stage, PinForm::TwoStage, PinForm::TwoStage], "{forms:?}");
    Ok(())
}
