// ---------------------------------------------------------------------------
// cell.rs : a cell's netlist, pins and timing arcs
// ---------------------------------------------------------------------------

use crate::config::{CellConfig, Config};
use crate::logic::{sensitising_states, when_text, Expr, Sense};
use spice::{read_subckt, Subckt};

/// Supply ports of the hd cells and the nets they are tied to.
pub const SUPPLY_PORTS: [(&str, &str); 4] =
    [("VGND", "vgnd"), ("VNB", "vgnd"), ("VPB", "vpwr"), ("VPWR", "vpwr")];

/// One timing arc: an input, a side-input state that sensitises it, and the sense.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcSpec {
    pub pin:   String,
    pub side:  Vec<(String, bool)>,
    pub sense: Sense,
}

impl ArcSpec {
    /// Short name, e.g. "A" or "A_B1".
    pub fn label(&self) -> String {
        if self.side.len() <= 1 {
            return self.pin.clone();
        }
        let side: Vec<String> = self.side.iter().map(|(p, v)| format!("{p}{}", *v as u8)).collect();
        format!("{}_{}", self.pin, side.join(""))
    }

    /// Liberty `when` of the side state.
    pub fn when(&self) -> Option<String> {
        if self.side.is_empty() {
            None
        } else {
            Some(when_text(&self.side))
        }
    }

    /// Output level before the input's rising edge.
    pub fn output_starts_high(&self) -> bool {
        self.sense == Sense::Negative
    }
}

/// A cell ready to simulate.
#[derive(Debug, Clone)]
pub struct Cell {
    pub name:     String,
    pub full:     String,
    pub function: Expr,
    pub function_text: String,
    pub output:   String,
    pub inputs:   Vec<String>,
    pub subckt:   Subckt,
    pub arcs:     Vec<ArcSpec>,
}

impl Cell {
    /// Reads the cell's subcircuit from the kit netlist text and derives its arcs.
    pub fn new(config: &Config, cell: &CellConfig, netlist_text: &str) -> Result<Cell, String> {
        let full   = format!("{}{}", config.kit.prefix, cell.name);
        let subckt = read_subckt(netlist_text, &full).map_err(|e| e.to_string())?;
        let function = Expr::parse(&cell.function)?;
        let inputs: Vec<String> = subckt
            .ports
            .iter()
            .filter(|p| !SUPPLY_PORTS.iter().any(|(s, _)| s == p) && **p != cell.output)
            .cloned()
            .collect();
        if !subckt.ports.contains(&cell.output) {
            return Err(format!("{full} has no port {}", cell.output));
        }
        if function.pins() != { let mut sorted = inputs.clone(); sorted.sort(); sorted } {
            return Err(format!("{full}: function {} does not name exactly the inputs {:?}", cell.function, inputs));
        }

        let mut arcs = Vec::new();
        for pin in &inputs {
            for (side, sense) in sensitising_states(&function, pin)? {
                arcs.push(ArcSpec { pin: pin.clone(), side, sense });
            }
        }
        Ok(Cell {
            name: cell.name.clone(),
            full,
            function,
            function_text: cell.function.clone(),
            output: cell.output.clone(),
            inputs,
            subckt,
            arcs,
        })
    }

    /// Net of each subcircuit port, in port order.
    pub fn connections(&self) -> String {
        self.subckt
            .ports
            .iter()
            .map(|port| {
                SUPPLY_PORTS
                    .iter()
                    .find(|(s, _)| s == port)
                    .map(|(_, net)| net.to_string())
                    .unwrap_or_else(|| port.to_ascii_lowercase())
            })
            .collect::<Vec<_>>()
            .join(" ")
    }

    /// Arcs grouped by input pin; the slowest side state is chosen among these.
    pub fn arcs_of(&self, pin: &str) -> Vec<&ArcSpec> {
        self.arcs.iter().filter(|a| a.pin == pin).collect()
    }
}
