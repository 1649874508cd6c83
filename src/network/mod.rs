// Coupled RC networks and their SPICE subcircuit form

use crate::spice::netlist::{element, read_netlist};
use anyhow::{Result, anyhow, bail};
use std::collections::HashMap;

/// Where a port sits on the net.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Role {
    VictimDriver,
    /// 1 to 4, from the driver outwards
    Sink(u8),
    AggressorDriver(u8),
    AggressorFar(u8),
}

impl Role {
    pub const SINKS: u8 = 4;

    pub fn name(self) -> String {
        match self {
            Role::VictimDriver => "victim_driver".into(),
            Role::Sink(index) => format!("sink{index}"),
            Role::AggressorDriver(index) => format!("aggressor{index}_driver"),
            Role::AggressorFar(index) => format!("aggressor{index}_far"),
        }
    }

    /// The subcircuit's port order for a net with `aggressors` aggressors.
    pub fn order(aggressors: u8) -> Vec<Role> {
        let mut roles = vec![Role::VictimDriver];
        roles.extend((1..=Role::SINKS).map(Role::Sink));
        for index in 1..=aggressors {
            roles.push(Role::AggressorDriver(index));
            roles.push(Role::AggressorFar(index));
        }
        roles
    }

    /// The wire the port is on: 0 for the victim, k for aggressor k.
    pub fn wire(self) -> u8 {
        match self {
            Role::VictimDriver | Role::Sink(_) => 0,
            Role::AggressorDriver(index) | Role::AggressorFar(index) => index,
        }
    }
}

/// A two-terminal element; `b` is None for a capacitor to ground.
#[derive(Debug, Clone, PartialEq)]
pub struct Element {
    pub name: String,
    pub a: usize,
    pub b: Option<usize>,
    pub value: f64,
}

/// An RC network in SI units. Coupling capacitors stay between their two nodes.
#[derive(Debug, Clone, PartialEq)]
pub struct Network {
    pub name: String,
    pub nodes: Vec<String>,
    pub resistors: Vec<Element>,
    pub grounded: Vec<Element>,
    pub couplings: Vec<Element>,
    pub ports: Vec<(Role, usize)>,
}

impl Network {
    pub fn aggressors(&self) -> u8 {
        self.ports.iter().map(|(role, _)| role.wire()).max().unwrap_or(0)
    }

    pub fn port(&self, role: Role) -> Result<usize> {
        self.ports
            .iter()
            .find(|(port, _)| *port == role)
            .map(|(_, node)| *node)
            .ok_or_else(|| anyhow!("net {} has no port {}", self.name, role.name()))
    }

    /// The wire of every node (0 victim, k aggressor k), found through the resistors from the ports.
    pub fn wires(&self) -> Result<Vec<u8>> {
        let mut neighbours: Vec<Vec<usize>> = vec![Vec::new(); self.nodes.len()];
        for resistor in &self.resistors {
            let b = resistor.b.ok_or_else(|| anyhow!("resistor {} goes to ground", resistor.name))?;
            neighbours[resistor.a].push(b);
            neighbours[b].push(resistor.a);
        }
        let mut wire: Vec<Option<u8>> = vec![None; self.nodes.len()];
        for (role, start) in &self.ports {
            let mut stack = vec![*start];
            while let Some(node) = stack.pop() {
                match wire[node] {
                    Some(found) if found == role.wire() => continue,
                    Some(found) => bail!(
                        "net {}: node {} joins wire {} and wire {} through resistors",
                        self.name,
                        self.nodes[node],
                        found,
                        role.wire()
                    ),
                    None => wire[node] = Some(role.wire()),
                }
                stack.extend(&neighbours[node]);
            }
        }
        wire.iter()
            .enumerate()
            .map(|(node, found)| {
                found.ok_or_else(|| anyhow!("net {}: node {} reaches no port", self.name, self.nodes[node]))
            })
            .collect()
    }

    /// Capacitance on wire `wire` (0 the victim, k aggressor k): its grounded capacitors and
    /// every coupling capacitor with an end on it, as a driver sees them with the other wires
    /// held.
    pub fn wire_capacitance(&self, wire: u8) -> Result<f64> {
        if !self.ports.iter().any(|(role, _)| role.wire() == wire) {
            bail!("net {} has no wire {wire}", self.name);
        }
        let wires = self.wires()?;
        let on = |node: usize| wires[node] == wire;
        let grounded = Self::total(&self.grounded, |element| on(element.a));
        let coupled = Self::total(&self.couplings, |element| on(element.a) || element.b.is_some_and(on));
        Ok(grounded + coupled)
    }

