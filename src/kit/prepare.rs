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

/// The gates of a cell's output stage, in the kit's netlist or a prepared one: the gate node of
/// every transistor whose drain or source lies on the net of `output`, in the order of the
/// transistors (the gclkn net of ICGx2, the output inverter's input in BUFx4). They must all lie
/// on one extracted net, whose nodes differ only by the wire resistances inside the cell.
pub fn stage_inputs(text: &str, cell: &str, output: &str) -> Result<Vec<String>> {
    let netlist = read_netlist(text)?;
    let subckt = netlist.subckts.get(cell).with_context(|| format!("cell {cell} is not in the netlist"))?;
    if !subckt.ports.iter().any(|port| port == output) {
        bail!("cell {cell} has no port {output}");
    }
    let nets = extracted_nets(&subckt.cards);
    let output_net = nets
        .iter()
        .find(|nodes| nodes.iter().any(|node| node == output))
        .with_context(|| format!("cell {cell}: no extracted net holds its port {output}"))?;
    let mut gates: Vec<String> = Vec::new();
    for card in &subckt.cards {
        // M in the kit's netlist, N once prepared for OSDI
        if card.tokens[0].starts_with(['m', 'M', 'n', 'N']) && card.tokens.len() > 4 {
            let (drain, gate, source) = (&card.tokens[1], &card.tokens[2], &card.tokens[3]);
            if (output_net.contains(drain) || output_net.contains(source)) && !gates.contains(gate) {
                gates.push(gate.clone());
            }
        }
    }
    if gates.is_empty() {
        bail!("cell {cell}: no transistor drives {output}");
    }
    on_one_net(&nets, &gates, cell, "the output stage's gates")?;
    Ok(gates)
}

/// Fails unless every node of `nodes` (at least one) lies on the extracted net of the first.
fn on_one_net(nets: &[&[String]], nodes: &[String], cell: &str, what: &str) -> Result<()> {
    let first = nodes.first().with_context(|| format!("cell {cell}: no {what}"))?;
    let net = nets
        .iter()
        .find(|net| net.contains(first))
        .with_context(|| format!("cell {cell}: node {first} lies on no extracted net"))?;
    if let Some(stray) = nodes.iter().find(|node| !net.contains(*node)) {
        bail!("cell {cell}: {what} {first} and {stray} lie on different nets");
    }
    Ok(())
}

/// The extracted nets of a cell: the nodes of each PM_ instance, without its ground and
/// subcircuit name.
fn extracted_nets(cards: &[Card]) -> Vec<&[String]> {
    cards
        .iter()
        .filter(|card| card.tokens[0].starts_with(['x', 'X']) && card.tokens.len() > 3)
        .map(|card| &card.tokens[2..card.tokens.len() - 1])
        .collect()
}

/// The nodes that the input stage of `pin` drives: the drain and source of every transistor whose
/// gate lies on the pin's extracted net, other than the rails, in the order of the transistors.
/// In every sink of the testbench the clock pin drives one inverter, so they must all lie on one
/// extracted net (the sink's internal clock node).
pub fn receiver_outputs(text: &str, cell: &str, pin: &str) -> Result<Vec<String>> {
    let netlist = read_netlist(text)?;
    let subckt = netlist.subckts.get(cell).with_context(|| format!("cell {cell} is not in the netlist"))?;
    if !subckt.ports.iter().any(|port| port == pin) {
        bail!("cell {cell} has no port {pin}");
    }
    let nets = extracted_nets(&subckt.cards);
    let pin_net = nets
        .iter()
        .find(|nodes| nodes.iter().any(|node| node == pin))
        .with_context(|| format!("cell {cell}: no extracted net holds its port {pin}"))?;
    let rails = |node: &str| node.eq_ignore_ascii_case("vdd") || node.eq_ignore_ascii_case("vss");
    let mut outputs: Vec<String> = Vec::new();
    for card in &subckt.cards {
        if card.tokens[0].starts_with(['m', 'M', 'n', 'N']) && card.tokens.len() > 4 {
            let (drain, gate, source) = (&card.tokens[1], &card.tokens[2], &card.tokens[3]);
            if !pin_net.contains(gate) {
                continue;
            }
            for node in [drain, source] {
                if !rails(node) && !outputs.contains(node) {
                    outputs.push(node.clone());
                }
            }
        }
    }
    if outputs.is_empty() {
        bail!("cell {cell}: no transistor has its gate on {pin}");
    }
    on_one_net(&nets, &outputs, cell, &format!("the nodes that {pin} drives,"))?;
    Ok(outputs)
}

