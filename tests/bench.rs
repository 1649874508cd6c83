// The testbench: measurement code on recorded ngspice output, the search on unequal aggressors in
// both orders and against a two-dimensional scan, R3 in ngspice and the model, the model against
// a linear ngspice run, the operating point, and the sense check

use anyhow::{Context as _, Result, ensure};
use std::path::PathBuf;
use varcx::bench::deck::Point;
use varcx::bench::measure::{self, hold_result, switch_result};
use varcx::bench::model::{Drive, DriverSet, Engine, NetModel, Stimulus};
use varcx::bench::pattern::{Activity, Direction, Family, Victim};
use varcx::bench::run::{ModelObjective, model_figure};
use varcx::bench::search::{self, Figure, Objective};
use varcx::circuit::state::Setup;
use varcx::kit::{Corner, Kit};
use varcx::network::{Network, Role};
use varcx::reduce::read_case;
use varcx::reduce::response::Thresholds;
use varcx::spice::output::read_values;
use varcx::spice::{Deck, Measurements, Runner};
use varcx::tech::Tech;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn kit() -> Kit {
    Kit::locate("asap7").expect("the asap7 kit must be installed for this test")
}

fn thresholds() -> [Thresholds; 2] {
    let header = kit().header(Corner::Tt).unwrap();
    [Thresholds::rise(&header), Thresholds::fall(&header)]
}

/// Drivers fitted on M5 at tt (`varcx bench`, run of 2026-12-19).
fn drivers() -> DriverSet {
    let drive =
        |offset: f64, ramp: f64, resistance: f64| Drive { offset: offset * 1e-12, ramp: ramp * 1e-12, resistance };
    DriverSet {
        icg: [drive(13.55, 22.41, 1581.0), drive(13.86, 18.75, 1156.0)],
        buffer: [drive(19.38, 19.88, 799.0), drive(22.47, 19.87, 592.0)],
    }
}

fn model(name: &str) -> NetModel {
    NetModel::new(read_case(&case(&format!("{name}.sp"))).unwrap(), 0.7, thresholds(), Engine::Thevenin(drivers()))
        .unwrap()
}

// Measurement code on recorded ngspice output

const INVERTED: [bool; 4] = [true, false, true, true];
const VDD: f64 = 0.7;
const PS: f64 = 1e-12;

fn recorded(name: &str) -> Measurements {
    read_values(&std::fs::read_to_string(case(name)).unwrap()).unwrap()
}

fn rise_setup() -> Setup {
    Setup { victim: Victim::Switch(Direction::Rise), stored: false }
}

fn point(clock: f64, stop: f64) -> Point {
    let stimulus =
        Stimulus { victim: Victim::Switch(Direction::Rise), activities: vec![Activity::Against], skews: vec![0.0] };
    Point { stimulus, clock, stop }
}

fn first_point() -> Point {
    point(5.125058e-11, 3.484976e-10)
}

#[test]
fn recorded_rise_point_gives_its_figures() {
    let values = recorded("bench_push_out_rise.txt");
    let result = switch_result(&values, 0, &first_point(), &rise_setup(), INVERTED, VDD, 1.0).unwrap();
    assert_eq!(result.crossings, [1, 1, 1, 1]);
    assert!(result.clk_out.is_some());
    // the delay is the last crossing less the clock's, and the wire adds along the net
    for k in 0..4 {
        assert!(result.clk_pin[k] > result.clk_gclk);
        assert!((result.clk_pin[k] - result.clk_gclk - result.gclk_pin[k]).abs() < 0.05e-12, "sink{}", k + 1);
    }
    assert!(result.clk_pin.windows(2).all(|pair| pair[1] > pair[0]));
    for index in 1..5 {
        let stops = [3.407224e-10, 3.342470e-10, 3.388220e-10, 3.465972e-10];
        let clocks = [4.347539e-11, 3.570020e-11, 3.250000e-11, 3.250000e-11];
        switch_result(&values, index, &point(clocks[index - 1], stops[index - 1]), &rise_setup(), INVERTED, VDD, 1.0)
            .unwrap();
    }
}

#[test]
fn settled_pin_and_moved_output_just_past_their_limits() {
    let mut values = recorded("bench_push_out_rise.txt");
    let limit = measure::SETTLED_SHARE * VDD;
    values.insert("p0_end_pin4".into(), VDD - limit * 0.999);
    assert!(switch_result(&values, 0, &first_point(), &rise_setup(), INVERTED, VDD, 1.0).is_ok());
    values.insert("p0_end_pin4".into(), VDD - limit * 1.001);
    let error = switch_result(&values, 0, &first_point(), &rise_setup(), INVERTED, VDD, 1.0).unwrap_err();
    assert!(error.to_string().contains("not settled"), "{error}");

    // sink4's output is QN, so capturing 1 leaves it low
    let mut values = recorded("bench_push_out_rise.txt");
    values.insert("p0_end_out4".into(), limit * 1.001);
    assert!(switch_result(&values, 0, &first_point(), &rise_setup(), INVERTED, VDD, 1.0).is_err());
    values.insert("p0_end_out4".into(), limit * 0.999);
    assert!(switch_result(&values, 0, &first_point(), &rise_setup(), INVERTED, VDD, 1.0).is_ok());
}

#[test]
fn an_output_that_starts_off_its_stored_value_fails() {
    // stored 0: sink2's Q starts low, the QN outputs high
    let limit = measure::SETTLED_SHARE * VDD;
    let hold = Setup { victim: Victim::Hold { high: false }, stored: false };
    for (file, setup) in [("bench_push_out_rise.txt", rise_setup()), ("bench_glitch_low.txt", hold)] {
        let run = |values: &Measurements| match setup.victim {
            Victim::Switch(_) => switch_result(values, 0, &first_point(), &setup, INVERTED, VDD, 1.0).map(|_| ()),
            Victim::Hold { .. } => hold_result(values, 0, &setup, INVERTED, VDD).map(|_| ()),
        };
        let mut values = recorded(file);
        assert!(run(&values).is_ok());
        values.insert("p0_start_out2".into(), limit * 0.999);
        values.insert("p0_start_out3".into(), VDD - limit * 0.999);
        assert!(run(&values).is_ok());
        values.insert("p0_start_out3".into(), VDD - limit * 1.001);
        let error = run(&values).unwrap_err();
        assert!(error.to_string().contains("sink3 output starts"), "{error}");
        values.insert("p0_start_out3".into(), VDD);
        values.insert("p0_start_out2".into(), limit * 1.001);
        assert!(run(&values).is_err());
        values.remove("p0_start_out2");
        assert!(run(&values).is_err());
    }
}

