// Platform RC values and the committed nets against hand calculations

use std::path::{Path, PathBuf};
use varcx::kit::Kit;
use varcx::netgen::{self, NetSpec};
use varcx::network::{Network, Role};
use varcx::tech::Tech;

const MICRON: f64 = 1e-6;
// pF/um of the rule file and fF/um of setRC.tcl in F/m
const RULE: f64 = 1e-12 / MICRON;
const SETRC_C: f64 = 1e-15 / MICRON;
const SETRC_R: f64 = 1e3 / MICRON;

fn kit() -> Kit {
    Kit::locate("asap7").expect("the asap7 kit must be installed for this test")
}

fn close(measured: f64, expected: f64, relative: f64) -> bool {
    (measured - expected).abs() <= relative * expected.abs()
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

// A copy of the three platform files in a scratch folder, with one of them changed.
fn platform_copy(name: &str, change: impl Fn(&str, String) -> Option<String>) -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let kit = kit();
    for file in [Tech::SETRC, Tech::RULES, Tech::LEF] {
        let target = root.join(file);
        std::fs::create_dir_all(target.parent().unwrap()).unwrap();
        let _ = std::fs::remove_file(&target);
        let text = std::fs::read_to_string(kit.flow_home.join(file)).unwrap();
        if let Some(text) = change(file, text) {
            std::fs::write(&target, text).unwrap();
        }
    }
    root
}

fn tech_at(root: &Path) -> anyhow::Result<Tech> {
    Tech::from_files(root, SETRC_R, SETRC_C)
}

// M5, 200 um, two aggressors at minimum spacing, by hand from the platform's numbers:
// setRC.tcl M5 1.93005E-02 kohm/um and 1.71593E-01 fF/um; the rule row
// "Metal 5 OVER 4 UNDER 6" at 0.024 um, coupling 9.53253e-05 and ground 3.6033e-05 pF/um per side.
#[test]
fn hand_calculation_of_m5_l200() {
    let text = std::fs::read_to_string(case("M5_L200_S1p0_A2.sp")).unwrap();
    let network = Network::from_spice(&text).unwrap();
    let wires = network.wires().unwrap();

    let length = 200.0 * MICRON;
    let scale = 1.71593e-1 * SETRC_C / (2.0 * (9.53253e-5 + 3.6033e-5) * RULE);
    let resistance = 1.93005e-2 * SETRC_R * length;
    let ground = 2.0 * 3.6033e-5 * RULE * scale * length;
    let coupling = 9.53253e-5 * RULE * scale * length;

    let victim_r = Network::total(&network.resistors, |element| wires[element.a] == 0);
    let victim_cg = Network::total(&network.grounded, |element| wires[element.a] == 0);
    let coupled = |aggressor: u8| {
        Network::total(&network.couplings, |element| {
            let ends = [wires[element.a], wires[element.b.unwrap()]];
            ends.contains(&0) && ends.contains(&aggressor)
        })
    };
    for (what, measured, expected) in [
        ("victim R", victim_r, resistance),
        ("victim Cg", victim_cg, ground),
        ("Cc to aggressor 1", coupled(1), coupling),
        ("Cc to aggressor 2", coupled(2), coupling),
    ] {
        assert!(close(measured, expected, 1e-9), "{what}: {measured:e} against {expected:e}");
    }
    // the victim's total per um at minimum spacing is setRC's
    let total = (victim_cg + coupled(1) + coupled(2)) / length;
    assert!(close(total, 1.71593e-1 * SETRC_C, 1e-9), "{total:e}");
    // each aggressor has the victim on one side and the last row (0.288 um, 7.60243e-05) on the other
    let aggressor_cg = Network::total(&network.grounded, |element| wires[element.a] == 1);
    let expected = (3.6033e-5 + 7.60243e-5) * RULE * scale * length;
    assert!(close(aggressor_cg, expected, 1e-9), "{aggressor_cg:e} against {expected:e}");
}