/// The nodes that the inverter behind `internal` drives: the other end of every transistor whose
/// gate lies on the extracted net of `internal` and whose drain or source is a rail, in the order
/// of the transistors. The clocked pass devices on that net touch no rail and are left out. They
/// must all lie on one extracted net (the sink's second clock node).
pub fn second_outputs(text: &str, cell: &str, internal: &str) -> Result<Vec<String>> {
    let netlist = read_netlist(text)?;
    let subckt = netlist.subckts.get(cell).with_context(|| format!("cell {cell} is not in the netlist"))?;
    let nets = extracted_nets(&subckt.cards);
    let internal_net = nets
        .iter()
        .find(|nodes| nodes.iter().any(|node| node == internal))
        .with_context(|| format!("cell {cell}: node {internal} lies on no extracted net"))?;
    let rails = |node: &str| node.eq_ignore_ascii_case("vdd") || node.eq_ignore_ascii_case("vss");
    let mut outputs: Vec<String> = Vec::new();
    for card in &subckt.cards {
        if card.tokens[0].starts_with(['m', 'M', 'n', 'N']) && card.tokens.len() > 4 {
            let (drain, gate, source) = (&card.tokens[1], &card.tokens[2], &card.tokens[3]);
            if !internal_net.contains(gate) {
                continue;
            }
            let other = match (rails(drain), rails(source)) {
                (true, false) => source,
                (false, true) => drain,
                _ => continue,
            };
            if !outputs.contains(other) {
                outputs.push(other.clone());
            }
        }
    }
    if outputs.is_empty() {
        bail!("cell {cell}: no inverter has its gate on the net of {internal}");
    }
    on_one_net(&nets, &outputs, cell, &format!("the nodes of the inverter behind {internal},"))?;
    Ok(outputs)
}

/// The prepared cell with only the transistors whose gate lies on the extracted net of `pin`,
/// every wire and capacitor kept. The other nets then float, so a deck of it needs a shunt
/// to ground on every node.
pub fn only_stage(prepared: &Prepared, pin: &str) -> Result<Prepared> {
    keep_gated(prepared, pin, false)
}

/// The prepared cell with only the inverter whose gate lies on the extracted net of `node`: the
/// transistors gated there whose drain or source is a rail, every wire and capacitor kept. The
/// clocked pass devices on that net are dropped with the rest, because with the latch nodes
/// between them floating the DC sweep found no operating point at some points.
pub fn only_inverter(prepared: &Prepared, node: &str) -> Result<Prepared> {
    keep_gated(prepared, node, true)
}

fn keep_gated(prepared: &Prepared, pin: &str, rail_only: bool) -> Result<Prepared> {
    let netlist = read_netlist(&prepared.text)?;
    let cell = &prepared.cell;
    let subckt = netlist.subckts.get(cell).with_context(|| format!("cell {cell} is not in the netlist"))?;
    let nets = extracted_nets(&subckt.cards);
    let pin_net = nets
        .iter()
        .find(|nodes| nodes.iter().any(|node| node == pin))
        .with_context(|| format!("cell {cell}: no extracted net holds its port {pin}"))?;
    let devices = |card: &Card| card.tokens[0].starts_with(['m', 'M', 'n', 'N']) && card.tokens.len() > 4;
    let rails = |node: &str| node.eq_ignore_ascii_case("vdd") || node.eq_ignore_ascii_case("vss");
    let kept = |card: &Card| {
        pin_net.contains(&card.tokens[2]) && (!rail_only || rails(&card.tokens[1]) || rails(&card.tokens[3]))
    };
    let dropped: Vec<&str> =
        subckt.cards.iter().filter(|card| devices(card) && !kept(card)).map(|card| card.tokens[0].as_str()).collect();
    if dropped.len() == subckt.cards.iter().filter(|card| devices(card)).count() {
        bail!("cell {cell}: no transistor has its gate on {pin}");
    }
    let line = format!(".subckt {} {}\n", cell, prepared.ports.join(" "));
    let start =
        prepared.text.find(&line).with_context(|| format!("the prepared netlist of {cell} has no .subckt line"))?;
    let (head, body) = prepared.text.split_at(start);
    let mut text = head.to_string();
    let mut inside = true;
    for row in body.split_inclusive('\n') {
        let first = row.split_whitespace().next().unwrap_or("");
        if inside && dropped.contains(&first) {
            continue;
        }
        if first.eq_ignore_ascii_case(".ends") {
            inside = false;
        }
        text.push_str(row);
    }
    Ok(Prepared { cell: cell.clone(), ports: prepared.ports.clone(), text })
}