    /// Checks what every user of a network relies on.
    pub fn validate(&self) -> Result<()> {
        let expected = Role::order(self.aggressors());
        let roles: Vec<Role> = self.ports.iter().map(|(role, _)| *role).collect();
        if roles != expected {
            bail!("net {}: ports are not in the order {:?}", self.name, expected);
        }
        for element in self.resistors.iter().chain(&self.grounded).chain(&self.couplings) {
            if !(element.value.is_finite() && element.value > 0.0) {
                bail!("net {}: element {} has value {}", self.name, element.name, element.value);
            }
        }
        let wires = self.wires()?;
        self.check_driven()?;
        for coupling in &self.couplings {
            let b = coupling.b.ok_or_else(|| anyhow!("coupling capacitor {} goes to ground", coupling.name))?;
            if wires[coupling.a] == wires[b] {
                bail!("net {}: coupling capacitor {} is inside one wire", self.name, coupling.name);
            }
        }
        Ok(())
    }

    /// Fails where a node has no resistive path to a driver port, naming the first such node, the
    /// ports that hang from it and the resistors of the part that is cut off.
    fn check_driven(&self) -> Result<()> {
        let mut neighbours: Vec<Vec<usize>> = vec![Vec::new(); self.nodes.len()];
        for resistor in &self.resistors {
            if let Some(b) = resistor.b {
                neighbours[resistor.a].push(b);
                neighbours[b].push(resistor.a);
            }
        }
        let mut reached = vec![false; self.nodes.len()];
        let mut stack: Vec<usize> = self
            .ports
            .iter()
            .filter(|(role, _)| matches!(role, Role::VictimDriver | Role::AggressorDriver(_)))
            .map(|(_, node)| *node)
            .collect();
        while let Some(node) = stack.pop() {
            if !std::mem::replace(&mut reached[node], true) {
                stack.extend(&neighbours[node]);
            }
        }
        if reached.iter().all(|reached| *reached) {
            return Ok(());
        }
        let ports: Vec<String> =
            self.ports.iter().filter(|(_, node)| !reached[*node]).map(|(role, _)| role.name()).collect();
        let mut cut: Vec<String> = self
            .resistors
            .iter()
            .filter(|resistor| !reached[resistor.a])
            .map(|resistor| resistor.name.clone())
            .collect();
        if cut.len() > 4 {
            let more = cut.len() - 3;
            cut.truncate(3);
            cut.push(format!("{more} more"));
        }
        let first =
            self.resistors.iter().find(|resistor| !reached[resistor.a] || resistor.b.is_some_and(|b| !reached[b]));
        let node = match first {
            Some(resistor) => {
                let b = resistor.b.map_or("0", |b| self.nodes[b].as_str());
                format!("resistor {} ({} {b}) and the", resistor.name, self.nodes[resistor.a])
            }
            None => "the".to_string(),
        };
        let lost = self.nodes.iter().zip(&reached).filter(|(_, reached)| !**reached).count();
        bail!(
            "net {}: {node} {lost} nodes beyond it reach no driver through resistors (ports cut off: {}; resistors \
             cut off: {})",
            self.name,
            if ports.is_empty() { "none".to_string() } else { ports.join(", ") },
            if cut.is_empty() { "none".to_string() } else { cut.join(", ") }
        )
    }

    /// Sum of the values of `elements` whose nodes satisfy `keep`.
    pub fn total(elements: &[Element], mut keep: impl FnMut(&Element) -> bool) -> f64 {
        elements.iter().filter(|element| keep(element)).map(|element| element.value).sum()
    }

    /// The subcircuit text; `comments` go first, each as a '*' line.
    pub fn to_spice(&self, comments: &[String]) -> String {
        let mut text = String::new();
        for comment in comments {
            text.push_str(&format!("* {comment}\n"));
        }
        let roles: Vec<String> = self.ports.iter().map(|(role, _)| role.name()).collect();
        text.push_str(&format!("* ports: {}\n", roles.join(" ")));
        let ports: Vec<&str> = self.ports.iter().map(|(_, node)| self.nodes[*node].as_str()).collect();
        text.push_str(&format!(".subckt {} {}\n", self.name, ports.join(" ")));
        for element in self.resistors.iter().chain(&self.grounded).chain(&self.couplings) {
            let b = element.b.map_or("0", |node| self.nodes[node].as_str());
            // shortest text that reads back to the same f64
            text.push_str(&format!("{} {} {} {:e}\n", element.name, self.nodes[element.a], b, element.value));
        }
        text.push_str(&format!(".ends {}\n", self.name));
        text
    }

