// The reduction engine: moments, fits, stability, Arnoldi, pi model, responses, and the linear
// ngspice reference on the nets of findings R1 and R5

use anyhow::{Context, Result, ensure};
use nalgebra::{Complex, DMatrix};
use std::path::PathBuf;
use varcx::kit::{Corner, Kit};
use varcx::network::{Element, Network, Role};
use varcx::reduce::benchmark::{self, Process};
use varcx::reduce::linear::{self, Row};
use varcx::reduce::pade::{PoleResidue, Rational, STEP_MARGIN, Verdict, step_extremes};
use varcx::reduce::response::{self, Curve, Edge, Pwl, Thresholds};
use varcx::reduce::{self, Drivers, Model, Reduction, Setup, arnoldi, moments, pi};
use varcx::spice::{Deck, Runner};

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn drivers() -> Drivers {
    Drivers::read(&case("linear_drivers.toml")).unwrap()
}

fn setup() -> Setup {
    let kit = Kit::locate("asap7").expect("the asap7 kit must be installed for this test");
    Setup::new(&kit.header(Corner::Tt).unwrap(), drivers()).unwrap()
}

fn element(name: &str, a: usize, b: Option<usize>, value: f64) -> Element {
    Element { name: name.into(), a, b, value }
}

/// A branched victim tree and nothing beside it:
/// v0 -R1- v1 -R2- v2, v1 -R3- v3 -R4- v4, sinks at v1, v2, v3 and v4.
fn tree() -> Network {
    let nodes = ["v0", "v1", "v2", "v3", "v4"].map(String::from).to_vec();
    Network {
        name: "tree".into(),
        nodes,
        resistors: vec![
            element("R1", 0, Some(1), 100.0),
            element("R2", 1, Some(2), 250.0),
            element("R3", 1, Some(3), 40.0),
            element("R4", 3, Some(4), 310.0),
        ],
        grounded: vec![
            element("C0", 0, None, 1e-15),
            element("C1", 1, None, 2e-15),
            element("C2", 2, None, 3e-15),
            element("C3", 3, None, 0.5e-15),
            element("C4", 4, None, 4e-15),
        ],
        couplings: vec![],
        ports: vec![
            (Role::VictimDriver, 0),
            (Role::Sink(1), 1),
            (Role::Sink(2), 2),
            (Role::Sink(3), 3),
            (Role::Sink(4), 4),
        ],
    }
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs().max(f64::MIN_POSITIVE)
}

// Moments

#[test]
fn path_tracing_matches_mna_on_a_tree() {
    let network = tree();
    network.validate().unwrap();
    let resistances = [1000.0];
    let mna = moments::Mna::new(&network, &resistances).unwrap().moments(0, 6).unwrap();
    let traced = moments::path_tracing(&network, &resistances, 0, 6).unwrap();
    for q in 0..6 {
        for node in 0..network.nodes.len() {
            assert!(relative(traced[q][node], mna[q][node]) < 1e-9, "m{q} at {}", network.nodes[node]);
        }
    }
}

#[test]
fn elmore_of_a_branched_tree_by_hand() {
    // v2: Rd (all C) + R1 (C1 + C2 + C3 + C4) + R2 C2
    let network = tree();
    let elmore = moments::elmore(&network, &[1000.0], 0).unwrap();
    let total = 10.5e-15;
    let expected = 1000.0 * total + 100.0 * 9.5e-15 + 250.0 * 3e-15;
    assert!(relative(elmore[2], expected) < 1e-12, "{} against {expected}", elmore[2]);
    // v4 takes the other branch
    let expected = 1000.0 * total + 100.0 * 9.5e-15 + 40.0 * 4.5e-15 + 310.0 * 4e-15;
    assert!(relative(elmore[4], expected) < 1e-12);
}

#[test]
fn path_tracing_matches_mna_on_coupled_nets() {
    for name in ["M3_L200_S1p0_A2", "M5_L50_S1p0_A1", "M3_L50_S1p0_1p5_A2"] {
        let network = reduce::read_case(&case(&format!("{name}.sp"))).unwrap();
        let resistances = drivers().switching(network.aggressors());
        let mna = moments::Mna::new(&network, &resistances).unwrap();
        for wire in 0..=usize::from(network.aggressors()) {
            let by_mna = mna.moments(wire, 5).unwrap();
            let traced = moments::path_tracing(&network, &resistances, wire, 5).unwrap();
            for q in 0..5 {
                let scale = by_mna[q].amax();
                for node in 0..network.nodes.len() {
                    assert!(
                        (traced[q][node] - by_mna[q][node]).abs() <= 1e-9 * scale,
                        "{name} wire {wire} m{q} at {}",
                        network.nodes[node]
                    );
                }
            }
        }
    }
}

#[test]
fn a_resistor_loop_is_refused() {
    let mut network = tree();
    network.resistors.push(element("R5", 2, Some(4), 50.0));
    let error = moments::path_tracing(&network, &[1000.0], 0, 2).unwrap_err();
    assert!(format!("{error:#}").contains("closes a loop"), "{error:#}");
}

// Fits and the stability check

