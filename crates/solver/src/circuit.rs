// ---------------------------------------------------------------------------
// circuit.rs : flattened circuits of table devices, sources and capacitors
// ---------------------------------------------------------------------------

use crate::waveform::Waveform;
use crate::Error;
use devtab::{DeviceSize, Table};
use spice::Subckt;
use std::collections::BTreeMap;
use std::sync::Arc;

/// Node 0 is ground.
pub const GROUND: usize = 0;

/// A transistor evaluated from its table, with its delvto shift.
#[derive(Debug, Clone)]
pub struct Device {
    pub name:  String,
    pub table: usize,
    /// drain, gate, source, bulk
    pub nodes: [usize; 4],
    pub shift: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Capacitor {
    pub nodes:  [usize; 2],
    pub farads: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Resistor {
    pub nodes: [usize; 2],
    pub ohms:  f64,
}

/// Tables by device model and size.
#[derive(Debug, Clone, Default)]
pub struct TableSet {
    pub tables: Vec<Arc<Table>>,
}

impl TableSet {
    /// Index of the table of `size`; a size without a table is an error.
    pub fn find(&self, size: &DeviceSize) -> Result<usize, Error> {
        self.tables
            .iter()
            .position(|t| t.spec.device == *size)
            .ok_or_else(|| Error::Netlist(format!("no device table for {}", size.label())))
    }
}

/// A flat circuit: named nodes, ideal sources on some of them, and elements.
#[derive(Debug, Clone)]
pub struct Circuit {
    pub nodes:      Vec<String>,
    pub sources:    BTreeMap<usize, Waveform>,
    pub devices:    Vec<Device>,
    pub capacitors: Vec<Capacitor>,
    pub resistors:  Vec<Resistor>,
    pub tables:     TableSet,
}

impl Circuit {
    pub fn new(tables: TableSet) -> Circuit {
        let mut sources = BTreeMap::new();
        sources.insert(GROUND, Waveform::Dc(0.0));
        Circuit {
            nodes: vec!["0".to_string()],
            sources,
            devices: Vec::new(),
            capacitors: Vec::new(),
            resistors: Vec::new(),
            tables,
        }
    }

    /// Index of node `name`, added when new; "0" and "gnd" are ground.
    pub fn node(&mut self, name: &str) -> usize {
        let name = name.to_ascii_lowercase();
        if name == "0" || name == "gnd" {
            return GROUND;
        }
        match self.nodes.iter().position(|n| *n == name) {
            Some(k) => k,
            None => {
                self.nodes.push(name);
                self.nodes.len() - 1
            }
        }
    }

    /// Index of an existing node.
    pub fn find(&self, name: &str) -> Result<usize, Error> {
        let name = name.to_ascii_lowercase();
        self.nodes.iter().position(|n| *n == name).ok_or_else(|| Error::Netlist(format!("no node {name}")))
    }

    /// Drives `node` with an ideal source; a node can have one source only.
    pub fn drive(&mut self, node: usize, waveform: Waveform) -> Result<(), Error> {
        if node != GROUND && self.sources.insert(node, waveform).is_some() {
            return Err(Error::Netlist(format!("node {} has two sources", self.nodes[node])));
        }
        Ok(())
    }

    pub fn capacitor(&mut self, a: usize, b: usize, farads: f64) {
        self.capacitors.push(Capacitor { nodes: [a, b], farads });
    }

    pub fn resistor(&mut self, a: usize, b: usize, ohms: f64) {
        self.resistors.push(Resistor { nodes: [a, b], ohms });
    }

    /// Places one instance of a kit cell: ports connect to `nets` (same order as the
    /// subcircuit's ports), internal nodes become `instance.node`, and every transistor
    /// gets the table of its model and size (kit sizes scaled by `scale` to metres).
    pub fn place(&mut self, subckt: &Subckt, instance: &str, nets: &[&str], scale: f64) -> Result<(), Error> {
        if nets.len() != subckt.ports.len() {
            return Err(Error::Netlist(format!(
                "{instance}: {} nets for the {} ports of {}",
                nets.len(),
                subckt.ports.len(),
                subckt.name
            )));
        }
        let map = |net: &str, circuit: &mut Circuit| -> usize {
            match subckt.ports.iter().position(|p| p.eq_ignore_ascii_case(net)) {
                Some(k) => circuit.node(nets[k]),
                None => circuit.node(&format!("{instance}.{net}")),
            }
        };
        for device in &subckt.devices {
            let size = DeviceSize { model: device.model.clone(), w: device.w * scale, l: device.l * scale };
            let table = self.tables.find(&size).map_err(|e| Error::Netlist(format!("{instance}.{}: {e}", device.name)))?;
            let nodes = [
                map(&device.drain, self),
                map(&device.gate, self),
                map(&device.source, self),
                map(&device.bulk, self),
            ];
            self.devices.push(Device { name: format!("{instance}.{}", device.name), table, nodes, shift: 0.0 });
        }
        Ok(())
    }

    /// Nodes without a source, in index order: the unknowns of the solve.
    pub fn unknowns(&self) -> Vec<usize> {
        (0..self.nodes.len()).filter(|k| !self.sources.contains_key(k)).collect()
    }

    /// Source voltages at time `t` written into `v`.
    pub fn apply_sources(&self, t: f64, v: &mut [f64]) {
        for (node, waveform) in &self.sources {
            v[*node] = waveform.value(t);
        }
    }

    /// Every source corner inside (0, stop], sorted.
    pub fn breakpoints(&self, stop: f64) -> Vec<f64> {
        let mut points: Vec<f64> =
            self.sources.values().flat_map(|w| w.breakpoints()).filter(|t| *t > 0.0 && *t <= stop).collect();
        points.push(stop);
        points.sort_by(|a, b| a.partial_cmp(b).expect("finite times"));
        points.dedup_by(|a, b| (*a - *b).abs() <= 1e-15 * b.abs().max(1e-30));
        points
    }
}