#[test]
fn sinks_tap_the_victim_at_quarters() {
    let text = std::fs::read_to_string(case("M3_L50_S1p0_1p5_A2.sp")).unwrap();
    let network = Network::from_spice(&text).unwrap();
    // R from the driver along the victim ladder, node by node
    let driver = network.port(Role::VictimDriver).unwrap();
    let mut distance = vec![f64::NAN; network.nodes.len()];
    distance[driver] = 0.0;
    for _ in 0..network.resistors.len() {
        for resistor in &network.resistors {
            let (a, b) = (resistor.a, resistor.b.unwrap());
            if distance[a].is_finite() && !distance[b].is_finite() {
                distance[b] = distance[a] + resistor.value;
            }
        }
    }
    let total = 36.3251 * 50.0;
    for sink in 1..=4u8 {
        let node = network.port(Role::Sink(sink)).unwrap();
        assert!(close(distance[node], total * sink as f64 / 4.0, 1e-9), "sink{sink}: {}", distance[node]);
    }
    assert_eq!(network.nodes[network.port(Role::AggressorFar(2)).unwrap()], "a2_20");
}

#[test]
fn committed_files_read_back_to_the_same_network() {
    let tech = Tech::read(&kit()).unwrap();
    for name in ["M7_L400_S1p5_A1", "M3_L50_S1p0_1p5_A2"] {
        let text = std::fs::read_to_string(case(&format!("{name}.sp"))).unwrap();
        let network = Network::from_spice(&text).unwrap();
        let again = Network::from_spice(&network.to_spice(&[])).unwrap();
        assert!(again == network, "{name} changed on a second reading");
        // node numbers follow the order of reading, so the built net is compared as text
        let spec = netgen::default_sweep().into_iter().find(|spec| spec.name() == name).unwrap();
        let built = netgen::build(&tech, &spec, "varcx nets").unwrap();
        assert!(built.network.to_spice(&[]) == network.to_spice(&[]), "{name} differs from its generator");
    }
    let text = std::fs::read_to_string(case("M5_L20_S1p0_A1.sp")).unwrap();
    let garbled = text.replacen("Rv3 v2 v3 ", "Rv3 v2 v3 x", 1);
    let line = text.lines().position(|line| line.starts_with("Rv3 ")).unwrap() + 1;
    let error = format!("{:#}", Network::from_spice(&garbled).unwrap_err());
    assert!(error.contains(&format!("line {line}")), "{error}");
}

// The rows of M7 ("Metal 7 OVER 6 UNDER 8"), all values different, in pF/um:
// 0.024 1.2738e-4 2.06289e-5; 0.048 6.05469e-5 4.3084e-5; 0.108 1.98518e-5 6.31653e-5; 0.12 1.6404e-5 6.21436e-5
#[test]
fn rule_interpolation_between_rows_and_in_the_last_interval() {
    let tech = Tech::read(&kit()).unwrap();
    let m7 = tech.layer("M7").unwrap();
    let linear = |low: (f64, f64, f64), high: (f64, f64, f64), spacing: f64| {
        let weight = (spacing - low.0) / (high.0 - low.0);
        (low.1 + weight * (high.1 - low.1), low.2 + weight * (high.2 - low.2))
    };
    let first = (0.024, 1.2738e-4, 2.06289e-5);
    let second = (0.048, 6.05469e-5, 4.3084e-5);
    let before_last = (0.108, 1.98518e-5, 6.31653e-5);
    let last = (0.12, 1.6404e-5, 6.21436e-5);
    for (low, high, spacing) in [(first, second, 0.032), (first, second, 0.045), (before_last, last, 0.117)] {
        let (coupling, ground) = linear(low, high, spacing);
        let rule = m7.rule(spacing * MICRON).unwrap();
        assert!(close(rule.coupling, coupling * RULE, 1e-12), "coupling at {spacing}");
        assert!(close(rule.ground, ground * RULE, 1e-12), "ground at {spacing}");
    }
    // on a row
    let rule = m7.rule(0.12 * MICRON).unwrap();
    assert!(close(rule.coupling, 1.6404e-5 * RULE, 1e-12));
    // M6 minimum spacing also lies between rows: 0.024 1.10344e-4 2.81081e-5 and 0.048 5.08777e-5 5.02173e-5
    let m6 = tech.layer("M6").unwrap();
    let (coupling, ground) = linear((0.024, 1.10344e-4, 2.81081e-5), (0.048, 5.08777e-5, 5.02173e-5), 0.032);
    let rule = m6.rule(m6.min_spacing).unwrap();
    assert!(close(rule.coupling, coupling * RULE, 1e-12) && close(rule.ground, ground * RULE, 1e-12));
    // M7 scale from setRC 1.47030E-01 fF/um and the interpolated row at 0.032 um
    let (coupling, ground) = linear(first, second, 0.032);
    assert!(close(m7.scale, 1.4703e-1 * SETRC_C / (2.0 * (coupling + ground) * RULE), 1e-12), "{}", m7.scale);
}