#[test]
fn stability_limits_just_inside_and_outside() {
    let inside = Verdict { real_part: -1.0, low: -STEP_MARGIN * 0.99, high: 1.0 + STEP_MARGIN * 0.99 };
    assert!(inside.stable());
    for outside in [
        Verdict { real_part: 1e-3, ..inside },
        Verdict { real_part: 0.0, ..inside },
        Verdict { low: -STEP_MARGIN * 1.01, ..inside },
        Verdict { high: 1.0 + STEP_MARGIN * 1.01, ..inside },
    ] {
        assert!(!outside.stable(), "{outside:?}");
    }
    // a pole that is not a number is never stable
    let broken = PoleResidue { poles: vec![Complex::new(f64::NAN, 0.0)], residues: vec![Complex::new(1.0, 0.0)] };
    assert!(!Verdict::of(&broken).stable());
    assert!(Verdict::of(&broken).reason().contains("not a finite number"));
}

/// Second-order system w^2 / (s^2 + 2 zeta w s + w^2) as poles and residues.
fn second_order(zeta: f64, omega: f64) -> PoleResidue {
    let rational = Rational { a: [1.0, 0.0], b: [2.0 * zeta / omega, 1.0 / (omega * omega)] };
    rational.model().unwrap()
}

#[test]
fn overshoot_of_a_second_order_step_by_hand() {
    // overshoot exp(-pi zeta / sqrt(1 - zeta^2)): 0.09% and 0.11% straddle the margin
    for (overshoot, stable) in [(0.9e-3f64, true), (1.1e-3, false)] {
        let log = overshoot.ln();
        let zeta = -log / (std::f64::consts::PI.powi(2) + log * log).sqrt();
        let model = second_order(zeta, 2.0e10);
        let (low, high) = step_extremes(&model);
        assert!((high - 1.0 - overshoot).abs() < 1e-9, "overshoot {high}");
        assert!(low >= -1e-12);
        assert_eq!(Verdict::of(&model).stable(), stable, "overshoot {overshoot}");
    }
}

#[test]
fn undershoot_of_a_zero_in_the_right_half_plane_by_hand() {
    // (1 + a s) / ((1 + s t1)(1 + s t2)) with a < 0 dips first; the dip is found where the
    // impulse response is zero, t* = t1 t2 / (t1 - t2) ln((t2 - a) t1 / ((t1 - a) t2));
    // a = -0.022 dips by 0.090% and a = -0.025 by 0.115%
    let (t1, t2) = (1.0, 0.25);
    for a in [-0.022, -0.025] {
        let rational = Rational { a: [1.0, a], b: [t1 + t2, t1 * t2] };
        let model = rational.model().unwrap();
        let t = t1 * t2 / (t1 - t2) * ((t2 - a) * t1 / ((t1 - a) * t2)).ln();
        let step = 1.0 - (t1 - a) / (t1 - t2) * (-t / t1).exp() + (t2 - a) / (t1 - t2) * (-t / t2).exp();
        let (low, _) = step_extremes(&model);
        assert!((low - step).abs() < 1e-12, "{low} against {step}");
        assert_eq!(Verdict::of(&model).stable(), step >= -STEP_MARGIN, "a = {a}, dip {step}");
    }
}

#[test]
fn fits_of_r1_on_both_nets() {
    // finding R1: [0/2] unstable and [1/2] stable at the first sink of M3 and every sink of M5
    let setup = setup();
    for (name, sinks) in [("M3_L200_S1p0_A2", vec![1u8]), ("M5_L200_S1p0_A2", vec![1, 2, 3, 4])] {
        let network = reduce::read_case(&case(&format!("{name}.sp"))).unwrap();
        let reduction = reduce::reduce(&network, &setup).unwrap();
        for sink in sinks {
            let found = &reduction.sinks[usize::from(sink) - 1];
            let all_pole = found.all_pole.as_ref().unwrap();
            assert!(all_pole.real_part > 0.0, "{name} sink{sink}: [0/2] {all_pole:?}");
            let two_pole = found.two_pole.as_ref().unwrap();
            assert!(
                two_pole.stable(),
                "{name} sink{sink}: a sink listed as two-pole falls back: {}",
                two_pole.reason()
            );
        }
    }
}

#[test]
fn pinned_two_pole_sinks_of_the_ci_pair_stay_two_pole() {
    // finding T2: the CI pair's sinks that publish the two-pole model must keep it, so a fault
    // that only the two-pole fit sees cannot hide behind the Arnoldi fallback
    let setup = setup();
    for (name, pinned) in [("M3_L50_S1p0_1p5_A2", vec![1usize, 2]), ("M5_L50_S1p0_A1", vec![1, 2, 3, 4])] {
        let network = reduce::read_case(&case(&format!("{name}.sp"))).unwrap();
        let reduction = reduce::reduce(&network, &setup).unwrap();
        for sink in pinned {
            let found = &reduction.sinks[sink - 1];
            assert!(
                found.model == reduce::Model::TwoPole,
                "{name} sink{sink}: a pinned two-pole sink publishes the {:?} model",
                found.model
            );
        }
    }
}

#[test]
fn fit_moments_match_path_tracing() {
    // the m2 that the [1/2] fit uses is held to path tracing at every sink of three nets
    let setup = setup();
    for name in ["M3_L200_S1p0_A2", "M5_L200_S1p0_A2", "M5_L50_S1p0_A1"] {
        let network = reduce::read_case(&case(&format!("{name}.sp"))).unwrap();
        let reduction = reduce::reduce(&network, &setup).unwrap();
        let found = reduction.moment_disagreements();
        assert!(found.is_empty(), "{}", found.join("\n"));
    }
}

