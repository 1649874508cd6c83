// The cells of the testbench and how their pins are tied

use super::Context;
use anyhow::{Result, bail};

pub const ICG: &str = "ICGx2_ASAP7_75t_R";
pub const BUFFER: &str = "BUFx4_ASAP7_75t_R";

/// Sinks from the driver outwards, at L/4, L/2, 3L/4 and L.
pub const SINKS: [&str; 4] =
    ["DFFASRHQNx1_ASAP7_75t_L", "DHLx1_ASAP7_75t_SL", "SDFHx1_ASAP7_75t_R", "DFFHQNx2_ASAP7_75t_R"];

/// Is the cell a latch that is open while its clock is high (DHL)?
pub fn transparent_high(cell: &str) -> bool {
    cell.starts_with("DHL")
}

/// Every cell of the testbench, whose netlists each deck includes.
pub fn all() -> Vec<String> {
    let mut cells = vec![ICG.to_string(), BUFFER.to_string()];
    cells.extend(SINKS.iter().map(|cell| cell.to_string()));
    cells
}

/// The nodes of an instance of `cell` in the order of its ports, from `node` of each port name
/// (upper case); a port that `node` does not know is an error.
pub fn instance_nodes(cell: &str, ports: &[String], node: &dyn Fn(&str) -> Option<String>) -> Result<String> {
    let nodes: Vec<String> = ports
        .iter()
        .map(|port| {
            node(&port.to_ascii_uppercase())
                .ok_or_else(|| anyhow::anyhow!("{cell} has a port {port} that the testbench does not know"))
        })
        .collect::<Result<_>>()?;
    Ok(nodes.join(" "))
}

/// The instance line of sink `index` (1 to 4): its clock on `clock`, its data on `data` and its
/// output on `output`. Set and reset are held inactive, scan enable and scan input low.
/// Returns the line and whether the output is inverted (QN).
pub fn sink_instance(
    index: usize,
    cell: &str,
    ports: &[String],
    clock: &str,
    data: &str,
    output: &str,
) -> Result<(String, bool)> {
    let mut nodes = Vec::new();
    let mut inverted = None;
    for port in ports {
        let node = match port.to_ascii_uppercase().as_str() {
            "VSS" | "SE" | "SI" => "vss".to_string(),
            "VDD" | "SETN" | "RESETN" => "vdd".to_string(),
            "CLK" => clock.to_string(),
            "D" => data.to_string(),
            "Q" => {
                inverted = Some(false);
                output.to_string()
            }
            "QN" => {
                inverted = Some(true);
                output.to_string()
            }
            other => bail!("sink {cell} has a port {other} that the testbench does not know"),
        };
        nodes.push(node);
    }
    let Some(inverted) = inverted else { bail!("sink {cell} has neither Q nor QN") };
    if !nodes.iter().any(|node| node == clock) || !nodes.iter().any(|node| node == data) {
        bail!("sink {cell} lacks CLK or D");
    }
    Ok((format!("xsink{index} {} {cell}", nodes.join(" ")), inverted))
}

/// The instance line of a BUFx4 named `name`, from `input` to `output`.
pub fn buffer_instance(context: &Context, name: &str, input: &str, output: &str) -> Result<String> {
    let (_, ports) = context.netlist(BUFFER)?;
    let nodes = instance_nodes(BUFFER, ports, &|port| match port {
        "VSS" | "VDD" => Some(port.to_ascii_lowercase()),
        "A" => Some(input.to_string()),
        "Y" => Some(output.to_string()),
        _ => None,
    })?;
    Ok(format!("{name} {nodes} {BUFFER}"))
}

/// The .include lines of the prepared netlists of `cells`.
pub fn includes(context: &Context, cells: &[String]) -> Result<String> {
    let mut text = String::new();
    for cell in cells {
        let (path, _) = context.netlist(cell)?;
        text.push_str(&format!(".include \"{}\"\n", path.display()));
    }
    Ok(text)
}

/// The instance lines of the four sinks, with the clock and data node of each; whether each output
/// is inverted.
pub fn sink_lines(
    context: &Context,
    clock: &dyn Fn(usize) -> String,
    data: &dyn Fn(usize) -> String,
) -> Result<(String, [bool; 4])> {
    let mut text = String::new();
    let mut inverted = [false; 4];
    for (slot, cell) in SINKS.iter().enumerate() {
        let index = slot + 1;
        let (_, ports) = context.netlist(cell)?;
        let (line, flag) = sink_instance(index, cell, ports, &clock(index), &data(index), &format!("out{index}"))?;
        text.push_str(&line);
        text.push('\n');
        inverted[slot] = flag;
    }
    Ok((text, inverted))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ports(list: &str) -> Vec<String> {
        list.split_whitespace().map(str::to_string).collect()
    }

    #[test]
    fn sinks_are_tied_inactive() {
        let (line, inverted) =
            sink_instance(1, SINKS[0], &ports("VSS VDD CLK D RESETN SETN QN"), "pin1", "d1", "out1").unwrap();
        assert_eq!(line, "xsink1 vss vdd pin1 d1 vdd vdd out1 DFFASRHQNx1_ASAP7_75t_L");
        assert!(inverted);
        let (line, inverted) =
            sink_instance(3, SINKS[2], &ports("VSS VDD CLK SE D SI QN"), "pin3", "d3", "out3").unwrap();
        assert_eq!(line, "xsink3 vss vdd pin3 vss d3 vss out3 SDFHx1_ASAP7_75t_R");
        assert!(inverted);
        let (_, inverted) = sink_instance(2, SINKS[1], &ports("VSS VDD CLK D Q"), "pin2", "d2", "out2").unwrap();
        assert!(!inverted);
    }

    #[test]
    fn instance_nodes_follow_the_port_order() {
        let node = |port: &str| match port {
            "A" => Some("in".to_string()),
            "Y" => Some("out".to_string()),
            "VDD" | "VSS" => Some(port.to_ascii_lowercase()),
            _ => None,
        };
        assert_eq!(instance_nodes(BUFFER, &ports("VSS VDD A Y"), &node).unwrap(), "vss vdd in out");
        assert!(instance_nodes(BUFFER, &ports("VSS VDD A Z"), &node).is_err());
    }

    #[test]
    fn unknown_or_missing_pins_fail() {
        assert!(sink_instance(1, "X", &ports("VSS VDD CLK D SCAN QN"), "p", "d", "o").is_err());
        assert!(sink_instance(1, "X", &ports("VSS VDD CLK D"), "p", "d", "o").is_err());
        assert!(sink_instance(1, "X", &ports("VSS VDD D QN"), "p", "d", "o").is_err());
    }
}
