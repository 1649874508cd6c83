// Moments of a driven RC network: MNA with nalgebra, and path tracing on the wire trees

use super::band::Banded;
use crate::network::{Network, Role};
use anyhow::{Result, anyhow, bail};
use nalgebra::{DMatrix, DVector};

/// G and C of the network with each wire's driver resistance from its driver node to the
/// source, which is ground for the moments. Coupling capacitors stay between their two nodes.
#[derive(Debug, Clone)]
pub struct Mna {
    pub g: DMatrix<f64>,
    pub c: DMatrix<f64>,
    /// driver node and resistance of every wire (0 victim, k aggressor k)
    pub drivers: Vec<(usize, f64)>,
    pub factor: Banded,
    /// the nonzeros of G and C, for products with few operations a node
    pub g_entries: Sparse,
    pub c_entries: Sparse,
}

/// The nonzero entries of a matrix.
#[derive(Debug, Clone)]
pub struct Sparse {
    size: usize,
    entries: Vec<(usize, usize, f64)>,
}

impl Sparse {
    pub fn of(matrix: &DMatrix<f64>) -> Sparse {
        let mut entries = Vec::new();
        for j in 0..matrix.ncols() {
            for i in 0..matrix.nrows() {
                if matrix[(i, j)] != 0.0 {
                    entries.push((i, j, matrix[(i, j)]));
                }
            }
        }
        Sparse { size: matrix.nrows(), entries }
    }

    pub fn times(&self, x: &DVector<f64>) -> DVector<f64> {
        let mut y = DVector::zeros(self.size);
        for &(i, j, value) in &self.entries {
            y[i] += value * x[j];
        }
        y
    }

    /// V^T M V.
    pub fn project(&self, v: &DMatrix<f64>) -> DMatrix<f64> {
        let mut product = DMatrix::zeros(self.size, v.ncols());
        for &(i, j, value) in &self.entries {
            for column in 0..v.ncols() {
                product[(i, column)] += value * v[(j, column)];
            }
        }
        v.transpose() * product
    }
}

impl Mna {
    pub fn new(network: &Network, resistances: &[f64]) -> Result<Mna> {
        let size = network.nodes.len();
        let mut g = DMatrix::zeros(size, size);
        let mut c = DMatrix::zeros(size, size);
        for resistor in &network.resistors {
            let b = resistor.b.ok_or_else(|| anyhow!("resistor {} goes to ground", resistor.name))?;
            let conductance = 1.0 / resistor.value;
            g[(resistor.a, resistor.a)] += conductance;
            g[(b, b)] += conductance;
            g[(resistor.a, b)] -= conductance;
            g[(b, resistor.a)] -= conductance;
        }
        for capacitor in &network.grounded {
            c[(capacitor.a, capacitor.a)] += capacitor.value;
        }
        for capacitor in &network.couplings {
            let b = capacitor.b.ok_or_else(|| anyhow!("coupling capacitor {} has one node", capacitor.name))?;
            c[(capacitor.a, capacitor.a)] += capacitor.value;
            c[(b, b)] += capacitor.value;
            c[(capacitor.a, b)] -= capacitor.value;
            c[(b, capacitor.a)] -= capacitor.value;
        }
        // a node without capacitance leaves C singular, and the Arnoldi model with an infinite pole
        if let Some(node) = (0..size).find(|&node| c[(node, node)] <= 0.0) {
            let joined: Vec<&str> = network
                .resistors
                .iter()
                .filter(|resistor| resistor.a == node || resistor.b == Some(node))
                .map(|resistor| resistor.name.as_str())
                .collect();
            bail!(
                "net {}: node {} carries no capacitance (it is joined only by {}); every node of a net needs some",
                network.name,
                network.nodes[node],
                if joined.is_empty() { "nothing".to_string() } else { joined.join(", ") }
            );
        }
        let drivers = driver_nodes(network, resistances)?;
        for &(node, resistance) in &drivers {
            g[(node, node)] += 1.0 / resistance;
        }
        let factor = Banded::factor(&g)?;
        let (g_entries, c_entries) = (Sparse::of(&g), Sparse::of(&c));
        Ok(Mna { g, c, drivers, factor, g_entries, c_entries })
    }

    /// Current that a unit source of `wire` pushes into its driver node.
    pub fn input(&self, wire: usize) -> DVector<f64> {
        let (node, resistance) = self.drivers[wire];
        let mut b = DVector::zeros(self.g.nrows());
        b[node] = 1.0 / resistance;
        b
    }

    /// m0 to m(count-1) of every node for a unit source on `wire`: G m0 = b, G mq = -C m(q-1).
    pub fn moments(&self, wire: usize, count: usize) -> Result<Vec<DVector<f64>>> {
        let mut moments = vec![self.factor.solve(&self.input(wire))];
        while moments.len() < count {
            let next = self.factor.solve(&self.c_entries.times(moments.last().unwrap()));
            moments.push(-next);
        }
        Ok(moments)
    }
}

/// Driver node of every wire with its resistance; one resistance a wire.
pub fn driver_nodes(network: &Network, resistances: &[f64]) -> Result<Vec<(usize, f64)>> {
    let wires = usize::from(network.aggressors()) + 1;
    if resistances.len() != wires {
        bail!("net {} has {wires} wires, and {} driver resistances were given", network.name, resistances.len());
    }
    let mut drivers = Vec::new();
    for (wire, &resistance) in resistances.iter().enumerate() {
        if !(resistance.is_finite() && resistance > 0.0) {
            bail!("driver resistance {resistance} of wire {wire} is not a positive number");
        }
        let role = if wire == 0 { Role::VictimDriver } else { Role::AggressorDriver(wire as u8) };
        drivers.push((network.port(role)?, resistance));
    }
    Ok(drivers)
}

