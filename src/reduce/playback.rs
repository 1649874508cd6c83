// The reduced net as a SPICE subcircuit that ngspice runs in place of the ladder

use super::arnoldi::orthonormalise;
use super::moments::Mna;
use crate::network::{Network, Role};
use crate::spice::netlist::{element, read_netlist};
use anyhow::{Context, Result, anyhow, bail};
use nalgebra::{DMatrix, DVector};
use std::collections::HashMap;

/// Krylov blocks of the written model. Each block has a column a port (seven or nine), so three
/// blocks give at most 28 or 36 states; the linear ngspice test finds two blocks already equal to
/// the ladder in delay and glitch to the digits that ngspice prints.
pub const ORDER: usize = 3;

/// Conductance from every driver node to ground while the net is factored and projected. The net
/// alone has no DC path, so its G is singular. The ties are taken out of the projected G again,
/// which is exact because the port voltages are states of their own.
pub const TIE: f64 = 1e-3;

/// Capacitance of every internal node to ground.
pub const INTERNAL_CAPACITANCE: f64 = 1e-15;

/// Internal nodes are named with this and their number.
pub const INTERNAL_PREFIX: &str = "red_m";

/// A reduced net. The first states are the distinct port nodes, the others are internal nodes,
/// each with INTERNAL_CAPACITANCE and one conductance to ground and coupled to the ports only.
#[derive(Debug, Clone)]
pub struct Playback {
    pub name: String,
    /// role and node of every port, in the order of the net's subcircuit line
    pub ports: Vec<(Role, String)>,
    /// distinct port nodes, in the order of first use
    pub nodes: Vec<String>,
    /// states of the driver nodes
    pub drivers: Vec<usize>,
    /// G without the ties, and C
    pub g: DMatrix<f64>,
    pub c: DMatrix<f64>,
    pub order: usize,
    pub size: usize,
}

/// The distinct port nodes and the states of the driver nodes among them.
fn port_states(network: &Network) -> (Vec<usize>, Vec<usize>) {
    let mut nodes: Vec<usize> = Vec::new();
    for (_, node) in &network.ports {
        if !nodes.contains(node) {
            nodes.push(*node);
        }
    }
    let drivers = network
        .ports
        .iter()
        .filter(|(role, _)| matches!(role, Role::VictimDriver | Role::AggressorDriver(_)))
        .filter_map(|(_, node)| nodes.iter().position(|found| found == node))
        .collect();
    (nodes, drivers)
}

fn tied(network: &Network) -> Result<Mna> {
    let wires = usize::from(network.aggressors()) + 1;
    Mna::new(network, &vec![1.0 / TIE; wires])
}

fn unit(size: usize, node: usize) -> DVector<f64> {
    let mut vector = DVector::zeros(size);
    vector[node] = 1.0;
    vector
}

fn symmetric(matrix: &DMatrix<f64>) -> DMatrix<f64> {
    (matrix + matrix.transpose()) * 0.5
}