#[test]
fn moment_cross_check_just_past_its_limit() {
    let setup = setup();
    let network = reduce::read_case(&case("M5_L50_S1p0_A1.sp")).unwrap();
    let mut reduction = reduce::reduce(&network, &setup).unwrap();
    let traced = reduction.sinks[2].traced[2];
    reduction.sinks[2].used[2] = traced * (1.0 + 0.9 * reduce::MOMENT_AGREEMENT);
    assert!(reduction.moment_disagreements().is_empty());
    reduction.sinks[2].used[2] = traced * (1.0 + 1.1 * reduce::MOMENT_AGREEMENT);
    assert_eq!(reduction.moment_disagreements().len(), 1);
    reduction.sinks[2].used[2] = traced * (1.0 - 1.1 * reduce::MOMENT_AGREEMENT);
    assert_eq!(reduction.moment_disagreements().len(), 1);
    reduction.sinks[2].used[2] = f64::NAN;
    assert_eq!(reduction.moment_disagreements().len(), 1);
}

#[test]
fn publish_takes_the_two_pole_model_only_within_its_share() {
    let arnoldi = Edge { delay: 100e-12, slew: 300e-12, crossings: 1 };
    let share = reduce::two_pole_share(arnoldi.delay);
    let near = Edge { delay: arnoldi.delay + 0.99 * share, ..arnoldi };
    let far = Edge { delay: arnoldi.delay + 1.01 * share, ..arnoldi };
    assert_eq!(reduce::publish(&Ok(near), arnoldi, 5).1, Model::TwoPole);
    assert_eq!(reduce::publish(&Ok(far), arnoldi, 5).1, Model::Arnoldi(5));
    let slew_share = reduce::two_pole_share(arnoldi.slew);
    let far_slew = Edge { slew: arnoldi.slew - 1.01 * slew_share, ..arnoldi };
    assert_eq!(reduce::publish(&Ok(far_slew), arnoldi, 5).1, Model::Arnoldi(5));
    // below 40 ps the 0.2 ps floor holds
    assert_eq!(reduce::two_pole_share(10e-12), 0.2e-12);
    // an unstable fit, or a stable one whose edge could not be taken, falls back with its reason
    let (_, model, reason) = reduce::publish(&Err("pole in the right half plane".into()), arnoldi, 5);
    assert_eq!(model, Model::Arnoldi(5));
    assert!(reason.unwrap().contains("right half plane"));
}

#[test]
fn a_slow_stable_fit_falls_back_instead_of_failing() {
    // 0.75 at 100 ps and 0.25 at 2 ns: stable, yet short of 90% within the stop time
    let model = PoleResidue {
        poles: vec![Complex::new(-1e10, 0.0), Complex::new(-5e8, 0.0)],
        residues: vec![Complex::new(0.75e10, 0.0), Complex::new(0.25 * 5e8, 0.0)],
    };
    assert!(Verdict::of(&model).stable());
    let source = Pwl::ramp(0.0, 20e-12, 0.0, 1.0);
    let thresholds = Thresholds { input: 0.5, output: 0.5, lower: 0.1, upper: 0.9, derate: 1.0 };
    let error = response::edge(&Curve::response(&model, &source), &source, 1.0, &thresholds, 1.22e-9).unwrap_err();
    let arnoldi = Edge { delay: 100e-12, slew: 300e-12, crossings: 1 };
    let (edge, model, reason) = reduce::publish(&Err(format!("two-pole edge: {error:#}")), arnoldi, 7);
    assert_eq!((edge, model), (arnoldi, Model::Arnoldi(7)));
    assert!(reason.unwrap().contains("never crosses 90%"));
}

// Arnoldi

#[test]
fn arnoldi_matches_the_leading_moments() {
    // a model of q blocks matches m0 to m(q-1) of each transfer: m_j = -sum k / p^(j+1)
    let network = reduce::read_case(&case("M5_L50_S1p0_A1.sp")).unwrap();
    let resistances = drivers().holding(1);
    let mna = moments::Mna::new(&network, &resistances).unwrap();
    let outputs: Vec<usize> = reduce::Place::ALL.iter().map(|place| network.port(place.role()).unwrap()).collect();
    let order = 4;
    let reduced = arnoldi::project(&mna, &[0, 1], &outputs, order).unwrap();
    for source in 0..2 {
        let exact = mna.moments(source, order).unwrap();
        for (index, &node) in outputs.iter().enumerate() {
            let model = &reduced.transfers[index][source];
            for (j, moment) in exact.iter().enumerate() {
                let value: f64 =
                    model.poles.iter().zip(&model.residues).map(|(p, k)| (-k / p.powi(j as i32 + 1)).re).sum();
                let scale = moment.amax();
                assert!((value - moment[node]).abs() < 1e-7 * scale, "source {source} output {index} m{j}");
            }
        }
    }
}

#[test]
fn settling_needs_two_quiet_raises() {
    // figures by order: one quiet raise (3 to 4), a jump, then two quiet ones (5 to 6, 6 to 7)
    let figures = [0.0, 0.1, 5.0, 5.2, 5.25, 5.3, 5.3, 5.3];
    let build = |order: usize| Ok((order, vec![("near end glitch".to_string(), figures[order - 3])]));
    let (order, kept) = reduce::settle("figure", ("V", 1.0), 0.5, build).unwrap();
    assert_eq!((order, kept), (7, 7));
    // moving by 10 until order 8, then 0.49 to order 9 and 0.49 or 0.51 to order 10: just inside
    // the limit settles at the last order, and just past it is refused naming the figure, which
    // stands first or second
    for (last, settles) in [(0.49, true), (0.51, false)] {
        for first in [true, false] {
            let build = |order: usize| {
                let value = match order {
                    9 => 80.49,
                    10 => 80.49 + last,
                    _ => 10.0 * order as f64,
                };
                let mut figures = vec![("near end".to_string(), 0.0), ("sink4 delay".to_string(), value)];
                if first {
                    figures.reverse();
                }
                Ok(((), figures))
            };
            match reduce::settle("figure", ("V", 1.0), 0.5, build) {
                Ok((order, ())) => assert!(settles && order == reduce::LAST_ORDER, "settled at {order}"),
                Err(error) => {
                    assert!(!settles, "{error}");
                    assert!(error.downcast_ref::<reduce::Unsettled>().is_some());
                    assert!(format!("{error}").contains("sink4 delay moved 0.510 V from order 9 to 10"), "{error}");
                }
            }
        }
    }
    // a figure that is not a number never settles
    let error = reduce::settle("figure", ("V", 1.0), 0.5, |_| Ok(((), vec![("x".to_string(), f64::NAN)]))).unwrap_err();
    assert!(format!("{error}").contains("x is NaN"), "{error}");
}