/// The prepared cell as a subcircuit CELL_stage with `nodes` added as its last ports, so that a
/// deck can force the output stage's gates or record one of them.
pub fn expose(prepared: &Prepared, nodes: &[String]) -> Result<(String, String)> {
    expose_as(prepared, nodes, "stage", "the output stage's gates")
}

/// The prepared cell as a subcircuit CELL_SUFFIX with `nodes` added as its last ports, with a
/// first comment line that names them as `what`.
pub fn expose_as(prepared: &Prepared, nodes: &[String], suffix: &str, what: &str) -> Result<(String, String)> {
    let line = format!(".subckt {} {}\n", prepared.cell, prepared.ports.join(" "));
    if prepared.text.matches(&line).count() != 1 {
        bail!("the prepared netlist of {} has no single .subckt line of its own", prepared.cell);
    }
    if nodes.is_empty() {
        bail!("no node of {} to expose", prepared.cell);
    }
    for node in nodes {
        if !prepared.text.split_whitespace().any(|word| word == node) {
            bail!("the prepared netlist of {} has no node {node}", prepared.cell);
        }
    }
    let name = format!("{}_{suffix}", prepared.cell);
    let added = nodes.join(" ");
    let text = prepared.text.replacen(&line, &format!(".subckt {name} {} {added}\n", prepared.ports.join(" ")), 1);
    let text = format!("* {what} {added} are the last ports of {name}\n{text}");
    Ok((name, text))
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

    const STAGED: &str = "\
.subckt PM_BUF%Y vss Y 5 6
r1 Y 5 10
.ends
.subckt PM_BUF%4 vss 7 8 9
r1 7 9 10
.ends
.subckt BUF VSS VDD A Y
M0 VSS A 9 VSS nmos_rvt L=2e-08 nfin=2
M1 N_M1_d N_M1_g VSS VSS nmos_rvt L=2e-08 nfin=3
M2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 nfin=3
x_PM_BUF%Y vss Y N_M1_d N_M2_d PM_BUF%Y
x_PM_BUF%4 vss N_M1_g N_M2_g N_M0_s PM_BUF%4
.ends
";

    #[test]
    fn stage_input_is_the_gate_of_the_output_devices() {
        assert_eq!(stage_inputs(STAGED, "BUF", "Y").unwrap(), vec!["N_M1_g", "N_M2_g"]);
        assert!(stage_inputs(STAGED, "BUF", "Z").unwrap_err().to_string().contains("no port Z"));
        // the two output devices' gates on different nets
        let split = STAGED.replace("x_PM_BUF%4 vss N_M1_g N_M2_g", "x_PM_BUF%4 vss N_M1_g N_M9_g");
        assert!(stage_inputs(&split, "BUF", "Y").unwrap_err().to_string().contains("different nets"));
        let prepared = prepare_from_text(STAGED, "t.sp", "BUF").unwrap();
        let gates = vec!["N_M1_g".to_string(), "N_M2_g".to_string()];
        let (name, text) = expose(&prepared, &gates).unwrap();
        assert_eq!(name, "BUF_stage");
        assert!(text.contains("\n.subckt BUF_stage VSS VDD A Y N_M1_g N_M2_g\n"), "{text}");
        assert!(!text.contains(".subckt BUF VSS"));
        assert!(expose(&prepared, &["N_M7_g".to_string()]).is_err());
        assert!(expose(&prepared, &[]).is_err());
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
        let gates = stage_inputs(&text, "BUFx4_ASAP7_75t_R", "Y").unwrap();
        assert_eq!(gates, ["N_M1_g", "N_M2_g", "N_M3_g", "N_M4_g", "N_M6_g", "N_M7_g", "N_M8_g", "N_M9_g"]);
        let file = kit.netlist_file("ICGx2_ASAP7_75t_R").unwrap();
        let text = std::fs::read_to_string(&file).unwrap();
        let gates = stage_inputs(&text, "ICGx2_ASAP7_75t_R", "GCLK").unwrap();
        assert_eq!(gates, ["N_M12_g", "N_M13_g", "N_M26_g", "N_M27_g"]);
        // each sink's clock pin drives one inverter
        for (cell, nodes) in [
            ("DFFHQNx2_ASAP7_75t_R", ["N_M0_s", "N_M13_s"]),
            ("SDFHx1_ASAP7_75t_R", ["N_M0_s", "N_M16_s"]),
            ("DHLx1_ASAP7_75t_SL", ["N_M0_s", "N_M8_s"]),
            ("DFFASRHQNx1_ASAP7_75t_L", ["N_M0_s", "N_M16_s"]),
        ] {
            let text = std::fs::read_to_string(kit.netlist_file(cell).unwrap()).unwrap();
            assert_eq!(receiver_outputs(&text, cell, "CLK").unwrap(), nodes, "{cell}");
        }
        // the inverter behind the internal clock node of the two sinks that have the two-inverter
        // stage model
        for (cell, nodes) in
            [("DFFHQNx2_ASAP7_75t_R", ["N_M1_d", "N_M14_d"]), ("SDFHx1_ASAP7_75t_R", ["N_M1_d", "N_M17_d"])]
        {
            let text = std::fs::read_to_string(kit.netlist_file(cell).unwrap()).unwrap();
            assert_eq!(second_outputs(&text, cell, "N_M0_s").unwrap(), nodes, "{cell}");
        }
    }

    const RECEIVING: &str = "\
.subckt PM_FLOP%CLK vss CLK 3 4
r1 CLK 3 10
r2 3 4 10
.ends
.subckt PM_FLOP%6 vss 5 6 7 8
r1 5 6 10
r2 6 7 10
r3 7 8 10
.ends
.subckt FLOP VSS VDD CLK D QN
M0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 nfin=2
M1 VDD N_M1_g N_M1_s VDD pmos_rvt L=2e-08 nfin=2
M2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=1
M3 QN N_M3_g VSS VSS nmos_rvt L=2e-08 nfin=1
x_PM_FLOP%CLK vss CLK N_M0_g N_M1_g PM_FLOP%CLK
x_PM_FLOP%6 vss N_M0_s N_M1_s N_M2_g N_M3_g PM_FLOP%6
.ends
";

    #[test]
    fn receiver_outputs_are_the_nodes_that_the_pin_drives() {
        assert_eq!(receiver_outputs(RECEIVING, "FLOP", "CLK").unwrap(), vec!["N_M0_s", "N_M1_s"]);
        assert!(receiver_outputs(RECEIVING, "FLOP", "SCLK").unwrap_err().to_string().contains("no port SCLK"));
        // a pin that gates nothing
        let idle = RECEIVING.replace("vss CLK N_M0_g N_M1_g", "vss CLK N_M8_g N_M9_g");
        assert!(receiver_outputs(&idle, "FLOP", "CLK").unwrap_err().to_string().contains("no transistor has its gate"));
        // a pin whose stage drives two nets
        let split = RECEIVING.replace("M1 VDD N_M1_g N_M1_s", "M1 VDD N_M1_g QN");
        let error = receiver_outputs(&split, "FLOP", "CLK").unwrap_err().to_string();
        assert!(error.contains("different nets"), "{error}");
        // a pin on no extracted net
        let bare = RECEIVING.replace("x_PM_FLOP%CLK vss CLK", "x_PM_FLOP%CLK vss CLKX");
        assert!(receiver_outputs(&bare, "FLOP", "CLK").unwrap_err().to_string().contains("no extracted net"));
        let prepared = prepare_from_text(RECEIVING, "t.sp", "FLOP").unwrap();
        let stage = only_stage(&prepared, "CLK").unwrap();
        assert!(
            stage.text.contains("\nNM0 VSS N_M0_g N_M0_s VSS") && stage.text.contains("\nNM1 VDD N_M1_g N_M1_s VDD")
        );
        assert!(!stage.text.contains("NM2") && !stage.text.contains("NM3"), "{}", stage.text);
        assert!(stage.text.contains("x_PM_FLOP%6") && stage.text.contains(".subckt PM_FLOP%6"));
        assert!(only_stage(&prepared, "D").is_err());
        let outputs = ["N_M0_s".to_string(), "N_M1_s".to_string()];
        let (name, text) = expose_as(&prepared, &outputs, "receiver", "the clock inverter's outputs").unwrap();
        assert_eq!(name, "FLOP_receiver");
        assert!(text.starts_with("* the clock inverter's outputs N_M0_s N_M1_s are the last ports of FLOP_receiver\n"));
        assert!(text.contains("\n.subckt FLOP_receiver VSS VDD CLK D QN N_M0_s N_M1_s\n"), "{text}");
    }

    #[test]
    fn second_outputs_are_the_inverter_behind_the_internal_node() {
        // M2 is the inverter's pull-down, M3 a device that touches no rail through its channel
        let behind = RECEIVING
            .replace("M3 QN N_M3_g VSS VSS", "M3 QN N_M3_g N_M5_s VSS")
            .replace("M2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=1\n", "M2 N_M2_d N_M2_g VSS VSS nmos_rvt L=2e-08 nfin=1\nM4 VDD N_M4_g N_M4_s VDD pmos_rvt L=2e-08 nfin=1\nx_PM_FLOP%9 vss N_M2_d N_M4_s PM_FLOP%9\n")
            .replace("N_M2_g N_M3_g PM_FLOP%6", "N_M2_g N_M3_g N_M4_g PM_FLOP%6")
            .replace(".subckt FLOP ", ".subckt PM_FLOP%9 vss 1 2\nr1 1 2 10\n.ends\n.subckt FLOP ");
        assert_eq!(second_outputs(&behind, "FLOP", "N_M0_s").unwrap(), vec!["N_M2_d", "N_M4_s"]);
        let prepared = prepare_from_text(&behind, "t.sp", "FLOP").unwrap();
        let inverter = only_inverter(&prepared, "N_M0_s").unwrap();
        assert!(inverter.text.contains("\nNM2 N_M2_d N_M2_g VSS") && inverter.text.contains("\nNM4 VDD N_M4_g N_M4_s"));
        assert!(!inverter.text.contains("\nNM3 ") && !inverter.text.contains("\nNM0 "), "{}", inverter.text);
        assert!(only_stage(&prepared, "N_M0_s").unwrap().text.contains("\nNM3 "));
        // with the pull-up's output on a net of its own
        let split = behind.replace("x_PM_FLOP%9 vss N_M2_d N_M4_s", "x_PM_FLOP%9 vss N_M2_d N_M9_s");
        let error = second_outputs(&split, "FLOP", "N_M0_s").unwrap_err().to_string();
        assert!(error.contains("different nets"), "{error}");
        // a node on no net, and a net whose gates touch no rail
        assert!(second_outputs(&behind, "FLOP", "N_M7_s").unwrap_err().to_string().contains("no extracted net"));
        let idle = behind
            .replace("M2 N_M2_d N_M2_g VSS VSS", "M2 N_M2_d N_M2_g N_M6_s VSS")
            .replace("M4 VDD N_M4_g", "M4 N_M8_d N_M4_g");
        let error = second_outputs(&idle, "FLOP", "N_M0_s").unwrap_err().to_string();
        assert!(error.contains("no inverter"), "{error}");
    }
}