/// Reduces a net by block Krylov projection from every port node, `order` blocks deep, with the
/// port voltages kept as states.
pub fn reduce(network: &Network, order: usize) -> Result<Playback> {
    if order == 0 {
        bail!("net {}: a reduced model needs at least one Krylov block", network.name);
    }
    network.validate()?;
    let (nodes, drivers) = port_states(network);
    let mna = tied(network)?;
    let size = network.nodes.len();

    // Krylov space
    let mut krylov: Vec<DVector<f64>> = Vec::new();
    let mut block: Vec<DVector<f64>> = nodes.iter().map(|&node| mna.factor.solve(&unit(size, node))).collect();
    for _ in 0..order {
        let added = orthonormalise(&krylov, block);
        if added.is_empty() {
            break;
        }
        block = added.iter().map(|vector| mna.factor.solve(&mna.c_entries.times(vector))).collect();
        krylov.extend(added);
    }

    // port voltages as states
    let zeroed: Vec<DVector<f64>> = krylov
        .into_iter()
        .map(|mut vector| {
            for &node in &nodes {
                vector[node] = 0.0;
            }
            vector
        })
        .collect();
    let mut columns: Vec<DVector<f64>> = nodes.iter().map(|&node| unit(size, node)).collect();
    columns.extend(orthonormalise(&[], zeroed));
    let basis = DMatrix::from_columns(&columns);

    // projection
    let mut g = symmetric(&mna.g_entries.project(&basis));
    let c = symmetric(&mna.c_entries.project(&basis));
    for &state in &drivers {
        g[(state, state)] -= TIE;
    }
    let (g, c) = diagonalise(&g, &c, nodes.len()).with_context(|| format!("net {}", network.name))?;

    let ports = network.ports.iter().map(|(role, node)| (*role, network.nodes[*node].clone())).collect();
    let nodes: Vec<String> = nodes.iter().map(|&node| network.nodes[node].clone()).collect();
    if let Some(clash) = nodes.iter().find(|node| node.to_ascii_lowercase().starts_with(INTERNAL_PREFIX)) {
        bail!("net {}: port node {clash} could clash with the internal nodes {INTERNAL_PREFIX}N", network.name);
    }
    let size = g.nrows();
    Ok(Playback { name: network.name.clone(), ports, nodes, drivers, g, c, order, size })
}

/// Turns the internal states into ones with C = INTERNAL_CAPACITANCE times the identity and a
/// diagonal G, from the generalized eigenproblem of the internal block (slowest first). The port
/// states stay as they are.
fn diagonalise(g: &DMatrix<f64>, c: &DMatrix<f64>, ports: usize) -> Result<(DMatrix<f64>, DMatrix<f64>)> {
    let size = g.nrows();
    let inner = size - ports;
    if inner == 0 {
        return Ok((g.clone(), c.clone()));
    }
    let lower = c
        .view((ports, ports), (inner, inner))
        .into_owned()
        .cholesky()
        .ok_or_else(|| anyhow!("the internal block of the reduced C is not positive definite"))?
        .l();
    let singular = || anyhow!("the internal block of the reduced C is singular");
    let half = lower.solve_lower_triangular(&g.view((ports, ports), (inner, inner))).ok_or_else(singular)?;
    let m = lower.solve_lower_triangular(&half.transpose()).ok_or_else(singular)?;
    let eigen = symmetric(&m).symmetric_eigen();
    let mut modes: Vec<usize> = (0..inner).collect();
    modes.sort_by(|&a, &b| eigen.eigenvalues[a].total_cmp(&eigen.eigenvalues[b]));
    let rates: Vec<f64> = modes.iter().map(|&mode| eigen.eigenvalues[mode]).collect();
    if let Some(bad) = rates.iter().find(|rate| !(**rate > 0.0)) {
        bail!("the internal block of the reduced G has eigenvalue {bad:e}");
    }
    let q = DMatrix::from_fn(inner, inner, |i, k| eigen.eigenvectors[(i, modes[k])]);
    let scaled = lower.tr_solve_lower_triangular(&q).ok_or_else(singular)? * INTERNAL_CAPACITANCE.sqrt();

    let mut transform = DMatrix::identity(size, size);
    transform.view_mut((ports, ports), (inner, inner)).copy_from(&scaled);
    let mut g = symmetric(&(transform.transpose() * g * &transform));
    let mut c = symmetric(&(transform.transpose() * c * &transform));
    // the internal blocks as they are in exact arithmetic
    for i in 0..inner {
        for j in 0..inner {
            let diagonal = i == j;
            g[(ports + i, ports + j)] = if diagonal { INTERNAL_CAPACITANCE * rates[i] } else { 0.0 };
            c[(ports + i, ports + j)] = if diagonal { INTERNAL_CAPACITANCE } else { 0.0 };
        }
    }
    Ok((g, c))
}