#[test]
fn a_crossing_past_the_window_end_fails() {
    let values = recorded("bench_push_out_rise.txt");
    let delay = values["p0_clk_pin4"];
    let clock = first_point().clock;
    assert!(
        switch_result(&values, 0, &point(clock, clock + delay * 1.001), &rise_setup(), INVERTED, VDD, 1.0).is_err()
    );
    // the slew of sink4 is the longest figure of this point
    let longest = values["p0_slew4"].max(values["p0_clk_out4"]);
    assert!(
        switch_result(&values, 0, &point(clock, clock + longest * 1.001), &rise_setup(), INVERTED, VDD, 1.0).is_ok()
    );
}

#[test]
fn crossing_counts_must_be_whole_and_at_least_one() {
    let mut values = recorded("bench_push_out_rise.txt");
    values.insert("p0_cross2".into(), 3.0 + 0.9e-6);
    values.insert("p0_dip2".into(), 4e-3);
    let result = switch_result(&values, 0, &first_point(), &rise_setup(), INVERTED, VDD, 1.0).unwrap();
    assert_eq!(result.crossings[1], 3);
    assert_eq!(result.dips[1], 4e-3);
    values.insert("p0_cross2".into(), 3.0 + 1.1e-6);
    assert!(switch_result(&values, 0, &first_point(), &rise_setup(), INVERTED, VDD, 1.0).is_err());
    values.insert("p0_cross2".into(), 0.0);
    assert!(switch_result(&values, 0, &first_point(), &rise_setup(), INVERTED, VDD, 1.0).is_err());
}

#[test]
fn a_dip_must_agree_with_the_crossing_count() {
    let values = recorded("bench_push_out_rise.txt");
    let run = |values: &Measurements| switch_result(values, 0, &first_point(), &rise_setup(), INVERTED, VDD, 1.0);
    // three crossings with no dip, one crossing with a dip, a negative or a missing dip
    for (cross, dip) in [(3.0, Some(0.0)), (1.0, Some(1e-6)), (1.0, Some(-1e-6)), (1.0, None)] {
        let mut changed = values.clone();
        changed.insert("p0_cross3".into(), cross);
        match dip {
            Some(dip) => changed.insert("p0_dip3".into(), dip),
            None => changed.remove("p0_dip3"),
        };
        assert!(run(&changed).is_err(), "{cross} crossings with a dip of {dip:?} were taken");
    }
    assert!(run(&values).is_ok());
}

#[test]
fn missing_or_garbled_values_fail() {
    let values = recorded("bench_push_out_rise.txt");
    let mut no_output = values.clone();
    no_output.remove("p0_clk_out2");
    assert!(switch_result(&no_output, 0, &first_point(), &rise_setup(), INVERTED, VDD, 1.0).is_err());
    let mut missing = values.clone();
    missing.remove("p0_gclk_pin3");
    let error = switch_result(&missing, 0, &first_point(), &rise_setup(), INVERTED, VDD, 1.0).unwrap_err();
    assert!(error.to_string().contains("p0_gclk_pin3"), "{error}");
    assert!(switch_result(&values, 7, &first_point(), &rise_setup(), INVERTED, VDD, 1.0).is_err());
    let mut garbled = values.clone();
    garbled.insert("p0_clk_pin1".into(), f64::NAN);
    assert!(switch_result(&garbled, 0, &first_point(), &rise_setup(), INVERTED, VDD, 1.0).is_err());
    let text = std::fs::read_to_string(case("bench_push_out_rise.txt")).unwrap();
    assert!(
        read_values(&text.replace("p0_cross1 = 1.000000e+00", "p0_cross1 = 1.0e+00\np0_cross1 = 2.0e+00")).is_err()
    );
    assert!(
        switch_result(
            &values,
            0,
            &first_point(),
            &Setup { victim: Victim::Hold { high: false }, stored: false },
            INVERTED,
            VDD,
            1.0
        )
        .is_err()
    );
}

#[test]
fn a_falling_edge_that_clocks_a_sink_is_a_finding() {
    // the rising-edge recording read as a falling edge: pins and outputs at the other rail
    let mut values = recorded("bench_push_out_rise.txt");
    let fall = Setup { victim: Victim::Switch(Direction::Fall), stored: false };
    let limit = measure::SETTLED_SHARE * VDD;
    for k in 1..=4 {
        values.insert(format!("p0_end_pin{k}"), 0.0);
        values.insert(format!("p0_end_out{k}"), if INVERTED[k - 1] { VDD } else { 0.0 });
    }
    values.remove("p0_clk_out1");
    assert!(switch_result(&values, 0, &first_point(), &fall, INVERTED, VDD, 1.0).unwrap().false_clocks.is_empty());
    // sink3's output is QN and holds 1; just past the limit it has been clocked
    values.insert("p0_end_out3".into(), VDD - limit * 0.999);
    assert!(switch_result(&values, 0, &first_point(), &fall, INVERTED, VDD, 1.0).unwrap().false_clocks.is_empty());
    values.insert("p0_end_out3".into(), VDD - limit * 1.001);
    assert_eq!(switch_result(&values, 0, &first_point(), &fall, INVERTED, VDD, 1.0).unwrap().false_clocks, vec![3]);
}