#[test]
fn listed_misses_excuse_only_their_own_kind() {
    use reduce::run::{Failure, sort_failures};
    let failure = |net: &str, excusable| Failure { net: net.into(), text: format!("{net} failed"), excusable };
    let listed = vec!["A".to_string(), "C".to_string()];
    let nets = ["A", "B", "C"].map(String::from);
    let (known, unmet) =
        sort_failures(vec![failure("A", true), failure("B", true), failure("A", false)], &listed, &nets);
    assert_eq!(known.len(), 1);
    // B is not listed, A's run failure is never excused, and C passes while listed
    assert_eq!(
        unmet,
        vec!["B failed", "A failed", "C passes now; remove its row brief:reduce/C from the pending list"]
    );
    let pending = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("reduce-pending");
    std::fs::write(&pending, "brief:reduce/M3_L400_S1p0_A2  reason\nbrief:bench  reason\n").unwrap();
    assert_eq!(reduce::run::listed_nets(Some(&pending), "reduce").unwrap(), vec!["M3_L400_S1p0_A2"]);
    assert!(reduce::run::listed_nets(Some(&pending.with_extension("missing")), "reduce").is_err());
}

// Pi model

#[test]
fn pi_model_of_one_segment_by_hand() {
    // R with C/2 at each end: y1 = C, y2 = -R C^2 / 4, y3 = R^2 C^3 / 8, so C1 = C2 = C/2
    let (r, c) = (150.0, 8e-15);
    let g = DMatrix::from_row_slice(2, 2, &[1.0 / r, -1.0 / r, -1.0 / r, 1.0 / r]);
    let cap = DMatrix::from_row_slice(2, 2, &[c / 2.0, 0.0, 0.0, c / 2.0]);
    let y = pi::admittance(&g, &cap, 0).unwrap();
    assert!(y[0].abs() < 1e-20);
    assert!(relative(y[1], c) < 1e-12);
    assert!(relative(y[2], -r * c * c / 4.0) < 1e-12);
    assert!(relative(y[3], r * r * c * c * c / 8.0) < 1e-12);
    let model = pi::Pi::from_moments([y[1], y[2], y[3]]).unwrap();
    assert!(relative(model.c1, c / 2.0) < 1e-9 && relative(model.c2, c / 2.0) < 1e-9);
    assert!(relative(model.resistance, r) < 1e-9);
    // a load that is not RC is refused
    assert!(pi::Pi::from_moments([c, r * c * c, 1.0]).is_err());
}

#[test]
fn pi_model_of_a_uniform_line() {
    // a 100-segment ladder approaches the distributed line: C1 = C/6, C2 = 5C/6, R = 12 R/25
    let segments = 100;
    let (total_r, total_c) = (3860.0, 27e-15);
    let nodes: Vec<String> = (0..=segments).map(|i| format!("v{i}")).collect();
    let resistors =
        (1..=segments).map(|i| element(&format!("R{i}"), i - 1, Some(i), total_r / segments as f64)).collect();
    let grounded = (0..=segments)
        .map(|i| {
            let share = if i == 0 || i == segments { 0.5 } else { 1.0 };
            element(&format!("C{i}"), i, None, share * total_c / segments as f64)
        })
        .collect();
    let quarter = segments / 4;
    let ports = vec![
        (Role::VictimDriver, 0),
        (Role::Sink(1), quarter),
        (Role::Sink(2), 2 * quarter),
        (Role::Sink(3), 3 * quarter),
        (Role::Sink(4), segments),
    ];
    let network = Network { name: "line".into(), nodes, resistors, grounded, couplings: vec![], ports };
    network.validate().unwrap();
    let mna = moments::Mna::new(&network, &[1.0]).unwrap();
    let mut g = mna.g.clone();
    g[(0, 0)] -= 1.0;
    let y = pi::admittance(&g, &mna.c, 0).unwrap();
    let model = pi::Pi::from_moments([y[1], y[2], y[3]]).unwrap();
    assert!(relative(model.c1, total_c / 6.0) < 1e-3, "C1 {}", model.c1);
    assert!(relative(model.c2, 5.0 * total_c / 6.0) < 1e-3, "C2 {}", model.c2);
    assert!(relative(model.resistance, 12.0 * total_r / 25.0) < 1e-3, "R {}", model.resistance);
}

// Responses

fn one_pole(tau: f64) -> PoleResidue {
    PoleResidue { poles: vec![Complex::new(-1.0 / tau, 0.0)], residues: vec![Complex::new(1.0 / tau, 0.0)] }
}

