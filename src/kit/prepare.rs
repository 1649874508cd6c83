// Kit cell netlists made ready for ngspice

use super::Kit;
use crate::spice::netlist::{Card, closure, read_netlist, spice_number};
use anyhow::{Context, Result, bail};
use std::collections::HashMap;
use std::path::{Path, PathBuf};

/// Micro-ohm resistors in the extracted netlists stop ngspice's operating point.
pub const RESISTANCE_FLOOR: f64 = 1e-3;

#[derive(Debug)]
pub struct Prepared {
    pub cell: String,
    pub ports: Vec<String>,
    pub text: String,
}

fn prepare_card(card: &Card) -> Result<String> {
    let mut tokens = card.tokens.clone();
    match tokens[0].chars().next() {
        // BSIM-CMG through OSDI: the instance name must start with N, and it takes nfin, not W
        Some('M' | 'm') => {
            tokens[0] = format!("N{}", tokens[0]);
            tokens.retain(|token| !token.to_ascii_lowercase().starts_with("w="));
        }
        Some('R' | 'r') => {
            let value = tokens.get(3).with_context(|| format!("line {}: resistor without a value", card.line))?;
            let ohms = spice_number(value).with_context(|| format!("line {}", card.line))?;
            if ohms < RESISTANCE_FLOOR {
                tokens[3] = format!("{RESISTANCE_FLOOR:e}");
            }
        }
        Some('C' | 'c' | 'X' | 'x') => {}
        _ => bail!("line {}: element '{}' is not expected in a cell netlist", card.line, tokens[0]),
    }
    Ok(tokens.join(" "))
}

/// The cell's subcircuit with every PM_ subcircuit it uses, from one kit netlist file.
pub fn prepare_from_text(text: &str, source: &str, cell: &str) -> Result<Prepared> {
    let netlist = read_netlist(text)?;
    if !netlist.subckts.contains_key(cell) {
        bail!("cell {cell} is not in {source}");
    }
    let needed = closure(&netlist, cell)?;
    let mut out = format!(
        "* {cell} for ngspice, written by varcx from {source}\n\
         * devices renamed to start with N, W dropped, resistors below 1 mohm raised to 1 mohm\n"
    );
    // callees first, the cell last
    for subckt in needed.iter().rev() {
        out.push_str(&format!("\n.subckt {} {}\n", subckt.name, subckt.ports.join(" ")));
        for card in &subckt.cards {
            out.push_str(&prepare_card(card)?);
            out.push('\n');
        }
        out.push_str(".ends\n");
    }
    Ok(Prepared { cell: cell.into(), ports: netlist.subckts[cell].ports.clone(), text: out })
}

/// Prepares each cell and writes build/netlists/CELL.sp under `build`.
pub fn prepare_cells(kit: &Kit, cells: &[String], build: &Path) -> Result<HashMap<String, (PathBuf, Prepared)>> {
    let folder = build.join("netlists");
    std::fs::create_dir_all(&folder).with_context(|| format!("creating {}", folder.display()))?;
    let mut by_file: HashMap<PathBuf, Vec<&String>> = HashMap::new();
    for cell in cells {
        by_file.entry(kit.netlist_file(cell)?).or_default().push(cell);
    }
    let mut prepared = HashMap::new();
    for (file, group) in by_file {
        let text = std::fs::read_to_string(&file).with_context(|| format!("reading {}", file.display()))?;
        let source = file.file_name().unwrap().to_string_lossy().to_string();
        for cell in group {
            let result = prepare_from_text(&text, &source, cell)?;
            let path = folder.join(format!("{cell}.sp"));
            std::fs::write(&path, &result.text).with_context(|| format!("writing {}", path.display()))?;
            prepared.insert(cell.clone(), (path, result));
        }
    }
    Ok(prepared)
}

#[cfg(test)]
mod tests {
    use super::*;

    const KIT_LIKE: &str = "\
.subckt PM_INVx1_ASAP7_75t_R%A vss 3 1
c1 1 vss 0.005f $X=0.1
r1 3 1 1e-05 $l=2e-09
r2 3 1 12.5
.ends
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.081
+ $Y=0.027
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g
+ PM_INVx1_ASAP7_75t_R%A
.ends
.subckt UNUSED_ASAP7_75t_R a
r1 a 0 1
.ends
";

    #[test]
    fn prepares_devices_resistors_and_pm_subcircuits() {
        let prepared = prepare_from_text(KIT_LIKE, "test.sp", "INVx1_ASAP7_75t_R").unwrap();
        let text = &prepared.text;
        assert!(text.contains("NM0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3\n"), "{text}");
        assert!(!text.to_lowercase().contains(" w="));
        assert!(text.contains("r1 3 1 1e-3\n"), "{text}");
        assert!(text.contains("r2 3 1 12.5\n"));
        assert!(text.contains(".subckt PM_INVx1_ASAP7_75t_R%A vss 3 1"));
        assert!(!text.contains("UNUSED"));
        assert!(!text.contains('$'));
        // the PM_ subcircuit comes before the cell that uses it
        assert!(text.find("PM_INVx1_ASAP7_75t_R%A vss 3 1").unwrap() < text.find(".subckt INVx1").unwrap());
        assert_eq!(prepared.ports, vec!["VSS", "VDD", "A", "Y"]);
    }

    #[test]
    fn unknown_cell_fails() {
        let error = prepare_from_text(KIT_LIKE, "test.sp", "NANDx9_ASAP7_75t_R").unwrap_err().to_string();
        assert!(error.contains("NANDx9_ASAP7_75t_R"));
        assert!(Kit::threshold_flavour("NAND2_nokit").is_err());
    }

    #[test]
    fn wrong_kit_name_fails() {
        let error = Kit::locate("nokit").unwrap_err().to_string();
        assert!(error.contains("nokit"));
    }

    #[test]
    fn real_kit_cell() {
        let kit = match Kit::locate("asap7") {
            Ok(kit) => kit,
            Err(error) => panic!("the kit must be installed for this test: {error:#}"),
        };
        let file = kit.netlist_file("BUFx4_ASAP7_75t_R").unwrap();
        let text = std::fs::read_to_string(&file).unwrap();
        let prepared = prepare_from_text(&text, "asap7sc7p5t_28_R.sp", "BUFx4_ASAP7_75t_R").unwrap();
        assert_eq!(prepared.ports, vec!["VSS", "VDD", "A", "Y"]);
        assert_eq!(prepared.text.matches("\nNM").count(), 10);
        assert!(prepared.text.contains(".subckt PM_BUFx4_ASAP7_75t_R%Y "));
        assert!(!prepared.text.contains("1e-05"));
        assert!(kit.netlist_file("DFFHQNx2_ASAP7_75t_nokit").is_err());
    }
}