#[test]
fn recorded_glitch_point_and_a_false_clock() {
    let values = recorded("bench_glitch_low.txt");
    let setup = Setup { victim: Victim::Hold { high: false }, stored: false };
    let result = hold_result(&values, 0, &setup, INVERTED, VDD).unwrap();
    assert!((result.peaks[4] - 0.1020942).abs() < 1e-9);
    assert!((result.widths[0] - 3.010438e-11).abs() < 1e-18);
    assert!(result.false_clocks.is_empty());
    // the same excursion measured from the high rail
    let high = Setup { victim: Victim::Hold { high: true }, stored: false };
    let mut from_high = values.clone();
    from_high.insert("p0_top4".into(), VDD);
    from_high.insert("p0_bottom4".into(), VDD - 0.1020942);
    for k in 1..=4 {
        from_high.insert(format!("p0_end_pin{k}"), VDD);
    }
    assert!((hold_result(&from_high, 0, &high, INVERTED, VDD).unwrap().peaks[4] - 0.1020942).abs() < 1e-9);

    // the larger excursion wins, in both orders, and one past the victim's own rail is negative
    let mut both = values.clone();
    both.insert("p0_top1".into(), 0.03);
    both.insert("p0_bottom1".into(), -0.05);
    assert!((hold_result(&both, 0, &setup, INVERTED, VDD).unwrap().peaks[1] + 0.05).abs() < 1e-12);
    both.insert("p0_top1".into(), 0.05);
    both.insert("p0_bottom1".into(), -0.03);
    assert!((hold_result(&both, 0, &setup, INVERTED, VDD).unwrap().peaks[1] - 0.05).abs() < 1e-12);

    let limit = measure::SETTLED_SHARE * VDD;
    let mut flipped = values.clone();
    // sink2's output is Q, which holds 0
    flipped.insert("p0_end_out2".into(), limit * 0.999);
    assert!(hold_result(&flipped, 0, &setup, INVERTED, VDD).unwrap().false_clocks.is_empty());
    flipped.insert("p0_end_out2".into(), limit * 1.001);
    assert_eq!(hold_result(&flipped, 0, &setup, INVERTED, VDD).unwrap().false_clocks, vec![2]);
    let mut odd = values.clone();
    odd.insert("p0_halves3".into(), 1.0);
    assert!(hold_result(&odd, 0, &setup, INVERTED, VDD).is_err());
    odd.insert("p0_halves3".into(), 3.0);
    assert!(hold_result(&odd, 0, &setup, INVERTED, VDD).is_err());
    odd.insert("p0_halves3".into(), 4.0);
    assert_eq!(hold_result(&odd, 0, &setup, INVERTED, VDD).unwrap().halves[3], 4);
    let mut missing = values;
    missing.remove("p0_width2");
    assert!(hold_result(&missing, 0, &setup, INVERTED, VDD).is_err());
}

#[test]
fn worst_figure_in_both_orders() {
    assert_eq!(measure::worst(&[1.0, -3.0, 2.0]).unwrap(), (1, -3.0));
    assert_eq!(measure::worst(&[2.0, -3.0, 1.0]).unwrap(), (1, -3.0));
    assert_eq!(measure::worst(&[-3.0, 1.0, 2.0]).unwrap(), (0, -3.0));
    assert_eq!(measure::worst(&[2.0, 1.0, -3.0]).unwrap(), (2, -3.0));
    // first on a tie
    assert_eq!(measure::worst(&[2.0, -2.0]).unwrap(), (0, 2.0));
    assert!(measure::worst(&[1.0, f64::NAN]).is_err());
    assert!(measure::worst(&[]).is_err());
}

// The search

fn bump(x: f64, centre: f64, height: f64, width: f64) -> f64 {
    height * (-((x - centre) / width).powi(2)).exp()
}

#[test]
fn line_search_finds_a_peak_in_sixteen_evaluations() {
    for centre in [-37.0, 3.0, 61.0, 100.0] {
        let mut calls = 0;
        let ((x, figure), seen) = search::line(
            &mut |x| {
                calls += 1;
                Ok(Figure {
                    values: vec![bump(x, centre, 5.0, 30.0), 0.5],
                    times: vec![0.0, 0.0],
                    crossings: Vec::new(),
                })
            },
            -100.0,
            100.0,
        )
        .unwrap();
        assert_eq!(calls, search::LINE);
        assert_eq!(seen.len(), search::LINE);
        assert!((x - centre).abs() < 1.5, "centre {centre}: found {x}");
        assert!((figure.size().unwrap() - 5.0).abs() < 0.01);
    }
    assert!(
        search::line(&mut |_| Ok(Figure { values: vec![1.0], times: vec![0.0], crossings: Vec::new() }), 1.0, 0.0)
            .is_err()
    );
    assert!(
        search::line(&mut |_| Ok(Figure { values: vec![f64::NAN], times: vec![0.0], crossings: Vec::new() }), 0.0, 1.0)
            .is_err()
    );
}

/// A push-out that grows towards a jump at `edge`, where a third crossing stops, and is small
/// past it; the side of the jump is chosen by `rising`.
fn jumping(x: f64, edge: f64, rising: bool) -> Figure {
    let before = if rising { x < edge } else { x > edge };
    let (value, count) = if before { (10.0 + 20.0 / (1.0 + (x - edge).abs()), 3) } else { (1.0, 1) };
    Figure { values: vec![0.5, value], times: vec![0.0, 0.0], crossings: vec![1, count] }
}

#[test]
fn the_line_search_bisects_a_jump_of_the_last_crossing_on_either_side() {
    for rising in [true, false] {
        for edge in [-23.3, 41.7] {
            let ((x, figure), seen) = search::line(&mut |x| Ok(jumping(x, edge, rising)), -100.0, 100.0).unwrap();
            // the sixteen evaluations, then the bisection
            assert_eq!(seen.len(), search::LINE + search::JUMP_STEPS, "edge {edge}");
            assert_eq!(figure.crossings[1], 3);
            let step = 200.0 / 8.0 / 2f64.powi(search::JUMP_STEPS as i32);
            assert!((x - edge).abs() < 2.0 * step, "edge {edge}, rising {rising}: {x}");
            assert!(figure.values[1] > 29.0);
        }
    }
    // a smooth figure has no jump and keeps its sixteen evaluations
    let (_, seen) = search::line(
        &mut |x| Ok(Figure { values: vec![bump(x, 3.0, 5.0, 30.0)], times: vec![0.0], crossings: vec![1] }),
        -100.0,
        100.0,
    )
    .unwrap();
    assert_eq!(seen.len(), search::LINE);
}

#[test]
fn jumps_are_found_beside_the_best_point_at_its_worst_place() {
    let figure = |value: f64, counts: [usize; 2]| Figure {
        values: vec![0.1, value],
        times: vec![0.0, 0.0],
        crossings: counts.to_vec(),
    };
    // the neighbours' counts differ only at the other place: no jump
    let points = vec![(0.0, figure(5.0, [1, 3])), (1.0, figure(9.0, [1, 3])), (2.0, figure(4.0, [3, 3]))];
    assert!(search::jumps(&points).unwrap().is_empty());
    // a jump on either side, in both orders of the points
    let mut points = vec![(0.0, figure(5.0, [1, 1])), (1.0, figure(9.0, [1, 3])), (2.0, figure(4.0, [1, 3]))];
    for _ in 0..2 {
        let found = search::jumps(&points).unwrap();
        assert_eq!(found, vec![search::Jump { inside: 1.0, outside: 0.0, place: 1, count: 3 }]);
        points.reverse();
    }
    points[2].1 = figure(4.0, [1, 1]);
    assert_eq!(search::jumps(&points).unwrap().len(), 2);
    // a held victim's figures carry no crossings
    let held = vec![(0.0, Figure { values: vec![1.0], times: vec![0.0], crossings: Vec::new() })];
    assert!(search::jumps(&held).unwrap().is_empty());
    let garbled = vec![(0.0, Figure { values: vec![f64::NAN], times: vec![0.0], crossings: vec![1] })];
    assert!(search::jumps(&garbled).is_err());
}