#[test]
fn delay_and_slew_of_one_pole_by_hand() {
    // after the ramp (t > T): y = 1 - (tau / T) e^(-t / tau) (e^(T / tau) - 1)
    let (tau, ramp) = (100e-12, 20e-12);
    let model = one_pole(tau);
    let source = Pwl::ramp(0.0, ramp, 0.0, 1.0);
    let thresholds = Thresholds { input: 0.5, output: 0.5, lower: 0.1, upper: 0.9, derate: 1.0 };
    let response = Curve::response(&model, &source);
    let edge = response::edge(&response, &source, 1.0, &thresholds, 2e-9).unwrap();
    let at = |share: f64| tau * (((ramp / tau).exp() - 1.0) * tau / ((1.0 - share) * ramp)).ln();
    assert!((edge.delay - (at(0.5) - ramp / 2.0)).abs() < 1e-16, "{}", edge.delay);
    assert!((edge.slew - (at(0.9) - at(0.1))).abs() < 1e-16, "{}", edge.slew);
    assert_eq!(edge.crossings, 1);
    // with derate 0.5 the table slew is twice the time between the thresholds
    let derated = Thresholds { derate: 0.5, ..thresholds };
    let table = response::edge(&response, &source, 1.0, &derated, 2e-9).unwrap();
    assert!((table.slew - 2.0 * edge.slew).abs() < 1e-16);
}

#[test]
fn delay_is_taken_at_the_last_of_three_crossings() {
    let thresholds = Thresholds { input: 0.5, output: 0.5, lower: 0.1, upper: 0.9, derate: 1.0 };
    let source = Pwl::ramp(0.0, 10e-12, 0.0, 1.0);
    // up through 50% at 40 ps, back down at 60 ps, and up for good at 80 ps
    let wave =
        Pwl::new(vec![(0.0, 0.0), (40e-12, 0.5), (50e-12, 0.6), (70e-12, 0.4), (80e-12, 0.5), (100e-12, 1.0)]).unwrap();
    let edge = response::edge(&Curve::of_pwl(&wave), &source, 1.0, &thresholds, 200e-12).unwrap();
    assert_eq!(edge.crossings, 3);
    assert!((edge.delay - 75e-12).abs() < 1e-18, "{}", edge.delay);
}

#[test]
fn closed_form_and_convolution_agree() {
    // on the M3_L200_S1p0_A2 noise transfers, for a ramp and for a waveform with a plateau
    let network = reduce::read_case(&case("M3_L200_S1p0_A2.sp")).unwrap();
    let mna = moments::Mna::new(&network, &drivers().holding(2)).unwrap();
    let outputs = [network.port(Role::VictimDriver).unwrap(), network.port(Role::Sink(4)).unwrap()];
    let reduced = arnoldi::project(&mna, &[1], &outputs, 8).unwrap();
    let ramp = Pwl::ramp(5e-12, 20e-12, 0.0, 0.7);
    let plateau = Pwl::new(vec![(0.0, 0.0), (30e-12, 0.7), (60e-12, 0.7), (200e-12, 0.1)]).unwrap();
    for input in [ramp, plateau] {
        for row in &reduced.transfers {
            let model = &row[0];
            let mut worst = 0.0f64;
            for step in 0..200 {
                let t = step as f64 * 2.5e-12;
                worst = worst
                    .max((response::closed_form(model, &input, t) - response::convolution(model, &input, t)).abs());
            }
            assert!(worst < 0.1e-3, "{worst} V apart");
        }
    }
}

#[test]
fn convolution_check_just_past_its_limit() {
    assert!(reduce::check_convolution("n", 0.99 * reduce::CONVOLUTION_AGREEMENT).is_ok());
    let error = reduce::check_convolution("n", 1.01 * reduce::CONVOLUTION_AGREEMENT).unwrap_err();
    assert!(format!("{error}").contains("0.1010 mV"), "{error}");
    assert!(reduce::check_convolution("n", f64::NAN).is_err());
}

#[test]
fn a_double_crossing_narrower_than_a_sample_counts_three() {
    // up through 50% at 41.7 ps, then a 0.1 ps dip to 40% that lies between two samples of the
    // old 4000-point grid (0.25 ps apart over 1 ns), through a 1 fs pole
    let input = Pwl::new(vec![
        (0.0, 0.0),
        (50e-12, 0.6),
        (100.05e-12, 0.6),
        (100.10e-12, 0.4),
        (100.15e-12, 0.6),
        (200e-12, 0.6),
        (250e-12, 1.0),
    ])
    .unwrap();
    let model = one_pole(1e-15);
    let curve = Curve::response(&model, &input);
    let found = curve.crossings(0.5, 0.0, 1e-9).unwrap();
    assert_eq!(found.len(), 3, "{found:?}");
    for (t, expected) in found.iter().zip([41.667e-12, 100.075e-12, 100.125e-12]) {
        assert!((t - expected).abs() < 0.005e-12, "{t:e} against {expected:e}");
    }
    let sampled = response::crossings_between(&|t| curve.at(t), 0.5, 0.0, 1e-9, response::SAMPLES);
    assert_eq!(sampled.len(), 1, "sampling was expected to miss the dip: {sampled:?}");
    // the edge takes its delay at the last of the three
    let source = Pwl::ramp(0.0, 10e-12, 0.0, 1.0);
    let thresholds = Thresholds { input: 0.5, output: 0.5, lower: 0.1, upper: 0.9, derate: 1.0 };
    let edge = response::edge(&curve, &source, 1.0, &thresholds, 1e-9).unwrap();
    assert_eq!(edge.crossings, 3);
    assert!((edge.delay - (100.125e-12 - 5e-12)).abs() < 0.005e-12, "{}", edge.delay);
}