/// Each wire as a tree hung from its driver node. Every node knows its parent and the
/// resistance to it, and `order` lists parents before children.
#[derive(Debug, Clone)]
pub struct Trees {
    parent: Vec<Option<(usize, f64)>>,
    order: Vec<usize>,
    roots: Vec<(usize, f64)>,
}

impl Trees {
    /// Fails where the resistors of a wire form a loop or a node hangs from no driver.
    pub fn new(network: &Network, resistances: &[f64]) -> Result<Trees> {
        let count = network.nodes.len();
        let mut neighbours: Vec<Vec<(usize, f64, usize)>> = vec![Vec::new(); count];
        for (index, resistor) in network.resistors.iter().enumerate() {
            let b = resistor.b.ok_or_else(|| anyhow!("resistor {} goes to ground", resistor.name))?;
            neighbours[resistor.a].push((b, resistor.value, index));
            neighbours[b].push((resistor.a, resistor.value, index));
        }
        // the roots are looked up here again, so that path tracing shares no code with MNA
        let wires = usize::from(network.aggressors()) + 1;
        if resistances.len() != wires {
            bail!("net {} has {wires} wires, and {} driver resistances were given", network.name, resistances.len());
        }
        let mut roots = Vec::new();
        for (wire, &resistance) in resistances.iter().enumerate() {
            if !(resistance.is_finite() && resistance > 0.0) {
                bail!("driver resistance {resistance} of wire {wire} is not a positive number");
            }
            let role = if wire == 0 { Role::VictimDriver } else { Role::AggressorDriver(wire as u8) };
            let node = network.ports.iter().find(|(port, _)| *port == role).map(|(_, node)| *node);
            roots.push((node.ok_or_else(|| anyhow!("net {} has no port {}", network.name, role.name()))?, resistance));
        }
        let mut parent = vec![None; count];
        let mut seen = vec![false; count];
        let mut order = Vec::with_capacity(count);
        for &(root, _) in &roots {
            seen[root] = true;
            let mut queue = std::collections::VecDeque::from([(root, usize::MAX)]);
            while let Some((node, via)) = queue.pop_front() {
                order.push(node);
                for &(next, resistance, index) in &neighbours[node] {
                    if index == via {
                        continue;
                    }
                    if seen[next] {
                        bail!("net {}: resistor {} closes a loop", network.name, network.resistors[index].name);
                    }
                    seen[next] = true;
                    parent[next] = Some((node, resistance));
                    queue.push_back((next, index));
                }
            }
        }
        if let Some(lost) = seen.iter().position(|reached| !reached) {
            bail!("net {}: node {} hangs from no driver", network.name, network.nodes[lost]);
        }
        Ok(Trees { parent, order, roots })
    }

    /// Node voltages for currents injected at the nodes, with every source at ground:
    /// currents summed towards the roots, then voltage drops added outwards.
    pub fn solve(&self, currents: &[f64]) -> Vec<f64> {
        let mut downstream = currents.to_vec();
        for &node in self.order.iter().rev() {
            if let Some((parent, _)) = self.parent[node] {
                downstream[parent] += downstream[node];
            }
        }
        let mut voltage = vec![0.0; currents.len()];
        for &(root, resistance) in &self.roots {
            voltage[root] = resistance * downstream[root];
        }
        for &node in &self.order {
            if let Some((parent, resistance)) = self.parent[node] {
                voltage[node] = voltage[parent] + resistance * downstream[node];
            }
        }
        voltage
    }
}

/// Moments by path tracing: m0 from the source current, and m_q(i) = -sum_k R_ik (C m_(q-1))_k,
/// where the capacitor currents are summed element by element.
pub fn path_tracing(network: &Network, resistances: &[f64], wire: usize, count: usize) -> Result<Vec<Vec<f64>>> {
    let trees = Trees::new(network, resistances)?;
    let mut source = vec![0.0; network.nodes.len()];
    let (root, resistance) = trees.roots[wire];
    source[root] = 1.0 / resistance;
    let mut moments = vec![trees.solve(&source)];
    while moments.len() < count {
        let previous = moments.last().unwrap();
        let mut currents = vec![0.0; network.nodes.len()];
        for capacitor in &network.grounded {
            currents[capacitor.a] += capacitor.value * previous[capacitor.a];
        }
        for capacitor in &network.couplings {
            let b = capacitor.b.ok_or_else(|| anyhow!("coupling capacitor {} has one node", capacitor.name))?;
            let across = capacitor.value * (previous[capacitor.a] - previous[b]);
            currents[capacitor.a] += across;
            currents[b] -= across;
        }
        moments.push(trees.solve(&currents).into_iter().map(|voltage| -voltage).collect());
    }
    Ok(moments)
}

/// Elmore delay of every node for a unit step on `wire`: -m1 by path tracing.
pub fn elmore(network: &Network, resistances: &[f64], wire: usize) -> Result<Vec<f64>> {
    Ok(path_tracing(network, resistances, wire, 2)?.remove(1).into_iter().map(|m1| -m1).collect())
}