#[test]
fn fixed_skews_keep_apart_from_the_search() {
    use varcx::bench::run::{APART, FIXED, NUDGE, fixed_skews};
    let window = (-80.0 * PS, 80.0 * PS);
    let first = window.0 + FIXED[0] * (window.1 - window.0);
    // aggressor 2 switches, aggressor 1 is quiet and keeps its skew
    let base = vec![7.0 * PS, 0.0];
    let at = |visited: Vec<Vec<f64>>| fixed_skews(&base, &[1], &visited, window).unwrap();
    let untouched = at(Vec::new());
    assert_eq!(untouched.len(), 3);
    assert!((untouched[0][1] - first).abs() < 1e-18 && untouched[0][0] == 7.0 * PS);
    // a visited point just past APART leaves it; one just inside moves it by NUDGE
    assert!((at(vec![vec![0.0, first + 1.001 * APART]])[0][1] - first).abs() < 1e-18);
    assert!((at(vec![vec![0.0, first + 0.999 * APART]])[0][1] - first - NUDGE).abs() < 1e-18);
    // the quiet aggressor's skew does not count, in either order of the visited points
    let apart = vec![vec![50.0 * PS, first + 0.5 * NUDGE], vec![0.0, first]];
    let mut reversed = apart.clone();
    reversed.reverse();
    assert_eq!(at(apart)[0], at(reversed)[0]);
    // no room within the nudges, or a garbled window, fails
    let crowded: Vec<Vec<f64>> = (0..40).map(|k| vec![0.0, first + k as f64 * 0.5 * NUDGE]).collect();
    assert!(fixed_skews(&base, &[1], &crowded, window).is_err());
    assert!(fixed_skews(&base, &[1], &[], (f64::NAN, 1.0 * PS)).is_err());
    assert!(fixed_skews(&base, &[1], &[], (1.0 * PS, 1.0 * PS)).is_err());
}

/// The net with its aggressors exchanged: ports, wires and couplings follow their aggressor.
fn exchanged(network: &Network) -> Network {
    let mut swapped = network.clone();
    swapped.name = format!("{}_exchanged", network.name);
    for (role, _) in swapped.ports.iter_mut() {
        *role = match *role {
            Role::AggressorDriver(1) => Role::AggressorDriver(2),
            Role::AggressorDriver(2) => Role::AggressorDriver(1),
            Role::AggressorFar(1) => Role::AggressorFar(2),
            Role::AggressorFar(2) => Role::AggressorFar(1),
            other => other,
        };
    }
    let order = Role::order(2);
    swapped.ports.sort_by_key(|(role, _)| order.iter().position(|candidate| candidate == role));
    swapped
}

#[test]
fn unequal_aggressors_in_both_orders() -> Result<()> {
    let network = read_case(&case("M3_L50_S1p0_1p5_A2.sp"))?;
    let forward = NetModel::new(network.clone(), 0.7, thresholds(), Engine::Thevenin(drivers()))?;
    let backward = NetModel::new(exchanged(&network), 0.7, thresholds(), Engine::Thevenin(drivers()))?;
    let forward_objective = ModelObjective::new(&forward)?;
    let backward_objective = ModelObjective::new(&backward)?;
    for family in [Family::PushOut(Direction::Rise), Family::PullIn(Direction::Fall), Family::Glitch { high: false }] {
        let (one, all_one) = search::family(&forward_objective, family, 2)?;
        let (two, _) = search::family(&backward_objective, family, 2)?;
        let (a, b) = (one.figure.worst()?.1, two.figure.worst()?.1);
        let tolerance = if family.is_delay() { 0.05e-12 } else { 0.05e-3 };
        ensure!((a - b).abs() <= tolerance, "{}: {a:e} one way, {b:e} the other", family.name());
        let mut reversed = two.activities.clone();
        reversed.reverse();
        ensure!(one.activities == reversed, "{}: {:?} against {:?}", family.name(), one.activities, two.activities);
        // the two aggressors differ, so a pattern with one of them alone differs from its mirror
        let singles: Vec<&search::Found> = all_one
            .iter()
            .filter(|found| found.activities.iter().filter(|activity| **activity != Activity::Quiet).count() == 1)
            .collect();
        ensure!(!singles.is_empty());
        for single in &singles {
            let mut mirror = single.activities.clone();
            mirror.reverse();
            let other = singles.iter().find(|found| found.activities == mirror).context("no mirrored pattern")?;
            ensure!(
                (single.size() - other.size()).abs() > 0.1 * single.size(),
                "{:?}: {} and {}",
                single.activities,
                single.size(),
                other.size()
            );
        }
        if family.is_delay() {
            let skew = |found: &search::Found, k: usize| found.skews[k];
            ensure!(
                (skew(&one, 0) - skew(&two, 1)).abs() < 1e-12 && (skew(&one, 1) - skew(&two, 0)).abs() < 1e-12,
                "{}: skews {:?} and {:?}",
                family.name(),
                one.skews,
                two.skews
            );
        }
    }
    Ok(())
}

#[test]
fn search_matches_a_two_dimensional_scan() -> Result<()> {
    let model = model("M3_L50_S1p0_1p5_A2");
    let objective = ModelObjective::new(&model)?;
    let both = vec![Activity::Against, Activity::Against];
    let family = Family::PushOut(Direction::Rise);
    let found = search::pattern(&objective, family, &both)?;
    let (low1, high1) = objective.window(family, &both, 0)?;
    let (low2, high2) = objective.window(family, &both, 1)?;
    let steps = 16;
    let mut best = 0.0f64;
    for i in 0..=steps {
        for j in 0..=steps {
            let skews =
                [low1 + (high1 - low1) * i as f64 / steps as f64, low2 + (high2 - low2) * j as f64 / steps as f64];
            best = best.max(objective.figure(family, &both, &skews)?.size()?);
        }
    }
    ensure!(found.size() >= best - 0.05e-12, "push-out: search {:e}, scan {best:e}", found.size());

    let glitch = Family::Glitch { high: false };
    let both = vec![Activity::With, Activity::With];
    let found = search::pattern(&objective, glitch, &both)?;
    let (low, high) = objective.relative_window(glitch, &both, 0, 1)?;
    let mut best = 0.0f64;
    for j in 0..=4 * steps {
        let skews = [0.0, low + (high - low) * j as f64 / (4 * steps) as f64];
        best = best.max(objective.figure(glitch, &both, &skews)?.size()?);
    }
    ensure!(found.size() >= best - 0.05e-3, "glitch: search {:e}, scan {best:e}", found.size());
    ensure!(found.evaluations <= 2 + search::LINE);
    Ok(())
}