#[test]
fn spacings_outside_the_rows_are_refused() {
    let tech = Tech::read(&kit()).unwrap();
    let m5 = tech.layer("M5").unwrap();
    // first row 0.024 um; last row with coupling 0.084 um, then 0.096 um without
    assert!(m5.rule(0.024 * MICRON).is_ok());
    assert!(m5.rule(0.084 * MICRON).is_ok());
    // spacings are whole database units (1 nm), so the first refused ones are 1 nm outside
    for spacing in [0.023, 0.085, 0.09, 0.2] {
        let error = m5.rule(spacing * MICRON).unwrap_err().to_string();
        for needle in ["M5", &format!("{spacing} um"), "0.024, 0.048", "0.084"] {
            assert!(error.contains(needle), "{spacing}: {error}");
        }
    }
    assert!(m5.wire([Some(0.023 * MICRON), None]).is_err());
    // 23.9 nm rounds to the 24 nm row
    assert_eq!(m5.rule(0.0239 * MICRON).unwrap(), m5.rule(0.024 * MICRON).unwrap());
}

// OpenRCX's lookup by hand on the M4 rows 0.024 (9.29375e-5, 3.84176e-5) and 0.048
// (4.1382e-5, 5.15033e-5) pF/um: its grid runs 24, 28, 32 nm, and a spacing takes the point below
#[test]
fn openrcx_lookup_on_and_off_its_grid() {
    let tech = Tech::read(&kit()).unwrap();
    let m4 = tech.layer("M4").unwrap();
    let at = |nm: f64| (9.29375e-5 + (nm - 24.0) / 24.0 * (4.1382e-5 - 9.29375e-5)) * RULE;
    for (spacing, point) in [(28.0, 28.0), (29.0, 28.0), (30.0, 28.0), (31.0, 28.0), (32.0, 32.0)] {
        let lookup = m4.openrcx_rule(spacing * 1e-9).unwrap();
        assert!(close(lookup.grid_point, point * 1e-9, 1e-12), "{spacing} nm: {:e}", lookup.grid_point);
        assert!(close(lookup.rule.coupling, at(point), 1e-12), "{spacing} nm");
        // our straight line agrees on the grid only
        let linear = m4.rule(spacing * 1e-9).unwrap();
        assert_eq!(close(linear.coupling, lookup.rule.coupling, 1e-12), spacing == point, "{spacing} nm");
    }
    // M3 at 44 nm: the stretch from the 45 nm row writes the same grid index after the one from
    // 36 nm, so OpenRCX takes the 45 nm row (2.78309e-5 pF/um), not 44 nm on the line below it
    let m3 = tech.layer("M3").unwrap();
    let lookup = m3.openrcx_rule(44e-9).unwrap();
    assert!(close(lookup.grid_point, 45e-9, 1e-12), "{:e}", lookup.grid_point);
    assert!(close(lookup.rule.coupling, 2.78309e-5 * RULE, 1e-12));
    // outside the rows it refuses as the straight line does
    assert!(m3.openrcx_rule(46e-9).is_err());
}

// A spacing of 1.5x on M5 that floating point puts a few ulps under OpenRCX's 36 nm grid point
// (a multiple of 1.5 less one part in 1e15): rounded to database units first, it takes 36 nm and
// not 32 nm
#[test]
fn a_spacing_just_under_a_grid_step_is_rounded_first() {
    let tech = Tech::read(&kit()).unwrap();
    let m5 = tech.layer("M5").unwrap();
    let spacing = (1.5 - 1e-15) * m5.min_spacing;
    assert!(spacing < 36e-9, "{spacing:e}");
    let lookup = m5.openrcx_rule(spacing).unwrap();
    assert_eq!(lookup.grid_point, m5.snap(36e-9));
    assert_eq!(m5.openrcx_rule(35.999e-9).unwrap().grid_point, lookup.grid_point);
    assert_eq!(m5.rule(spacing).unwrap(), m5.rule(36e-9).unwrap());
    let net = netgen::build(&tech, &NetSpec::parse("M5:50:1.5").unwrap(), "test").unwrap();
    assert!(net.openrcx_row().is_none());
    assert!(net.openrcx.iter().all(|difference| difference.relative().abs() < 1e-12), "{:?}", net.openrcx);
}