#[test]
fn crossings_and_peak_of_a_ringing_pair_against_dense_samples() {
    // complex poles at -1/50 ps +- 2 pi j / 100 ps overshoot and ring through the 90% level
    let pole = Complex::new(-1.0 / 50e-12, 2.0 * std::f64::consts::PI / 100e-12);
    let residue = Complex::new(0.0, -pole.norm_sqr() / (2.0 * pole.im));
    let model = PoleResidue { poles: vec![pole, pole.conj()], residues: vec![residue, residue.conj()] };
    assert!((model.dc() - 1.0).abs() < 1e-12);
    let input = Pwl::ramp(0.0, 20e-12, 0.0, 1.0);
    let curve = Curve::response(&model, &input);
    let stop = 600e-12;
    let dense = 600_000;
    let samples: Vec<f64> = (0..=dense).map(|i| curve.at(stop * i as f64 / dense as f64)).collect();
    for level in [0.5, 0.9, 1.05] {
        let expected = samples.windows(2).filter(|pair| (pair[0] < level) != (pair[1] < level)).count();
        let found = curve.crossings(level, 0.0, stop).unwrap();
        assert_eq!(found.len(), expected, "level {level}: {found:?}");
        assert!(expected >= 1);
    }
    // the same model as a glitch: its largest excursion from the final value
    let (peak, time) = response::peak(&curve, stop).unwrap();
    let highest = samples.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    assert!(peak >= highest && peak - highest < 1e-9, "{peak} against {highest}");
    assert!((curve.at(time) - peak).abs() < 1e-12);
}

// The root search stops by a count of steps: the least count that finds the crossings of the
// ringing pair passes, one step fewer fails by name
#[test]
fn the_root_search_fails_one_step_short() {
    let pole = Complex::new(-1.0 / 50e-12, 2.0 * std::f64::consts::PI / 100e-12);
    let residue = Complex::new(0.0, -pole.norm_sqr() / (2.0 * pole.im));
    let model = PoleResidue { poles: vec![pole, pole.conj()], residues: vec![residue, residue.conj()] };
    let curve = Curve::response(&model, &Pwl::ramp(0.0, 20e-12, 0.0, 1.0));
    let full = curve.crossings(0.9, 0.0, 600e-12).unwrap();
    let least = (1..10_000)
        .find(|steps| curve.clone().with_step_limit(*steps).crossings(0.9, 0.0, 600e-12).is_ok())
        .expect("the search ends within 10,000 steps");
    assert_eq!(curve.clone().with_step_limit(least).crossings(0.9, 0.0, 600e-12).unwrap(), full);
    let error = curve.with_step_limit(least - 1).crossings(0.9, 0.0, 600e-12).unwrap_err().to_string();
    assert!(error.contains(&format!("more than {} steps", least - 1)), "{error}");
}

#[test]
fn a_noise_peak_against_dense_samples_in_both_orders() {
    // a slow pole less a fast one: a dip below zero, and its mirror image
    for sign in [1.0, -1.0] {
        let model = PoleResidue {
            poles: vec![Complex::new(-1.0 / 80e-12, 0.0), Complex::new(-1.0 / 8e-12, 0.0)],
            residues: vec![Complex::new(sign / 80e-12, 0.0), Complex::new(-sign / 8e-12, 0.0)],
        };
        let curve = Curve::response(&model, &Pwl::ramp(5e-12, 20e-12, 0.0, 0.7));
        let glitch = response::glitch(&curve, 1e-9).unwrap();
        let dense: Vec<f64> = (0..=1_000_000).map(|i| curve.at(1e-9 * i as f64 / 1e6)).collect();
        let extreme =
            dense.iter().copied().fold(0.0f64, |best, value| if value.abs() > best.abs() { value } else { best });
        assert!(extreme.signum() == -sign && (glitch.peak - extreme).abs() < 1e-9, "{} against {extreme}", glitch.peak);
        let above = dense.iter().filter(|value| -sign * **value > 0.5 * extreme.abs()).count();
        assert!((glitch.width - above as f64 * 1e-15).abs() < 2e-15, "width {} against {above} fs", glitch.width);
    }
}

#[test]
fn glitch_peak_and_width_of_a_triangle() {
    let wave = Pwl::new(vec![(0.0, 0.0), (10e-12, 0.2), (20e-12, 0.0)]).unwrap();
    let glitch = response::glitch(&Curve::of_pwl(&wave), 50e-12).unwrap();
    assert!((glitch.peak - 0.2).abs() < 1e-12 && (glitch.time - 10e-12).abs() < 1e-15);
    assert!((glitch.width - 10e-12).abs() < 1e-17, "{}", glitch.width);
    let flat = response::glitch(&Curve::of_pwl(&Pwl::new(vec![(0.0, 0.0)]).unwrap()), 50e-12).unwrap();
    assert_eq!(flat.peak, 0.0);
}

#[test]
fn largest_glitch_and_worst_row_in_both_orders() {
    // two humps of unequal height, in both orders; the larger one is the glitch
    for (first, second) in [(0.3, -0.5), (-0.5, 0.3)] {
        let wave = Pwl::new(vec![(0.0, 0.0), (10e-12, first), (20e-12, 0.0), (30e-12, second), (40e-12, 0.0)]).unwrap();
        let glitch = response::glitch(&Curve::of_pwl(&wave), 60e-12).unwrap();
        assert!((glitch.peak + 0.5).abs() < 1e-12, "{first} then {second}: {}", glitch.peak);
    }
    assert_eq!(response::greatest(&[1.0, 3.0, 2.0]), Some(1));
    assert_eq!(response::greatest(&[3.0, 1.0, 2.0]), Some(0));
    assert_eq!(response::greatest(&[]), None);
}