// The model against a linear ngspice run of the same ladder and drivers

fn linear_deck(name: &str, network: &Network, stimulus: &Stimulus, model: &NetModel, stop: f64) -> Result<Deck> {
    let path = std::fs::canonicalize(case(&format!("{}.sp", network.name)))?;
    let vdd = model.vdd;
    let mut text = format!("linear drivers on {}\n.include \"{}\"\n", network.name, path.display());
    let source = |wire: usize, drive: Drive, start: f64, levels: (f64, f64)| {
        format!(
            "vs{wire} s{wire} 0 pwl(0 {} {:e} {} {:e} {})\nr{wire} s{wire} w{wire} {}\n",
            levels.0 * vdd,
            start + drive.offset + 100e-12,
            levels.0 * vdd,
            start + drive.offset + drive.ramp + 100e-12,
            levels.1 * vdd,
            drive.resistance
        )
    };
    match stimulus.victim {
        Victim::Switch(direction) => text.push_str(&source(0, drivers().icg(direction), 0.0, direction.levels())),
        Victim::Hold { high } => {
            let level = f64::from(u8::from(high));
            let drive = drivers().icg(if high { Direction::Rise } else { Direction::Fall });
            text.push_str(&source(0, drive, 0.0, (level, level)));
        }
    }
    for k in 0..stimulus.activities.len() {
        match stimulus.aggressor_edge(k) {
            Some(edge) => text.push_str(&source(k + 1, drivers().buffer(edge), stimulus.skews[k], edge.levels())),
            None => {
                let level = f64::from(u8::from(stimulus.quiet_high()));
                let drive = drivers().buffer(if stimulus.quiet_high() { Direction::Rise } else { Direction::Fall });
                text.push_str(&source(k + 1, drive, 0.0, (level, level)));
            }
        }
    }
    let mut ports = vec!["w0".to_string()];
    ports.extend((1..=4).map(|k| format!("pin{k}")));
    for k in 1..=stimulus.activities.len() {
        ports.extend([format!("w{k}"), format!("far{k}")]);
    }
    text.push_str(&format!(
        "xnet {} {}\n.options reltol=1e-4 abstol=1e-12 vntol=1e-7\n.control\nset num_threads=1\n",
        ports.join(" "),
        network.name
    ));
    text.push_str(&format!("tran 0.05p {:e} 0 0.05p\n", stop + 100e-12));
    let expects = match stimulus.victim {
        Victim::Switch(direction) => {
            let edge = direction.name();
            let (lower, upper) = if direction == Direction::Rise { (0.1, 0.9) } else { (0.9, 0.1) };
            text.push_str(&format!("meas tran delay when v(pin4)={} {edge}=last\n", 0.5 * vdd));
            text.push_str(&format!(
                "meas tran slew trig v(pin4) val={} {edge}=last targ v(pin4) val={} {edge}=last\n",
                lower * vdd,
                upper * vdd
            ));
            vec!["delay".to_string(), "slew".into()]
        }
        Victim::Hold { .. } => {
            text.push_str("meas tran peak max v(pin4)\nlet half = peak/2\n");
            text.push_str("meas tran width trig v(pin4) val=$&half rise=1 targ v(pin4) val=$&half fall=last\n");
            vec!["peak".to_string(), "width".into()]
        }
    };
    text.push_str(".endc\n.end\n");
    Ok(Deck { name: name.into(), text, expects, raw: None })
}

fn runner(name: &str) -> Runner {
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::create_dir_all(&build).unwrap();
    Runner::new(&build, 2).unwrap()
}

/// A piecewise-linear pin that crosses 0.3 V, dips back to 0.25 V and crosses again, rising, and
/// its mirror falling: the deck's dip is 50 mV, the threshold less the lowest corner after it.
#[test]
fn the_dip_past_the_threshold_against_a_hand_calculation() -> Result<()> {
    let runner = runner("bench-dip");
    for (direction, corners, dip) in [
        (Direction::Rise, "0 0 100p 0.5 120p 0.25 160p 0.6 200p 0.7", 0.05),
        (Direction::Fall, "0 0.7 100p 0.1 120p 0.35 160p 0.05 200p 0", 0.05),
        (Direction::Rise, "0 0 100p 0.5 120p 0.32 160p 0.6 200p 0.7", 0.0),
    ] {
        let mut text = format!("dip test\nvpin pin 0 pwl({corners})\nrpin pin 0 1k\n.control\ntran 0.5p 250p\n");
        text.push_str(&varcx::bench::deck::dip_lines("dip", "v(pin)", "0.3", direction));
        text.push_str(".endc\n.end\n");
        let name = format!("dip-{}-{}", direction.name(), (dip * 1e3) as u32);
        let values = runner.run(&Deck { name, text, expects: vec!["dip".into()], raw: None })?;
        ensure!(
            (values["dip"] - dip).abs() < 0.2e-3,
            "{}: dip {} V, from the corners {dip} V",
            direction.name(),
            values["dip"]
        );
    }
    // the model's dip of the samples after the first crossing, in both directions
    let rise = [0.5, 0.25, 0.6, 0.7];
    ensure!((varcx::bench::model::dip(rise.iter().copied(), 0.3, true) - 0.05).abs() < 1e-12);
    let fall: Vec<f64> = rise.iter().map(|v| 0.7 - v).collect();
    ensure!((varcx::bench::model::dip(fall.iter().copied(), 0.4, false) - 0.05).abs() < 1e-12);
    ensure!(varcx::bench::model::dip([0.5, 0.6].into_iter(), 0.3, true) == 0.0);
    Ok(())
}

