// The kit's own files on this machine: headers of every corner and a prepared cell

use varcx::kit::{Corner, Header, Kit};

fn kit() -> Kit {
    Kit::locate("asap7").expect("the asap7 kit must be installed for this test")
}

#[test]
fn shipped_headers_of_every_corner() {
    let kit = kit();
    let tt = kit.header(Corner::Tt).unwrap();
    assert_eq!((tt.input_threshold_rise, tt.input_threshold_fall), (0.5, 0.5));
    assert_eq!((tt.output_threshold_rise, tt.output_threshold_fall), (0.5, 0.5));
    assert_eq!((tt.slew_lower_rise, tt.slew_upper_rise), (0.1, 0.9));
    assert_eq!((tt.slew_lower_fall, tt.slew_upper_fall), (0.1, 0.9));
    assert_eq!(tt.slew_derate, 1.0);
    assert_eq!((tt.nom_voltage, tt.nom_temperature), (0.7, 25.0));
    let ff = kit.header(Corner::Ff).unwrap();
    assert_eq!((ff.nom_voltage, ff.nom_temperature), (0.77, 0.0));
    let ss = kit.header(Corner::Ss).unwrap();
    assert_eq!((ss.nom_voltage, ss.nom_temperature), (0.63, 100.0));
}

#[test]
fn shipped_headers_read_to_the_first_cell_match_the_whole_files() {
    let kit = kit();
    for corner in Corner::ALL {
        let path = kit.header_file(corner).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert_eq!(Header::read_file(&path).unwrap(), Header::read(&text).unwrap(), "{}", path.display());
    }
}

#[test]
fn missing_variable_or_kit_is_named() {
    let kit = kit();
    let error = Kit::at("asap7", std::path::Path::new("/nonexistent-pdk"), &kit.flow_home).unwrap_err().to_string();
    assert!(error.contains("/nonexistent-pdk"), "{error}");
    let error = Kit::at("nokit", &kit.pdk_root, &kit.flow_home).unwrap_err().to_string();
    assert!(error.contains("nokit"), "{error}");
}

#[test]
fn unset_variable_is_named() {
    for variable in ["PDK_ROOT", "FLOW_HOME"] {
        let output = std::process::Command::new(env!("CARGO_BIN_EXE_varcx"))
            .args(["header", "--corner", "tt"])
            .env_remove(variable)
            .output()
            .unwrap();
        assert!(!output.status.success());
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(stderr.contains(variable), "{stderr}");
    }
}
