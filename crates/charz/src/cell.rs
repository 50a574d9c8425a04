// ---------------------------------------------------------------------------
// cell.rs : a cell's netlist, outputs, functions and timing arcs
// ---------------------------------------------------------------------------

use crate::config::{CellConfig, Config};
use crate::logic::{sensitising_states, when_text, Expr, Sense};
use spice::{read_subckt, Subckt};

/// Supply ports of the hd cells and the nets they are tied to.
pub const SUPPLY_PORTS: [(&str, &str); 4] =
    [("VGND", "vgnd"), ("VNB", "vgnd"), ("VPB", "vpwr"), ("VPWR", "vpwr")];

/// One output with the function that the netlist gives it.
#[derive(Debug, Clone)]
pub struct Output {
    pub name:          String,
    pub function:      Expr,
    pub function_text: String,
}

/// One timing arc: an output, an input, a side-input state that sensitises it, the sense.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcSpec {
    pub output: String,
    pub pin:    String,
    pub side:   Vec<(String, bool)>,
    pub sense:  Sense,
    /// Whether the cell has more than one output, so labels name the output.
    pub named_output: bool,
}

impl ArcSpec {
    /// Short name, e.g. "A", "A_B0C1", or "SUM.A_B0CIN1" in a cell of several outputs.
    pub fn label(&self) -> String {
        let base = if self.side.len() <= 1 {
            self.pin.clone()
        } else {
            let side: Vec<String> = self.side.iter().map(|(p, v)| format!("{p}{}", *v as u8)).collect();
            format!("{}_{}", self.pin, side.join(""))
        };
        if self.named_output {
            format!("{}.{base}", self.output)
        } else {
            base
        }
    }

    /// Liberty `when` of the side state.
    pub fn when(&self) -> Option<String> {
        if self.side.is_empty() {
            None
        } else {
            Some(when_text(&self.side))
        }
    }

    /// Liberty `sdf_cond` of the side state, in Verilog's form.
    pub fn sdf_cond(&self) -> Option<String> {
        if self.side.is_empty() {
            return None;
        }
        let terms: Vec<String> = self.side.iter().map(|(p, v)| format!("{p} == 1'b{}", *v as u8)).collect();
        Some(terms.join(" && "))
    }

    /// Output level before the input's rising edge.
    pub fn output_starts_high(&self) -> bool {
        self.sense == Sense::Negative
    }
}

/// A cell ready to simulate.
#[derive(Debug, Clone)]
pub struct Cell {
    pub name:    String,
    pub full:    String,
    pub inputs:  Vec<String>,
    pub outputs: Vec<Output>,
    pub subckt:  Subckt,
    pub arcs:    Vec<ArcSpec>,
}

impl Cell {
    /// Reads the cell's subcircuit from the kit netlist text, takes each output's function
    /// from its transistors, and derives every arc.
    pub fn new(config: &Config, cell: &CellConfig, netlist_text: &str) -> Result<Cell, String> {
        let full   = format!("{}{}", config.kit.prefix, cell.name);
        let subckt = read_subckt(netlist_text, &full).map_err(|e| e.to_string())?;
        let (inputs, functions) = crate::switch::cell_functions(&subckt).map_err(|e| format!("{full}: {e}"))?;

        let mut outputs = Vec::new();
        for (name, text) in functions {
            let function = Expr::parse(&text)?;
            if function.pins().iter().any(|p| !inputs.contains(p)) {
                return Err(format!("{full}: function {text} of {name} names a pin that is not an input"));
            }
            outputs.push(Output { name, function, function_text: text });
        }

        let named_output = outputs.len() > 1;
        let mut arcs = Vec::new();
        for output in &outputs {
            for pin in &inputs {
                if !output.function.pins().contains(pin) {
                    continue;
                }
                for (side, sense) in sensitising_states(&output.function, pin)? {
                    arcs.push(ArcSpec { output: output.name.clone(), pin: pin.clone(), side, sense, named_output });
                }
            }
        }
        Ok(Cell { name: cell.name.clone(), full, inputs, outputs, subckt, arcs })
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

    /// Arcs of one input pin, over every output and side state.
    pub fn arcs_of(&self, pin: &str) -> Vec<&ArcSpec> {
        self.arcs.iter().filter(|a| a.pin == pin).collect()
    }

    /// The output named `name`.
    pub fn output(&self, name: &str) -> Result<&Output, String> {
        self.outputs.iter().find(|o| o.name == name).ok_or_else(|| format!("{} has no output {name}", self.name))
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn arc(output: &str, named_output: bool) -> ArcSpec {
        ArcSpec {
            output: output.into(),
            pin: "A".into(),
            side: vec![("B".into(), false), ("CIN".into(), true)],
            sense: Sense::Negative,
            named_output,
        }
    }

    #[test]
    fn labels_name_the_output_only_in_a_cell_of_several() {
        assert_eq!(arc("X", false).label(), "A_B0CIN1");
        assert_eq!(arc("SUM", true).label(), "SUM.A_B0CIN1");
    }

    #[test]
    fn side_state_conditions_in_liberty_and_verilog_form() {
        let a = arc("SUM", true);
        assert_eq!(a.when().unwrap(), "!B&CIN");
        assert_eq!(a.sdf_cond().unwrap(), "B == 1'b0 && CIN == 1'b1");
        let open = ArcSpec { side: vec![], ..a };
        assert!(open.when().is_none() && open.sdf_cond().is_none());
        assert!(open.output_starts_high());
    }
}