// The review's failing case: M4 at 1.25x (0.030 um), 5.1% less coupling and 2.7% more ground
// than OpenRCX extracts, must be found, written in the header and listed
#[test]
fn m4_at_1p25_is_found_and_listed() {
    let tech = Tech::read(&kit()).unwrap();
    let net = netgen::build(&tech, &NetSpec::parse("M4:50:1.25:1.25").unwrap(), "test").unwrap();
    let coupling = net.openrcx.iter().find(|difference| difference.what == "victim Cc to aggressor 1").unwrap();
    assert!((coupling.relative() + 0.0509).abs() < 0.0005, "{}", coupling.relative());
    let ground = net.openrcx.iter().find(|difference| difference.what == "victim Cg").unwrap();
    assert!((ground.relative() - 0.0269).abs() < 0.0005, "{}", ground.relative());
    assert!(net.text().contains("OpenRCX looks up 0.03 um at its grid point 0.028 um"));
    let row = net.openrcx_row().unwrap();
    assert!(row.starts_with("brief:netgen/openrcx/M4_L50_S1p25_A2  victim Cg +2.69%"), "{row}");

    // the pending check wants the row, and wants a row gone once its net is within the bound
    let nets = [net];
    let missing = netgen::check_pending(&nets, "brief:bench/ff  other\n", false);
    assert!(missing.len() == 1 && missing[0].contains("needs the row"), "{missing:?}");
    assert!(netgen::check_pending(&nets, &format!("{row}\n"), false).is_empty());
    let within = netgen::build(&tech, &NetSpec::parse("M4:50:1.0").unwrap(), "test").unwrap();
    let stale = netgen::check_pending(&[within], "brief:netgen/openrcx/M4_L50_S1p0_A1  old\n", true);
    assert!(stale.len() == 1 && stale[0].contains("remove its row"), "{stale:?}");
    let stray = netgen::check_pending(&[], "brief:netgen/openrcx/M9_L1_S1p0_A1  old\n", true);
    assert!(stray.len() == 1 && stray[0].contains("names no net"), "{stray:?}");
}

// Every committed net of the sweep beyond the bound has its row, and no row is left over
#[test]
fn pending_lists_every_committed_net_beyond_the_bound() {
    let tech = Tech::read(&kit()).unwrap();
    let nets = netgen::build_all(&tech, &netgen::default_sweep(), "varcx nets").unwrap();
    let pending = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/pending")).unwrap();
    assert_eq!(netgen::check_pending(&nets, &pending, true), Vec::<String>::new());
    let listed: Vec<&str> =
        nets.iter().filter(|net| net.openrcx_row().is_some()).map(|net| net.spec.layer.as_str()).collect();
    assert_eq!(listed.len(), 11);
    assert!(listed.iter().all(|layer| *layer == "M3"));
}

#[test]
fn the_setrc_total_holds_at_minimum_spacing_on_every_layer() {
    let tech = Tech::read(&kit()).unwrap();
    for layer in tech.layers.values() {
        assert_eq!(netgen::check_setrc_total(layer).unwrap(), None, "{}", layer.name);
    }
    // the limit is 1e-9 of setRC's value, on either side
    for (factor, fails) in [(1.0 + 0.5e-9, false), (1.0 + 2e-9, true), (1.0 - 0.5e-9, false), (1.0 - 2e-9, true)] {
        let mut off = tech.layer("M5").unwrap().clone();
        off.scale *= factor;
        assert_eq!(netgen::check_setrc_total(&off).unwrap().is_some(), fails, "scale times {factor}");
    }
}