#[test]
fn model_glitch_and_push_out_against_a_linear_ngspice_run() -> Result<()> {
    let model = model("M5_L50_S1p0_A1");
    let network = model.network.clone();
    let runner = runner("bench-linear");
    let objective = ModelObjective::new(&model)?;

    // glitch at the far end, victim low, aggressor rising
    let held = Stimulus { victim: Victim::Hold { high: false }, activities: vec![Activity::With], skews: vec![0.0] };
    let waves = model.waveforms(&held)?;
    let values = runner.run(&linear_deck("glitch", &network, &held, &model, waves.stop)?)?;
    let figures = model.hold_figures(&held)?;
    ensure!((figures.peaks[4] - values["peak"]).abs() <= 1e-3, "peak {} against {}", figures.peaks[4], values["peak"]);
    ensure!(
        (figures.widths[4] - values["width"]).abs() <= 0.5e-12,
        "width {} against {}",
        figures.widths[4],
        values["width"]
    );

    // push-out at the far end, victim rising against a falling aggressor at the model's worst skew
    let quiet = Stimulus::quiet(Victim::Switch(Direction::Rise), 1);
    let worst = search::pattern(&objective, Family::PushOut(Direction::Rise), &[Activity::Against])?;
    let against =
        Stimulus { victim: Victim::Switch(Direction::Rise), activities: vec![Activity::Against], skews: worst.skews };
    let quiet_values = runner.run(&linear_deck("quiet", &network, &quiet, &model, model.waveforms(&quiet)?.stop)?)?;
    let against_values =
        runner.run(&linear_deck("against", &network, &against, &model, model.waveforms(&against)?.stop)?)?;
    let linear_push_out = against_values["delay"] - quiet_values["delay"];
    let push_out = model_figure(&model, &objective.quiet, &against)?.values[3];
    ensure!(push_out > 1e-12, "the push-out {push_out:e} is too small to test");
    ensure!((push_out - linear_push_out).abs() <= 0.2e-12, "push-out {push_out:e} against {linear_push_out:e}");
    let slew = model.switch_figures(&quiet)?.slews[3];
    ensure!((slew - quiet_values["slew"]).abs() <= 0.2e-12, "slew {slew:e} against {:e}", quiet_values["slew"]);
    Ok(())
}

// R3 in ngspice and in the model

/// Held by every test that runs decks in the project's build folder. Two such tests at once ran
/// the same driver and sink decks twice, because neither found the other's in the cache yet.
static PROJECT_BUILD: std::sync::Mutex<()> = std::sync::Mutex::new(());

fn project_build() -> std::sync::MutexGuard<'static, ()> {
    PROJECT_BUILD.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

#[test]
fn r3_three_crossings_in_ngspice_and_the_model() -> Result<()> {
    use varcx::bench::deck::BenchDeck;
    use varcx::bench::model::CurrentDrivers;
    use varcx::circuit::Context;
    use varcx::circuit::state::States;
    let kit = kit();
    let _build = project_build();
    // the project's build folder, so that the CI stage that benches the CI pair reuses the M3
    // driver models and the state runs from the cache
    let build = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build");
    std::fs::create_dir_all(&build)?;
    let runner = Runner::new(&build, 4)?;
    let context = Context::new(&kit, Corner::Tt, &build, Tech::read(&kit)?)?;
    let states = States::run(&context, &runner)?;
    let models = varcx::driver::build(&context, &runner, &states, &["M3".to_string()], 4)?;
    let path = case("M3_L200_S1p0_A2.sp");
    let network = read_case(&path)?;
    let drivers = std::sync::Arc::new(CurrentDrivers::of(&models, "M3", &network)?);
    let model = NetModel::new(network.clone(), context.vdd, context.both_thresholds(), Engine::Current(drivers))?;
    let stimulus = Stimulus {
        victim: Victim::Switch(Direction::Rise),
        activities: vec![Activity::Against, Activity::Against],
        skews: vec![150e-12, 150e-12],
    };
    let figures = model.switch_figures(&stimulus)?;
    eprintln!("model: sink4 crosses {} times, last at {:.1} ps", figures.crossings[3], figures.delays[3] * 1e12);

    let setup = Setup { victim: stimulus.victim, stored: false };
    let bench = BenchDeck { context: &context, case: &path, network: &network, setup, states: &states };
    let point = Point::new(stimulus.clone(), context.ramp(), model.waveforms(&stimulus)?.stop);
    let values = runner.run(&bench.deck("r3", std::slice::from_ref(&point))?)?;
    let result = switch_result(&values, 0, &point, &setup, context.inverted, context.vdd, 1.0).context("R3 point")?;
    eprintln!("ngspice: sink4 crosses {} times, last at {:.1} ps", result.crossings[3], result.clk_pin[3] * 1e12);
    ensure!(result.crossings[3] == 3, "ngspice: {} crossings at the DFFHQNx2 clock pin", result.crossings[3]);
    ensure!(figures.crossings[3] == 3, "model: {} crossings at the DFFHQNx2 clock pin", figures.crossings[3]);
    // the last of three crossings lies well after the quiet edge
    let quiet = model.switch_figures(&Stimulus::quiet(stimulus.victim, 2))?;
    ensure!(
        result.clk_pin[3] > quiet.delays[3] + 100e-12,
        "ngspice delay {:e} is not taken at the last crossing",
        result.clk_pin[3]
    );
    Ok(())
}

// The operating point: a point started from the state run's guesses against one that solves its
// own from the stored logic levels alone

/// `text` with every number that has an exponent (every voltage of a guess) moved to the rail
/// of its logic level.
fn to_rails(text: &str, vdd: f64) -> String {
    let chars: Vec<char> = text.chars().collect();
    let mut out = String::new();
    let mut i = 0;
    while i < chars.len() {
        let starts =
            chars[i].is_ascii_digit() && (i == 0 || !(chars[i - 1].is_ascii_alphanumeric() || chars[i - 1] == '.'));
        if !starts {
            out.push(chars[i]);
            i += 1;
            continue;
        }
        let mut end = i;
        while end < chars.len()
            && (chars[end].is_ascii_digit()
                || chars[end] == '.'
                || chars[end] == 'e'
                || (matches!(chars[end], '-' | '+') && chars[end - 1] == 'e'))
        {
            end += 1;
        }
        let token: String = chars[i..end].iter().collect();
        match token.parse::<f64>() {
            Ok(value) if token.contains('e') => out.push_str(if value >= 0.5 * vdd { "vdd" } else { "0" }),
            _ => out.push_str(&token),
        }
        i = end;
    }
    out
}