impl Playback {
    pub fn internal(&self) -> usize {
        self.size - self.nodes.len()
    }

    fn node(&self, state: usize) -> String {
        match self.nodes.get(state) {
            Some(node) => node.clone(),
            None => format!("{INTERNAL_PREFIX}{}", state - self.nodes.len() + 1),
        }
    }

    /// The subcircuit text; `comments` go first, each as a '*' line. Every matrix entry becomes
    /// a two-terminal element, -M(i, j) between nodes i and j and the row sum from node i to
    /// ground, named by the state numbers (0 for ground). Conductances are written as resistors.
    /// Either kind of element may be negative, which ngspice takes without a warning.
    pub fn to_spice(&self, comments: &[String]) -> String {
        let mut text = String::new();
        for comment in comments {
            text.push_str(&format!("* {comment}\n"));
        }
        text.push_str(&format!(
            "* reduced model of net {} generated by varcx: block Krylov order {}, {} port nodes and {} internal \
             nodes; do not edit\n",
            self.name,
            self.order,
            self.nodes.len(),
            self.internal()
        ));
        let roles: Vec<String> = self.ports.iter().map(|(role, _)| role.name()).collect();
        text.push_str(&format!("* ports: {}\n", roles.join(" ")));
        let ports: Vec<&str> = self.ports.iter().map(|(_, node)| node.as_str()).collect();
        text.push_str(&format!(".subckt {} {}\n", self.name, ports.join(" ")));

        let names: Vec<String> = (0..self.size).map(|state| self.node(state)).collect();
        for (kind, matrix) in [('R', &self.g), ('C', &self.c)] {
            for i in 0..self.size {
                let mut elements = vec![(0, "0", matrix.row(i).sum())];
                elements.extend((i + 1..self.size).map(|j| (j + 1, names[j].as_str(), -matrix[(i, j)])));
                for (number, b, value) in elements {
                    let written = if kind == 'R' { 1.0 / value } else { value };
                    // a conductance too small for a finite resistance is left out like a zero
                    if value == 0.0 || !written.is_finite() {
                        continue;
                    }
                    text.push_str(&format!("{kind}{}_{number} {} {b} {written:e}\n", i + 1, names[i]));
                }
            }
        }
        text.push_str(&format!(".ends {}\n", self.name));
        text
    }

    /// Block moments at the port nodes, as `port_moments` gives them.
    pub fn moments(&self, count: usize) -> Result<Vec<DMatrix<f64>>> {
        port_moments(&self.g, &self.c, self.nodes.len(), &self.drivers, TIE, count)
    }
}

/// Reads a subcircuit of two-terminal R and C elements, as `Playback::to_spice` writes it, into
/// its port names and its G and C. The states are the distinct port nodes in the order of the
/// port list, then the other nodes in the order in which the elements name them.
pub fn read(text: &str) -> Result<(Vec<String>, DMatrix<f64>, DMatrix<f64>)> {
    let netlist = read_netlist(text)?;
    if let Some(card) = netlist.top.first() {
        bail!("line {}: element outside the subcircuit", card.line);
    }
    let subckt = match netlist.subckts.values().collect::<Vec<_>>().as_slice() {
        [one] => *one,
        found => bail!("expected one subcircuit, found {}", found.len()),
    };
    if subckt.ports.iter().any(|port| port == "0") {
        bail!("subcircuit {} has ground as a port", subckt.name);
    }

    let mut states: Vec<String> = Vec::new();
    let mut index: HashMap<String, usize> = HashMap::new();
    let mut state = |name: &str| -> Option<usize> {
        (name != "0").then(|| {
            *index.entry(name.to_string()).or_insert_with(|| {
                states.push(name.to_string());
                states.len() - 1
            })
        })
    };
    for port in &subckt.ports {
        state(port);
    }
    let mut names: HashMap<String, usize> = HashMap::new();
    let mut stamps = Vec::new();
    for card in &subckt.cards {
        let line = card.line;
        let (name, a, b, value) = element(card, &mut names)?;
        if a == b {
            bail!("line {line}: element {name} has both ends on {a}");
        }
        let (conductance, value) = match name.chars().next().map(|first| first.to_ascii_uppercase()) {
            Some('R') if value == 0.0 => bail!("line {line}: resistor {name} has no resistance"),
            Some('R') => (true, 1.0 / value),
            Some('C') => (false, value),
            _ => bail!("line {line}: element {name} is neither R nor C"),
        };
        stamps.push((conductance, state(a), state(b), value));
    }

    let size = states.len();
    let mut g = DMatrix::zeros(size, size);
    let mut c = DMatrix::zeros(size, size);
    for (conductance, a, b, value) in stamps {
        let matrix = if conductance { &mut g } else { &mut c };
        for (i, j) in [(a, b), (b, a)] {
            if let Some(i) = i {
                matrix[(i, i)] += value;
                if let Some(j) = j {
                    matrix[(i, j)] -= value;
                }
            }
        }
    }
    Ok((subckt.ports.clone(), g, c))
}