// Inputs

#[test]
fn missing_or_garbled_inputs_fail_with_a_name() {
    let error = reduce::read_case(&case("nokit_M5_L1.sp")).unwrap_err();
    assert!(format!("{error:#}").contains("is missing"), "{error:#}");
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("reduce-garbled");
    std::fs::create_dir_all(&folder).unwrap();
    let text = std::fs::read_to_string(case("M5_L50_S1p0_A1.sp")).unwrap().replacen("Rv1 ", "Rv1 v0 ", 1);
    let garbled = folder.join("garbled.sp");
    std::fs::write(&garbled, text).unwrap();
    let error = reduce::read_case(&garbled).unwrap_err();
    assert!(format!("{error:#}").contains("garbled.sp") && format!("{error:#}").contains("line"), "{error:#}");

    let good = std::fs::read_to_string(case("linear_drivers.toml")).unwrap();
    for (from, to, needle) in [
        ("hold_ohm = 2000.0", "", "hold_ohm"),
        ("ramp_ps = 20.0", "ramp_ps = -20.0", "victim.ramp_ps"),
        ("resistance_ohm = 1000.0", "resistance_ohm = \"1k\"", "resistance_ohm"),
        ("[aggressor]", "[aggressors]", "aggressor"),
    ] {
        let error = Drivers::parse(&good.replacen(from, to, 1)).unwrap_err();
        assert!(format!("{error:#}").contains(needle), "{to}: {error:#}");
    }
    assert!(Drivers::read(&case("nokit_drivers.toml")).is_err());
}

// Against the linear ngspice run

fn compared(name: &str, runner: &Runner, setup: &Setup) -> Result<(Reduction, Vec<Row>)> {
    let path = case(&format!("{name}.sp"));
    let network = reduce::read_case(&path)?;
    let reduction = reduce::reduce(&network, setup)?;
    let [delay, noise] = linear::decks(&network, &path, &reduction, setup)?;
    let delay = runner.run(&delay)?;
    let noise = runner.run(&noise)?;
    let rows = linear::compare(&reduction, setup, &delay, &noise)?;
    eprint!("{}", linear::table(&rows));
    Ok((reduction, rows))
}

fn runner(name: &str) -> Runner {
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::create_dir_all(&build).unwrap();
    Runner::new(&build, 2).unwrap()
}

#[test]
fn r1_published_delays_against_linear_ngspice() -> Result<()> {
    let setup = setup();
    let runner = runner("reduce-r1");
    for (name, sinks) in
        [("M3_L200_S1p0_A2", vec!["sink1"]), ("M5_L200_S1p0_A2", vec!["sink1", "sink2", "sink3", "sink4"])]
    {
        let (reduction, rows) = compared(name, &runner, &setup)?;
        for sink in sinks {
            for figure in ["delay", "slew"] {
                let row = rows
                    .iter()
                    .find(|row| row.place == sink && row.figure == figure && row.bound.is_some())
                    .context("no published figure")?;
                let bound = linear::delay_bound(row.reference);
                ensure!(
                    row.error().abs() <= bound,
                    "{name} {sink}: published {figure} {:.3} ps ({}) against ngspice {:.3} ps, beyond {:.3} ps",
                    row.value * 1e12,
                    row.model,
                    row.reference * 1e12,
                    bound * 1e12
                );
            }
        }
        // the two-pole delay of the first sink, published or not, against ngspice
        let first = &reduction.sinks[0];
        let edge =
            first.two_pole_edge.as_ref().map_err(|reason| anyhow::anyhow!("no two-pole delay at sink1: {reason}"))?;
        let reference = rows.iter().find(|row| row.place == "sink1" && row.figure == "delay").unwrap().reference;
        ensure!(
            (edge.delay - reference).abs() <= linear::delay_bound(reference),
            "{name} sink1: two-pole delay {:.3} ps against ngspice {:.3} ps",
            edge.delay * 1e12,
            reference * 1e12
        );
    }
    Ok(())
}

#[test]
fn r5_glitch_peaks_against_linear_ngspice() -> Result<()> {
    // victim low, both aggressors rising: Arnoldi peaks at the near and far end within 1 mV
    let setup = setup();
    let runner = runner("reduce-r5");
    let (_, rows) = compared("M3_L200_S1p0_A2", &runner, &setup)?;
    for place in ["near end", "sink4"] {
        let row = rows.iter().find(|row| row.place == place && row.figure == "glitch peak").context("no glitch row")?;
        ensure!(row.model.starts_with("Arnoldi"), "{place}: glitch from {}", row.model);
        ensure!(
            row.error().abs() <= 1e-3,
            "{place}: glitch peak {:.3} mV against ngspice {:.3} mV, error beyond 1 mV",
            row.value * 1e3,
            row.reference * 1e3
        );
    }
    // the width at the far end, a time, against ngspice to the delay bound
    let row = rows.iter().find(|row| row.place == "sink4" && row.figure == "glitch width").context("no width row")?;
    ensure!(
        row.error().abs() <= linear::delay_bound(row.reference),
        "far-end glitch width {:.3} ps against ngspice {:.3} ps",
        row.value * 1e12,
        row.reference * 1e12
    );
    Ok(())
}