    /// Reads a file of one subcircuit of R and C elements; the port count gives the aggressors.
    pub fn from_spice(text: &str) -> Result<Network> {
        let netlist = read_netlist(text)?;
        if netlist.subckts.is_empty() {
            bail!("the file holds no SPICE subcircuit (.subckt NAME PORTS ... .ends), so it is no net");
        }
        if !netlist.top.is_empty() {
            bail!("line {}: element outside the subcircuit", netlist.top[0].line);
        }
        let subckt = match netlist.subckts.values().collect::<Vec<_>>().as_slice() {
            [one] => *one,
            found => bail!("expected one subcircuit, found {}", found.len()),
        };
        let aggressors = match subckt.ports.len() {
            7 => 1,
            9 => 2,
            count => bail!("subcircuit {} has {count} ports; a net has 7 (one aggressor) or 9", subckt.name),
        };

        let mut nodes = Vec::new();
        let mut index: HashMap<String, usize> = HashMap::new();
        let mut node = |name: &str| -> usize {
            *index.entry(name.to_string()).or_insert_with(|| {
                nodes.push(name.to_string());
                nodes.len() - 1
            })
        };
        let ports: Vec<(Role, usize)> =
            Role::order(aggressors).into_iter().zip(&subckt.ports).map(|(role, name)| (role, node(name))).collect();

        let mut network = Network {
            name: subckt.name.clone(),
            nodes: Vec::new(),
            resistors: Vec::new(),
            grounded: Vec::new(),
            couplings: Vec::new(),
            ports,
        };
        let mut names: HashMap<String, usize> = HashMap::new();
        for card in &subckt.cards {
            let line = card.line;
            let (name, a, b, value) = element(card, &mut names)?;
            if a == "0" {
                bail!("line {line}: element {name} has ground as its first node");
            }
            let element = Element { name: name.to_string(), a: node(a), b: (b != "0").then(|| node(b)), value };
            match (name.chars().next().map(|c| c.to_ascii_uppercase()), element.b) {
                (Some('R'), Some(_)) => network.resistors.push(element),
                (Some('R'), None) => bail!("line {line}: resistor {name} goes to ground"),
                (Some('C'), None) => network.grounded.push(element),
                (Some('C'), Some(_)) => network.couplings.push(element),
                _ => bail!("line {line}: element {name} is neither R nor C"),
            }
        }
        network.nodes = nodes;
        network.validate()?;
        Ok(network)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const NET: &str = "* two-segment net\n* ports: victim_driver sink1 sink2 sink3 sink4 aggressor1_driver aggressor1_far\n\
        .subckt tiny v0 v1 v1 v2 v2 a1_0 a1_2\n\
        Rv1 v0 v1 10\nRv2 v1 v2 10\nRa1_1 a1_0 a1_1 5\nRa1_2 a1_1 a1_2 5\n\
        Cv0 v0 0 1f\nCv1 v1 0 2f\nCv2 v2 0 1f\nCa1_1 a1_1 0 3f\nCc1_1 v1 a1_1 0.5f\n.ends tiny\n";

    #[test]
    fn reads_wires_and_totals() {
        let network = Network::from_spice(NET).unwrap();
        assert_eq!(network.aggressors(), 1);
        assert_eq!(network.nodes[network.port(Role::Sink(3)).unwrap()], "v2");
        assert_eq!(network.wires().unwrap(), vec![0, 0, 0, 1, 1, 1]);
        assert!((Network::total(&network.grounded, |_| true) - 7e-15).abs() < 1e-27);
        assert_eq!(network.couplings.len(), 1);
    }

    #[test]
    fn a_wire_carries_its_grounded_capacitors_and_every_coupling_to_it() {
        let network = Network::from_spice(NET).unwrap();
        // victim 1 + 2 + 1 fF grounded and 0.5 fF coupled; aggressor 3 fF and the same 0.5 fF
        assert!((network.wire_capacitance(0).unwrap() - 4.5e-15).abs() < 1e-27);
        assert!((network.wire_capacitance(1).unwrap() - 3.5e-15).abs() < 1e-27);
        assert!(network.wire_capacitance(2).unwrap_err().to_string().contains("no wire 2"));
    }

    #[test]
    fn round_trip() {
        let network = Network::from_spice(NET).unwrap();
        let text = network.to_spice(&["again".into()]);
        let again = Network::from_spice(&text).unwrap();
        assert_eq!(again, network);
    }

    #[test]
    fn garbled_elements_fail_by_line() {
        for (from, to, needle) in [
            ("Rv2 v1 v2 10", "Rv2 v1 v2 1.0.0", "line 5"),
            ("Cv1 v1 0 2f", "Cv1 v1 0", "line 9"),
            ("Cv1 v1 0 2f", "Lv1 v1 0 2f", "neither R nor C"),
            ("Rv2 v1 v2 10", "Rv2 v1 0 10", "goes to ground"),
            ("Cv1 v1 0 2f", "Cv0 v1 0 2f", "also on line 8"),
            ("Cc1_1 v1 a1_1", "Cc1_1 v1 v2", "inside one wire"),
            ("Ra1_1 a1_0 a1_1 5", "Ra1_1 a1_0 v1 5", "joins wire"),
            ("Cv2 v2 0 1f", "Cv2 v2 0 -1f", "value"),
            (" a1_0 a1_2\n", " a1_0\n", "6 ports"),
            (".ends tiny\n", "", "no .ends"),
        ] {
            let error = match Network::from_spice(&NET.replacen(from, to, 1)) {
                Err(error) => format!("{error:#}"),
                Ok(_) => panic!("{to} was read"),
            };
            assert!(error.contains(needle), "{to}: {error}");
        }
    }
}