/// The deck with every `.nodeset` at the rail of its logic level, so that ngspice solves the
/// operating point from the stored state alone and not from the state run's voltages.
fn at_logic_levels(deck: &Deck, vdd: f64) -> Deck {
    let text: String = deck
        .text
        .lines()
        .map(|line| match line.strip_prefix(".nodeset ").and_then(|rest| rest.split_once('=')) {
            Some((node, value)) => format!(".nodeset {node}={{{}}}\n", to_rails(value.trim_matches(['{', '}']), vdd)),
            None => format!("{line}\n"),
        })
        .collect();
    Deck { name: format!("{}-logic", deck.name), text, expects: deck.expects.clone(), raw: None }
}

#[test]
fn rails_keep_the_expression_and_the_sign() {
    assert_eq!(to_rails("6.999998e-1", 0.7), "vdd");
    assert_eq!(to_rails("-1.2e-9", 0.7), "-0");
    assert_eq!(to_rails("3.4e-1*(1-a10/vdd)+3.6e-1*a10/vdd", 0.7), "0*(1-a10/vdd)+vdd*a10/vdd");
    assert_eq!(to_rails("1.0", 0.7), "1.0");
}

#[test]
fn state_guesses_and_logic_levels_give_the_same_point() -> Result<()> {
    use varcx::bench::deck::BenchDeck;
    use varcx::circuit::Context;
    use varcx::circuit::state::States;
    let kit = kit();
    let _build = project_build();
    let build = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build");
    let runner = Runner::new(&build, 2)?;
    let path = case("M5_L50_S1p0_A1.sp");
    let network = read_case(&path)?;
    let mut misses = Vec::new();
    for corner in [Corner::Tt, Corner::Ff] {
        let context = Context::new(&kit, corner, &build, Tech::read(&kit)?)?;
        let states = States::run(&context, &runner)?;
        let vdd = context.vdd;
        for (victim, activity) in
            [(Victim::Switch(Direction::Rise), Activity::Quiet), (Victim::Hold { high: false }, Activity::With)]
        {
            let setup = Setup { victim, stored: false };
            let bench = BenchDeck { context: &context, case: &path, network: &network, setup, states: &states };
            let stimulus = Stimulus { victim, activities: vec![activity], skews: vec![0.0] };
            let point = Point::new(stimulus, context.ramp(), 200e-12);
            let name = format!("op-{}-{}", corner.name(), setup.name());
            let guessed = bench.deck(&name, std::slice::from_ref(&point))?;
            let values = [runner.run(&guessed)?, runner.run(&at_logic_levels(&guessed, vdd))?];

            // (figure, value from the guesses, value from the logic levels), in the printed unit
            let mut figures: Vec<(String, f64, f64, &str)> = Vec::new();
            let mut add = |name: String, pair: [f64; 2], scale: f64, unit: &'static str| {
                figures.push((name, pair[0] * scale, pair[1] * scale, unit))
            };
            match victim {
                Victim::Switch(_) => {
                    let derate = context.header.slew_derate;
                    let results =
                        [0, 1].map(|run| switch_result(&values[run], 0, &point, &setup, context.inverted, vdd, derate));
                    let [guess, logic] = results.map(|result| result.expect("a switching point"));
                    add("clk_gclk".into(), [guess.clk_gclk, logic.clk_gclk], 1e12, "ps");
                    for k in 0..4 {
                        add(format!("clk_pin{}", k + 1), [guess.clk_pin[k], logic.clk_pin[k]], 1e12, "ps");
                        add(format!("gclk_pin{}", k + 1), [guess.gclk_pin[k], logic.gclk_pin[k]], 1e12, "ps");
                        add(format!("slew{}", k + 1), [guess.slews[k], logic.slews[k]], 1e12, "ps");
                        let outputs = [guess.clk_out.unwrap()[k], logic.clk_out.unwrap()[k]];
                        add(format!("clk_out{}", k + 1), outputs, 1e12, "ps");
                    }
                }
                Victim::Hold { .. } => {
                    let [guess, logic] = [0, 1]
                        .map(|run| hold_result(&values[run], 0, &setup, context.inverted, vdd).expect("a held point"));
                    for place in 0..5 {
                        add(format!("peak{place}"), [guess.peaks[place], logic.peaks[place]], 1e3, "mV");
                        add(format!("width{place}"), [guess.widths[place], logic.widths[place]], 1e12, "ps");
                    }
                }
            }
            for k in 1..=4 {
                let key = format!("p0_start_out{k}");
                add(format!("start_out{k}"), [values[0][&key], values[1][&key]], 1e3, "mV");
            }

            // the pages print ps and mV with two decimals
            for (figure, guess, logic, unit) in figures {
                let difference = guess - logic;
                eprintln!("{name} {figure}: {guess:.4} against {logic:.4} {unit}, difference {difference:+.5} {unit}");
                if difference.abs() > 0.005 {
                    misses.push(format!("{name} {figure} {difference:+.4} {unit}"));
                }
            }
        }
    }
    ensure!(misses.is_empty(), "past the print precision: {}", misses.join(", "));
    Ok(())
}

// The sense check

#[test]
fn sense_bound_just_past_each_side() {
    use varcx::sense::judge;
    assert!(judge("push_out", 10.49e-12, 10e-12).unwrap());
    assert!(!judge("push_out", 12.01e-12, 10e-12).unwrap());
    assert!(judge("push_out", 11.99e-12, 10e-12).unwrap());
    // 5% of 60 ps is 3 ps
    assert!(judge("push_out", 62.9e-12, 60e-12).unwrap());
    assert!(!judge("push_out", 63.1e-12, 60e-12).unwrap());
    assert!(!judge("push_out", -0.5e-12, 0.5e-12).unwrap());
    // a push-out reported below zero fails even where the measured one lies within the bound
    assert!(!judge("push_out", 0.9e-12, -0.8e-12).unwrap());
    assert!(!judge("pull_in", -0.9e-12, 0.8e-12).unwrap());
    assert!(judge("pull_in", -9.0e-12, -10e-12).unwrap());
    assert!(!judge("pull_in", 0.5e-12, -1.0e-12).unwrap());
    assert!(!judge("pull_in", -12.1e-12, -10e-12).unwrap());
    assert!(judge("gain", 1.0, 1.0).is_err());
    assert!(judge("push_out", f64::NAN, 1.0).is_err());
}