// A net is listed from just past 2% of OpenRCX's lookup, either way
#[test]
fn the_openrcx_listing_starts_just_past_two_percent() {
    let tech = Tech::read(&kit()).unwrap();
    let mut net = netgen::build(&tech, &NetSpec::parse("M5:50:1.0").unwrap(), "test").unwrap();
    for (relative, listed) in [(0.0199, false), (0.0201, true), (-0.0199, false), (-0.0201, true)] {
        for difference in net.openrcx.iter_mut() {
            difference.ours = difference.openrcx * (1.0 + relative);
        }
        assert_eq!(net.openrcx_row().is_some(), listed, "{relative}");
    }
    // the worst of unequal differences, in both orders
    for order in [[-0.03, 0.01], [0.01, -0.03]] {
        for (difference, relative) in net.openrcx.iter_mut().zip(order) {
            difference.ours = difference.openrcx * (1.0 + relative);
        }
        let worst = net.openrcx_worst().unwrap();
        assert!((worst.relative() + 0.03).abs() < 1e-12, "{order:?}: {}", worst.relative());
    }
}

#[test]
fn layers_without_values_are_refused_by_name() {
    let tech = Tech::read(&kit()).unwrap();
    let error = tech.layer("M1").unwrap_err().to_string();
    assert!(error.contains("M1") && error.contains("placeholder"), "{error}");
    let error = tech.layer("M12").unwrap_err().to_string();
    assert!(error.contains("unknown layer 'M12'"), "{error}");
    let error = tech.layer("M8").unwrap_err().to_string();
    assert!(error.contains("M8 is not set in setRC.tcl"), "{error}");
    // M7's rows start at 0.024 um, below its LEF minimum spacing of 0.032 um
    let m7 = tech.layer("M7").unwrap();
    assert!(m7.rule(0.0256 * MICRON).is_ok());
    for spacing in [0.0256, 0.031] {
        let error = m7.wire([Some(spacing * MICRON), None]).unwrap_err().to_string();
        assert!(error.contains("below the LEF minimum spacing 0.032 um"), "{error}");
    }
    assert!(m7.wire([Some(0.032 * MICRON), None]).is_ok());
    let spec = NetSpec { layer: "M1".into(), length_um: 50.0, multiples: vec![1.0] };
    assert!(netgen::build(&tech, &spec, "test").is_err());
    let spec = NetSpec { layer: "M5".into(), length_um: 50.0, multiples: vec![0.9, 1.0] };
    let error = format!("{:#}", netgen::build(&tech, &spec, "test").err().unwrap());
    assert!(error.contains("M5_L50_S0p9_1p0_A2") && error.contains("0.022 um"), "{error}");
}

#[test]
fn broken_platform_files_fail_by_name() {
    let root = platform_copy("garbled-setrc", |file, text| {
        Some(if file == Tech::SETRC { text.replace("-layer M4 -resistance", "-layer M4 -resistanc") } else { text })
    });
    let error = format!("{:#}", tech_at(&root).err().unwrap());
    assert!(error.contains("setRC.tcl") && error.contains("-resistanc"), "{error}");

    // a setRC capacitance below 1e-3 fF/um is a placeholder; just above it is a value
    for (capacitance, refused) in [("0.0009", true), ("0.0011", false)] {
        let root = platform_copy(&format!("placeholder-{capacitance}"), |file, text| {
            Some(if file == Tech::SETRC { text.replace("1.84542E-01", capacitance) } else { text })
        });
        let tech = tech_at(&root).unwrap();
        match tech.layer("M2") {
            Err(error) => assert!(refused && error.to_string().contains("placeholder"), "{capacitance}: {error}"),
            Ok(_) => assert!(!refused, "{capacitance} was taken as a value"),
        }
    }

    let root = platform_copy("missing-rules", |file, text| (file != Tech::RULES).then_some(text));
    let error = format!("{:#}", tech_at(&root).err().unwrap());
    assert!(error.contains("rcx_patterns.rules") && error.contains("missing"), "{error}");

    let root = platform_copy("garbled-rules", |file, text| {
        Some(if file == Tech::RULES { text.replacen("0.024 9.53253e-05", "0.024 9.53253e-0S", 1) } else { text })
    });
    let error = format!("{:#}", tech_at(&root).err().unwrap());
    assert!(error.contains("rules line"), "{error}");
}