#[test]
fn comparison_bounds_just_inside_and_outside() {
    let row = |value: f64, reference: f64, bound: f64| Row {
        net: "n".into(),
        place: "sink1".into(),
        figure: "delay",
        model: "two-pole".into(),
        value,
        reference,
        bound: Some(bound),
    };
    // 5% of 100 ps is 5 ps; 2 ps holds below 40 ps
    assert!((linear::delay_bound(100e-12) - 5e-12).abs() < 1e-24);
    assert_eq!(linear::delay_bound(10e-12), 2e-12);
    assert!(!row(104.99e-12, 100e-12, linear::delay_bound(100e-12)).missed());
    assert!(row(105.01e-12, 100e-12, linear::delay_bound(100e-12)).missed());
    assert!(row(94.99e-12, 100e-12, linear::delay_bound(100e-12)).missed());
    assert!(!row(0.1009, 0.1, linear::GLITCH_BOUND).missed());
    assert!(row(0.1011, 0.1, linear::GLITCH_BOUND).missed());
}

// Errors name their cause: a ladder cut by a resistor moved to a new node, a node without
// capacitance, a Liberty file given as a net; and the command's error carries the cause

fn written(name: &str, text: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("reduce-errors");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(name);
    std::fs::write(&path, text).unwrap();
    path
}

#[test]
fn a_cut_ladder_names_its_resistor_in_reduce_and_bench() -> Result<()> {
    let text = std::fs::read_to_string(case("M5_L20_S1p0_A1.sp"))?;
    let cut = written("M5_L20_S1p0_A1.sp", &text.replacen("\nRv6 v5 v6 ", "\nRv6 vx v6 ", 1));
    let error = format!("{:#}", reduce::read_case(&cut).unwrap_err());
    ensure!(error.contains("resistor Rv6 (vx v6) and the 16 nodes beyond it reach no driver"), "{error}");
    ensure!(error.contains("sink2, sink3, sink4"), "{error}");
    let (_, failures) = varcx::bench::run::load(&varcx::tech::Tech::read(&Kit::locate("asap7")?)?, &[cut.clone()]);
    ensure!(failures.len() == 1 && failures[0].text.contains("resistor Rv6 (vx v6)"), "{}", failures[0].text);

    // the command's error, on stderr, holds the cause
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_varcx"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .arg("reduce")
        .arg(&cut)
        .output()?;
    let stderr = String::from_utf8_lossy(&output.stderr);
    ensure!(!output.status.success() && stderr.contains("resistor Rv6 (vx v6)"), "{stderr}");
    Ok(())
}

#[test]
fn a_node_without_capacitance_and_a_liberty_file_are_named() -> Result<()> {
    let text = std::fs::read_to_string(case("M5_L20_S1p0_A1.sp"))?;
    let bare = text.lines().filter(|line| !line.starts_with("Cv7 ") && !line.starts_with("Cc1_7 ")).collect::<Vec<_>>();
    let network = Network::from_spice(&bare.join("\n"))?;
    let error = format!("{:#}", reduce::reduce(&network, &setup()).unwrap_err());
    ensure!(error.contains("node v7 carries no capacitance (it is joined only by Rv7, Rv8)"), "{error}");
    let liberty = written("liberty.sp", "library (varcx) {\n  time_unit : \"1ps\" ;\n}\n");
    let error = format!("{:#}", reduce::read_case(&liberty).unwrap_err());
    ensure!(error.contains("holds no SPICE subcircuit"), "{error}");
    Ok(())
}

// The benchmark on one net with the built program: both ways timed, a process that fails and a
// deck that prints no analysis time

#[test]
fn benchmark_times_a_net_both_ways_and_names_what_fails() -> Result<()> {
    let runs = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("benchmark");
    std::fs::create_dir_all(&runs)?;
    let net = case("M5_L20_S1p0_A1.sp");
    let process = |corner: &str| Process {
        program: PathBuf::from(env!("CARGO_BIN_EXE_varcx")),
        arguments: ["reduce", "--drivers", "tests/cases/linear_drivers.toml", "--corner", corner]
            .map(String::from)
            .to_vec(),
    };
    let timing = benchmark::time_net(&net, &setup(), &runs, &process("tt"))?;
    ensure!(timing.net == "M5_L20_S1p0_A1" && timing.nodes == 42, "{timing:?}");
    for value in [timing.reduction, timing.check, timing.analysis, timing.process, timing.ngspice] {
        ensure!(value.is_finite() && value > 0.0, "{timing:?}");
    }
    // ngspice's analysis lies within its process, and the reduction within ours
    ensure!(timing.analysis < timing.ngspice && timing.reduction < timing.process, "{timing:?}");

    let error = format!("{:#}", benchmark::time_net(&net, &setup(), &runs, &process("nocorner")).unwrap_err());
    ensure!(error.contains("exited with") && error.contains("nocorner"), "{error}");

    let network = reduce::read_case(&net)?;
    let reduction = reduce::reduce(&network, &setup())?;
    let [delay, _] = linear::decks(&network, &net, &reduction, &setup())?;
    ensure!(delay.text.contains("\nrusage time\n"), "{}", delay.text);
    let deck = Deck { name: "untimed".into(), text: delay.text.replace("\nrusage time\n", "\n"), ..delay };
    std::fs::write(runs.join("untimed.sp"), &deck.text)?;
    let error = format!("{:#}", benchmark::run_deck(&runs, &deck).unwrap_err());
    ensure!(error.contains("Total analysis time"), "{error}");
    Ok(())
}