#[test]
fn sense_report_picks_the_worst_in_both_orders_and_refuses_garbage() -> Result<()> {
    use varcx::sense::Report;
    let entry = |figure: &str, victim: &str, value: f64| {
        format!(
            "[[delay]]\nfigure = \"{figure}\"\nvictim = \"{victim}\"\nactivities = [\"against\"]\nskews_ps = [1.0]\nsink = 4\nvalue_ps = {value}\nstop_ps = 100.0\n"
        )
    };
    let head = "net = \"n\"\ncase = \"c\"\ncorner = \"tt\"\ninput_slew_ps = 20.0\n";
    for order in [[("rise", 5.0), ("fall", 7.0)], [("fall", 7.0), ("rise", 5.0)]] {
        let mut text = head.to_string();
        for (victim, value) in order {
            text.push_str(&entry("push_out", victim, value));
            text.push_str(&entry("pull_in", victim, -value));
        }
        let report: Report = toml::from_str(&text)?;
        let (push_out, pull_in) = report.worst()?;
        ensure!(push_out.victim == "fall" && push_out.value_ps == 7.0);
        ensure!(pull_in.victim == "fall" && pull_in.value_ps == -7.0);
    }
    let only_push: Report = toml::from_str(&format!("{head}{}", entry("push_out", "rise", 1.0)))?;
    ensure!(only_push.worst().is_err());
    ensure!(
        toml::from_str::<Report>(&format!(
            "{head}{}",
            entry("push_out", "rise", 1.0).replace("sink = 4", "sink = \"four\"")
        ))
        .is_err()
    );
    ensure!(toml::from_str::<Report>(&format!("{head}extra = 1\n")).is_err());
    Ok(())
}

// Inputs: every bad net named before anything runs, training nets of any layer, and a bad net
// among good ones

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

#[test]
fn every_bad_net_is_named_before_anything_runs() -> Result<()> {
    use varcx::bench::run::load;
    let folder = scratch("bench-load");
    let good = std::fs::read_to_string(case("M5_L50_S1p0_A1.sp"))?;
    let files = [
        ("empty.sp", String::new()),
        ("garbled.sp", good.replacen("Rv3 v2 v3", "Rv3 v2", 1)),
        ("liberty.sp", "library (x) {\n  time_unit : \"1ps\";\n}\n".to_string()),
        ("M1_L50_S1p0_A1.sp", good.replace("M5_L50_S1p0_A1", "M1_L50_S1p0_A1")),
    ];
    let mut cases = vec![case("M5_L50_S1p0_A1.sp"), folder.join("missing.sp")];
    for (name, text) in &files {
        std::fs::write(folder.join(name), text)?;
        cases.push(folder.join(name));
    }
    let (loaded, failures) = load(&Tech::read(&kit())?, &cases);
    ensure!(loaded.len() == 1 && loaded[0].layer == "M5", "{} loaded", loaded.len());
    let named: Vec<&str> = failures.iter().map(|failure| failure.net.as_str()).collect();
    ensure!(named == ["missing", "empty", "garbled", "liberty", "M1_L50_S1p0_A1"], "{named:?}");
    for failure in &failures {
        ensure!(failure.text.contains(&folder.display().to_string()), "no file named: {}", failure.text);
    }
    ensure!(failures[4].text.contains("M1"), "{}", failures[4].text);
    Ok(())
}

// M4 has no committed nets: its training nets come from the platform files, under the build folder
#[test]
fn a_layer_with_no_committed_nets_is_trained() -> Result<()> {
    use varcx::bench::run::fit_layer;
    use varcx::circuit::Context;
    let kit = kit();
    let build = scratch("bench-m4");
    let runner = Runner::new(&build, 2)?;
    let context = Context::new(&kit, Corner::Tt, &build, Tech::read(&kit)?)?;
    let layer = fit_layer(&context, &runner, "M4")?;
    ensure!(layer.fits.len() == 4, "{} fits", layer.fits.len());
    for length in [20, 100, 400] {
        let name = format!("M4_L{length}_S1p0_A1.sp");
        ensure!(build.join("training").join(&name).is_file(), "{name} was not built");
        ensure!(!case(&name).exists(), "{name} was written to tests/cases");
    }
    Ok(())
}

// A bad net among good ones: the good one is benched, the bad one fails by name, both on the page.
// The good one is of the CI pair and runs in the project's build folder, so that the CI stage that
// benches the pair takes its decks from the cache.
#[test]
fn a_bad_net_among_good_ones_fails_alone() -> Result<()> {
    let _build = project_build();
    let folder = scratch("bench-among");
    let bad = folder.join("M5_L50_S1p0_A1_cut.sp");
    let good = std::fs::read_to_string(case("M5_L50_S1p0_A1.sp"))?;
    std::fs::write(&bad, good.replacen("Rv3 v2 v3", "Rv3 v2", 1))?;
    let page = folder.join("page.md");
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_varcx"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["bench", "tests/cases/M5_L50_S1p0_A1.sp"])
        .arg(&bad)
        .args(["--corner", "tt", "--jobs", "4", "--write"])
        .arg(&page)
        .output()?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    ensure!(!output.status.success(), "the bench passed with a bad net:\n{stdout}");
    ensure!(stdout.contains("bench at tt: 1 of 2 nets done, 1 failed"), "{stdout}\n{stderr}");
    ensure!(stdout.contains(&format!("FAILED M5_L50_S1p0_A1_cut at tt: {}", bad.display())), "{stdout}");
    let text = std::fs::read_to_string(&page)?;
    ensure!(text.contains("1 of 2 nets were benched and 1 failed"), "{text}");
    ensure!(text.contains("| M5_L50_S1p0_A1_cut |") && text.contains("### M5_L50_S1p0_A1"), "{text}");
    Ok(())
}

// Nothing readable: the command fails naming every file, before it prepares a netlist or runs
// anything
#[test]
fn unreadable_nets_stop_the_bench_before_anything_is_prepared() -> Result<()> {
    let folder = scratch("bench-unreadable");
    std::fs::write(folder.join("empty.sp"), "")?;
    let build = folder.join("build");
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_varcx"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .arg("--build")
        .arg(&build)
        .arg("bench")
        .arg(folder.join("missing.sp"))
        .arg(folder.join("empty.sp"))
        .output()?;
    let stderr = String::from_utf8_lossy(&output.stderr);
    ensure!(!output.status.success(), "the bench passed");
    ensure!(stderr.contains("none of the 2 nets can be read"), "{stderr}");
    for name in ["missing.sp", "empty.sp"] {
        ensure!(stderr.contains(&folder.join(name).display().to_string()), "{name} not named:\n{stderr}");
    }
    ensure!(!build.join("netlists").exists() && !build.join("runs").exists(), "something was prepared or run");
    Ok(())
}