/// Block moments m_k = L^T (-G^-1 C)^k G^-1 B for k below `count`, with a unit current into each
/// of the first `ports` states, the voltages at the same states, and `tie` from each of the
/// `drivers` states to ground.
pub fn port_moments(
    g: &DMatrix<f64>,
    c: &DMatrix<f64>,
    ports: usize,
    drivers: &[usize],
    tie: f64,
    count: usize,
) -> Result<Vec<DMatrix<f64>>> {
    let size = g.nrows();
    if g.shape() != (size, size) || c.shape() != (size, size) {
        bail!("G is {:?} and C is {:?}; both must be square and of one size", g.shape(), c.shape());
    }
    if ports > size || drivers.iter().any(|&state| state >= ports) {
        bail!("{ports} ports with drivers at {drivers:?} in a model of {size} states");
    }
    let mut tied = g.clone();
    for &state in drivers {
        tied[(state, state)] += tie;
    }
    let lu = tied.lu();
    let singular = || anyhow!("G with the ties is singular");
    let mut x = lu.solve(&DMatrix::identity(size, ports)).ok_or_else(singular)?;
    let mut moments = Vec::with_capacity(count);
    for k in 0..count {
        moments.push(x.rows(0, ports).into_owned());
        if k + 1 < count {
            x = -lu.solve(&(c * &x)).ok_or_else(singular)?;
        }
    }
    Ok(moments)
}