#[test]
fn check_finds_changed_missing_and_stale_files() {
    let tech = Tech::read(&kit()).unwrap();
    let specs: Vec<NetSpec> = ["M5:20:1.0", "M3:20:1.0:1.5"].iter().map(|text| NetSpec::parse(text).unwrap()).collect();
    let nets = netgen::build_all(&tech, &specs, "varcx nets --net M5:20:1.0 --net M3:20:1.0:1.5").unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("check");
    let _ = std::fs::remove_dir_all(&folder);
    let written = netgen::write(&nets, &folder).unwrap();
    assert!(netgen::check(&nets, &folder, true).unwrap().is_empty());

    let text = std::fs::read_to_string(&written[0]).unwrap();
    std::fs::write(&written[0], text.replacen("Rv2 ", "Rv2x ", 1)).unwrap();
    std::fs::remove_file(&written[1]).unwrap();
    let stale = folder.join("M5_L30_S1p0_A1.sp");
    std::fs::write(&stale, text).unwrap();
    let problems = netgen::check(&nets, &folder, true).unwrap();
    assert_eq!(problems.len(), 3, "{problems:?}");
    assert!(problems[0].contains("M5_L20_S1p0_A1.sp differs"), "{problems:?}");
    assert!(problems[1].contains("M3_L20_S1p0_1p5_A2.sp is missing"), "{problems:?}");
    assert!(problems[2].contains("M5_L30_S1p0_A1.sp is generated but not in the sweep"), "{problems:?}");
    // a partial sweep leaves other generated files alone
    assert_eq!(netgen::check(&nets, &folder, false).unwrap().len(), 2);
}

#[test]
fn command_line_refuses_what_it_cannot_build() {
    let run = |arguments: &[&str]| {
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("cli");
        std::process::Command::new(env!("CARGO_BIN_EXE_varcx"))
            .args(arguments)
            .args(["--out", folder.to_str().unwrap()])
            .output()
            .unwrap()
    };
    let output = run(&["nets", "--layers", "M1", "--lengths", "20"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("M1"));
    let output = run(&["--kit", "nokit", "nets"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("nokit"));
    let output = run(&["nets", "--net", "M5:20"]);
    assert!(!output.status.success());
    let output = run(&["nets", "--net", "M5:20:1.0", "--net", "M5:20:1.0"]);
    assert!(String::from_utf8_lossy(&output.stderr).contains("twice"));
    let output = run(&["nets", "--net", "M5:20:1.0", "--check"]);
    assert!(!output.status.success(), "a net that is not in the folder must fail the check");
    // negative values reach varcx, whose refusal names them
    for (arguments, needle) in [
        (&["nets", "--lengths", "-5"][..], "length -5 um is not positive"),
        (&["nets", "--layers", "M5", "--spacings", "-1.5"][..], "spacing -0.036 um is below"),
    ] {
        let output = run(arguments);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success() && stderr.contains(needle), "{arguments:?}: {stderr}");
    }
}

#[test]
fn negative_driver_values_reach_varcx() {
    let output = std::process::Command::new(env!("CARGO_BIN_EXE_varcx"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["reduce", "tests/cases/M5_L20_S1p0_A1.sp", "--victim-ohm", "-5"])
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(
        !output.status.success() && stderr.contains("victim.resistance_ohm = -5 is not a positive number"),
        "{stderr}"
    );
}

#[test]
fn layer_table_check_fails_on_a_changed_or_missing_table() {
    let tech = |arguments: &[&str]| {
        std::process::Command::new(env!("CARGO_BIN_EXE_varcx")).arg("tech").args(arguments).output().unwrap()
    };
    let committed = Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/results/layer_rc.md");
    assert!(tech(&["--check", committed.to_str().unwrap()]).status.success());

    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("table");
    std::fs::create_dir_all(&folder).unwrap();
    let changed = folder.join("layer_rc.md");
    let text = std::fs::read_to_string(&committed).unwrap();
    std::fs::write(&changed, text.replacen("| M5 | 0.024 |", "| M5 | 0.025 |", 1)).unwrap();
    let output = tech(&["--check", changed.to_str().unwrap()]);
    assert!(!output.status.success() && String::from_utf8_lossy(&output.stderr).contains("differs"));
    let output = tech(&["--check", folder.join("missing.md").to_str().unwrap()]);
    assert!(!output.status.success());
}