/// Block moments of the full net at its distinct port nodes, in the order of `Playback::nodes`.
pub fn network_moments(network: &Network, count: usize) -> Result<Vec<DMatrix<f64>>> {
    let (nodes, drivers) = port_states(network);
    let mna = tied(network)?;
    let mut order = nodes.clone();
    order.extend((0..network.nodes.len()).filter(|node| !nodes.contains(node)));
    let size = order.len();
    let permute = |matrix: &DMatrix<f64>| DMatrix::from_fn(size, size, |i, j| matrix[(order[i], order[j])]);
    let mut g = permute(&mna.g);
    for &state in &drivers {
        g[(state, state)] -= TIE;
    }
    port_moments(&g, &permute(&mna.c), nodes.len(), &drivers, TIE, count)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    // The net of the network tests, whose sinks share nodes. Its aggressor ends get a capacitor
    // each, because Mna refuses a node without one.
    const NET: &str = "* ports: victim_driver sink1 sink2 sink3 sink4 aggressor1_driver aggressor1_far\n\
        .subckt tiny v0 v1 v1 v2 v2 a1_0 a1_2\n\
        Rv1 v0 v1 10\nRv2 v1 v2 10\nRa1_1 a1_0 a1_1 5\nRa1_2 a1_1 a1_2 5\n\
        Cv0 v0 0 1f\nCv1 v1 0 2f\nCv2 v2 0 1f\nCa1_0 a1_0 0 1f\nCa1_1 a1_1 0 3f\nCa1_2 a1_2 0 1f\n\
        Cc1_1 v1 a1_1 0.5f\n.ends tiny\n";

    fn case(name: &str) -> Network {
        super::super::read_case(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)).unwrap()
    }

    /// Largest difference of an entry, relative to the entry or to a thousandth of the largest
    /// entry of its moment, whichever is more.
    fn gap(ours: &[DMatrix<f64>], reference: &[DMatrix<f64>]) -> f64 {
        assert_eq!(ours.len(), reference.len());
        ours.iter()
            .zip(reference)
            .map(|(a, b)| {
                let floor = 1e-3 * b.amax();
                a.zip_map(b, |x, y| (x - y).abs() / y.abs().max(floor)).iter().copied().fold(0.0, super::super::worse)
            })
            .fold(0.0, super::super::worse)
    }

    fn read_back(playback: &Playback) -> Vec<DMatrix<f64>> {
        let (ports, g, c) = read(&playback.to_spice(&["test".into()])).unwrap();
        let names: Vec<String> = playback.ports.iter().map(|(_, node)| node.clone()).collect();
        assert_eq!(ports, names);
        port_moments(&g, &c, playback.nodes.len(), &playback.drivers, TIE, 4).unwrap()
    }

    #[test]
    fn written_model_reads_back() {
        let playback = reduce(&case("M3_L50_S1p0_1p5_A2.sp"), ORDER).unwrap();
        let gap = gap(&read_back(&playback), &playback.moments(4).unwrap());
        eprintln!("M3_L50_S1p0_1p5_A2: {} states, read back within {gap:e}", playback.size);
        assert!(gap < 1e-9, "{gap:e}");
    }

    #[test]
    fn moments_match_the_full_net() {
        let network = case("M3_L50_S1p0_1p5_A2.sp");
        let full = network_moments(&network, 4).unwrap();
        for order in [2, ORDER] {
            let playback = reduce(&network, order).unwrap();
            let gap = gap(&playback.moments(4).unwrap(), &full);
            eprintln!(
                "order {order}: {} states of {}, moments 0 to 3 within {gap:e}",
                playback.size,
                network.nodes.len()
            );
            assert!(gap < 1e-6, "order {order}: {gap:e}");
        }
        // one block matches two moments, so m3 must show
        let playback = reduce(&network, 1).unwrap();
        assert!(gap(&playback.moments(4).unwrap()[3..], &full[3..]) > 1e-3);
    }

    #[test]
    fn garbled_value_fails_by_line() {
        let text = reduce(&case("M3_L50_S1p0_1p5_A2.sp"), 2).unwrap().to_spice(&[]);
        let (number, line) = text.lines().enumerate().find(|(_, line)| line.starts_with("C2_")).unwrap();
        let name = line.split_whitespace().next().unwrap();
        let garbled = text.replacen(line, &format!("{} 1.0.0e-15", line.rsplit_once(' ').unwrap().0), 1);
        let error = format!("{:#}", read(&garbled).unwrap_err());
        assert!(error.contains(&format!("line {}: element {name}", number + 1)), "{error}");
    }

    #[test]
    fn shared_port_nodes() {
        let network = Network::from_spice(NET).unwrap();
        let playback = reduce(&network, ORDER).unwrap();
        assert_eq!(playback.nodes, ["v0", "v1", "v2", "a1_0", "a1_2"]);
        assert_eq!(playback.drivers, [0, 3]);
        assert_eq!(playback.size, 6);
        let text = playback.to_spice(&[]);
        assert!(text.contains(".subckt tiny v0 v1 v1 v2 v2 a1_0 a1_2\n"), "{text}");
        let moments = playback.moments(4).unwrap();
        assert!(gap(&moments, &network_moments(&network, 4).unwrap()) < 1e-6);
        assert!(gap(&read_back(&playback), &moments) < 1e-9);
    }
}
