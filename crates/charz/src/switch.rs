// ---------------------------------------------------------------------------
// switch.rs : switch-level logic functions from cell netlists
// ---------------------------------------------------------------------------

use crate::cell::SUPPLY_PORTS;
use spice::{read_subckt, Subckt};
use std::collections::BTreeMap;

/// Largest input count a truth table or function is derived for.
pub const MAX_INPUTS: usize = 10;

/// Inputs in port order, and each output in port order with its Liberty function.
pub type CellFunctions = (Vec<String>, Vec<(String, String)>);

/// Branches of the cover search before the best cover so far is kept.
const COVER_BUDGET: usize = 100_000;

// ---------------------------------------------------------------------------
// Port roles
// ---------------------------------------------------------------------------

fn is_supply(net: &str) -> bool {
    SUPPLY_PORTS.iter().any(|(port, _)| port.eq_ignore_ascii_case(net))
}

fn supply_level(net: &str) -> Option<bool> {
    SUPPLY_PORTS
        .iter()
        .find(|(port, _)| port.eq_ignore_ascii_case(net))
        .map(|(_, tie)| *tie == "vpwr")
}

/// Inputs and outputs of a cell, each in port order.
pub fn port_roles(subckt: &Subckt) -> Result<(Vec<String>, Vec<String>), String> {
    let mut inputs  = Vec::new();
    let mut outputs = Vec::new();

    for port in subckt.ports.iter().filter(|p| !is_supply(p)) {
        let on_channel = subckt.devices.iter().any(|d| d.drain == *port || d.source == *port);
        let on_gate    = subckt.devices.iter().any(|d| d.gate == *port);
        if on_channel {
            outputs.push(port.clone());
        } else if on_gate {
            inputs.push(port.clone());
        } else {
            return Err(format!("{}: port {port} meets no gate, drain or source", subckt.name));
        }
    }

    if inputs.is_empty() {
        return Err(format!("{} has no input port", subckt.name));
    }
    if outputs.is_empty() {
        return Err(format!("{} has no output port", subckt.name));
    }
    Ok((inputs, outputs))
}

// ---------------------------------------------------------------------------
// Switch network
// ---------------------------------------------------------------------------

struct Switch {
    p_channel: bool,
    gate:      usize,
    drain:     usize,
    source:    usize,
}

struct Network<'a> {
    cell:     &'a str,
    names:    Vec<String>,
    supplies: Vec<Option<bool>>,
    switches: Vec<Switch>,
}

impl<'a> Network<'a> {
    /// Ports take the first indices so that error messages name a port where one is involved.
    fn build(subckt: &'a Subckt) -> Network<'a> {
        let mut index: BTreeMap<String, usize> = BTreeMap::new();
        let mut names: Vec<String> = Vec::new();
        let mut node = |name: &str| -> usize {
            if let Some(&i) = index.get(name) {
                return i;
            }
            index.insert(name.to_string(), names.len());
            names.push(name.to_string());
            names.len() - 1
        };

        for port in &subckt.ports {
            node(port);
        }
        let switches: Vec<Switch> = subckt
            .devices
            .iter()
            .map(|d| Switch {
                p_channel: d.model.contains("pfet"),
                gate:      node(&d.gate),
                drain:     node(&d.drain),
                source:    node(&d.source),
            })
            .collect();

        let supplies = names.iter().map(|n| supply_level(n)).collect();
        Network { cell: &subckt.name, names, supplies, switches }
    }

    fn index(&self, name: &str) -> Option<usize> {
        self.names.iter().position(|n| n == name)
    }

    /// Settled node values for one input vector; unknown nodes are None.
    fn settle(&self, forced: &[Option<bool>], vector: &str) -> Result<Vec<Option<bool>>, String> {
        let count     = self.names.len();
        let limit     = count + 2;
        let mut value = forced.to_vec();

        for _ in 0..limit {
            let conducting: Vec<&Switch> = self
                .switches
                .iter()
                .filter(|s| value[s.gate] == Some(!s.p_channel))
                .collect();

            // free nodes joined by conducting channels
            let mut parent: Vec<usize> = (0..count).collect();
            for s in &conducting {
                if forced[s.drain].is_none() && forced[s.source].is_none() {
                    let (a, b) = (root(&mut parent, s.drain), root(&mut parent, s.source));
                    parent[a.max(b)] = a.min(b);
                }
            }

            // levels reaching each group
            let mut low  = vec![false; count];
            let mut high = vec![false; count];
            for s in &conducting {
                match (forced[s.drain], forced[s.source]) {
                    (Some(a), Some(b)) if a != b => {
                        return Err(format!(
                            "{}: {} and {} are shorted together at {vector}",
                            self.cell, self.names[s.drain], self.names[s.source]
                        ));
                    }
                    (Some(_), Some(_)) | (None, None) => {}
                    (Some(level), None) | (None, Some(level)) => {
                        let free = if forced[s.drain].is_none() { s.drain } else { s.source };
                        let group = root(&mut parent, free);
                        if level {
                            high[group] = true;
                        } else {
                            low[group] = true;
                        }
                    }
                }
            }

            let mut next = forced.to_vec();
            for n in (0..count).filter(|&n| forced[n].is_none()) {
                let group = root(&mut parent, n);
                next[n] = match (low[group], high[group]) {
                    (true, true) => {
                        return Err(format!(
                            "{}: node {} is driven to both supplies at {vector}",
                            self.cell, self.names[n]
                        ));
                    }
                    (true, false) => Some(false),
                    (false, true) => Some(true),
                    (false, false) => None,
                };
            }

            if next == value {
                return Ok(value);
            }
            value = next;
        }

        Err(format!("{}: no settled state after {limit} passes at {vector}", self.cell))
    }
}

fn root(parent: &mut [usize], mut n: usize) -> usize {
    while parent[n] != n {
        parent[n] = parent[parent[n]];
        n = parent[n];
    }
    n
}

fn vector_text(inputs: &[String], code: usize) -> String {
    let n = inputs.len();
    inputs
        .iter()
        .enumerate()
        .map(|(k, name)| format!("{name}={}", code >> (n - 1 - k) & 1))
        .collect::<Vec<_>>()
        .join(" ")
}

// ---------------------------------------------------------------------------
// Truth tables
// ---------------------------------------------------------------------------

/// Output values for every input vector; row `code` holds the first input in its top bit.
pub fn truth_table(subckt: &Subckt, inputs: &[String], outputs: &[String]) -> Result<Vec<Vec<bool>>, String> {
    let cell = &subckt.name;
    if inputs.is_empty() || outputs.is_empty() {
        return Err(format!("{cell}: a truth table needs at least one input and one output"));
    }
    if inputs.len() > MAX_INPUTS {
        return Err(format!("{cell}: {} inputs exceed the limit of {MAX_INPUTS}", inputs.len()));
    }
    for (k, name) in inputs.iter().chain(outputs).enumerate() {
        if !subckt.ports.contains(name) || is_supply(name) {
            return Err(format!("{cell}: {name} is not a signal port"));
        }
        if inputs.iter().chain(outputs).skip(k + 1).any(|other| other == name) {
            return Err(format!("{cell}: port {name} is listed twice"));
        }
    }

    let network = Network::build(subckt);
    let input_nodes: Vec<usize>  = inputs.iter().filter_map(|p| network.index(p)).collect();
    let output_nodes: Vec<usize> = outputs.iter().filter_map(|p| network.index(p)).collect();

    let mut rows = Vec::with_capacity(1 << inputs.len());
    for code in 0..(1usize << inputs.len()) {
        let vector = vector_text(inputs, code);

        let mut forced = network.supplies.clone();
        for (k, &node) in input_nodes.iter().enumerate() {
            forced[node] = Some(code >> (inputs.len() - 1 - k) & 1 == 1);
        }
        let value = network.settle(&forced, &vector)?;

        // undriven gates and floating outputs
        if let Some(s) = network.switches.iter().find(|s| value[s.gate].is_none()) {
            return Err(format!("{cell}: gate node {} stays unknown at {vector}", network.names[s.gate]));
        }
        let mut row = Vec::with_capacity(outputs.len());
        for (&node, name) in output_nodes.iter().zip(outputs) {
            match value[node] {
                Some(level) => row.push(level),
                None => return Err(format!("{cell}: output {name} floats at {vector}")),
            }
        }
        rows.push(row);
    }
    Ok(rows)
}

/// One output's values over every input vector.
pub fn column(rows: &[Vec<bool>], output: usize) -> Vec<bool> {
    rows.iter().map(|row| row[output]).collect()
}

// ---------------------------------------------------------------------------
// Function text
// ---------------------------------------------------------------------------

/// A product term: `mask` marks the inputs present, `bits` their required levels.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Cube {
    mask: usize,
    bits: usize,
}

impl Cube {
    fn covers(&self, code: usize) -> bool {
        code & self.mask == self.bits
    }

    fn literals(&self) -> u32 {
        self.mask.count_ones()
    }
}

/// Liberty function text of one truth-table column, first input in the top bit.
pub fn function_text(inputs: &[String], column: &[bool]) -> Result<String, String> {
    let n = inputs.len();
    if n == 0 || n > MAX_INPUTS {
        return Err(format!("a function needs between 1 and {MAX_INPUTS} inputs, not {n}"));
    }
    if column.len() != 1 << n {
        return Err(format!("{} values given for {n} inputs", column.len()));
    }
    if column.iter().all(|&v| v == column[0]) {
        return Err(format!("constant function {} over {}", column[0] as u8, inputs.join(" ")));
    }

    let mut forms = Vec::new();

    // parity of every input
    if n >= 2 {
        let xor = inputs.join("^");
        let odd = |code: usize| code.count_ones() % 2 == 1;
        if column.iter().enumerate().all(|(code, &v)| v == odd(code)) {
            forms.push(xor);
        } else if column.iter().enumerate().all(|(code, &v)| v != odd(code)) {
            forms.push(format!("!({xor})"));
        }
    }

    // products of the ones and of the zeros
    forms.push(sum_of_products(inputs, column));
    let zeros: Vec<bool> = column.iter().map(|v| !v).collect();
    let inverse = sum_of_products(inputs, &zeros);
    if inputs.contains(&inverse) {
        forms.push(format!("!{inverse}"));
    } else {
        forms.push(format!("!({inverse})"));
    }

    Ok(forms.into_iter().min_by_key(|f| f.len()).unwrap_or_default())
}

fn sum_of_products(inputs: &[String], ones: &[bool]) -> String {
    let n     = inputs.len();
    let bit   = |k: usize| 1usize << (n - 1 - k);
    let mut terms = minimal_cover(n, ones);

    // literals in input order, terms by their literals
    let key = |cube: &Cube| -> Vec<(usize, bool)> {
        (0..n).filter(|&k| cube.mask & bit(k) != 0).map(|k| (k, cube.bits & bit(k) == 0)).collect()
    };
    terms.sort_by_key(key);

    let single = terms.len() == 1;
    terms
        .iter()
        .map(|cube| {
            let literals: Vec<String> = key(cube)
                .into_iter()
                .map(|(k, negated)| if negated { format!("!{}", inputs[k]) } else { inputs[k].clone() })
                .collect();
            if literals.len() > 1 && !single {
                format!("({})", literals.join("&"))
            } else {
                literals.join("&")
            }
        })
        .collect::<Vec<_>>()
        .join(" | ")
}

fn is_implicant(cube: Cube, n: usize, ones: &[bool]) -> bool {
    let free = !cube.mask & ((1 << n) - 1);
    let mut sub = free;
    loop {
        if !ones[cube.bits | sub] {
            return false;
        }
        if sub == 0 {
            return true;
        }
        sub = (sub - 1) & free;
    }
}

fn prime_implicants(n: usize, ones: &[bool]) -> Vec<Cube> {
    let mut primes = Vec::new();
    for mask in 0..(1usize << n) {
        let mut bits = mask;
        loop {
            let cube = Cube { mask, bits };
            if is_implicant(cube, n, ones) {
                let widened = (0..n).map(|k| 1 << k).filter(|b| mask & b != 0).any(|b| {
                    is_implicant(Cube { mask: mask & !b, bits: bits & !b }, n, ones)
                });
                if !widened {
                    primes.push(cube);
                }
            }
            if bits == 0 {
                break;
            }
            bits = (bits - 1) & mask;
        }
    }
    primes
}

/// Fewest terms, then fewest literals, by branch and bound over the primes.
fn minimal_cover(n: usize, ones: &[bool]) -> Vec<Cube> {
    let primes   = prime_implicants(n, ones);
    let minterms: Vec<usize> = (0..ones.len()).filter(|&m| ones[m]).collect();

    let mut search = CoverSearch { primes: &primes, best: None, branches: 0 };
    search.extend(&mut Vec::new(), &minterms);
    search.best.unwrap_or_default()
}

struct CoverSearch<'a> {
    primes:   &'a [Cube],
    best:     Option<Vec<Cube>>,
    branches: usize,
}

impl CoverSearch<'_> {
    fn cost(cover: &[Cube]) -> (usize, u32) {
        (cover.len(), cover.iter().map(Cube::literals).sum())
    }

    fn extend(&mut self, chosen: &mut Vec<Cube>, uncovered: &[usize]) {
        if uncovered.is_empty() {
            if self.best.as_ref().is_none_or(|best| Self::cost(chosen) < Self::cost(best)) {
                self.best = Some(chosen.clone());
            }
            return;
        }
        if let Some(best) = &self.best {
            if chosen.len() >= best.len() || self.branches >= COVER_BUDGET {
                return;
            }
        }
        self.branches += 1;

        // branch on the minterm with the fewest primes
        let candidates = |m: usize| self.primes.iter().filter(move |p| p.covers(m));
        let pivot = *uncovered.iter().min_by_key(|&&m| candidates(m).count()).unwrap_or(&uncovered[0]);
        let mut options: Vec<Cube> = candidates(pivot).copied().collect();
        options.sort_by_key(|p| std::cmp::Reverse(uncovered.iter().filter(|&&m| p.covers(m)).count()));

        for prime in options {
            let rest: Vec<usize> = uncovered.iter().copied().filter(|&m| !prime.covers(m)).collect();
            chosen.push(prime);
            self.extend(chosen, &rest);
            chosen.pop();
        }
    }
}

// ---------------------------------------------------------------------------
// Cell functions
// ---------------------------------------------------------------------------

/// Inputs and output functions of a cell, from its switch-level truth table.
pub fn cell_functions(subckt: &Subckt) -> Result<CellFunctions, String> {
    let (inputs, outputs) = port_roles(subckt)?;
    let rows = truth_table(subckt, &inputs, &outputs)?;

    let mut functions = Vec::with_capacity(outputs.len());
    for (k, output) in outputs.iter().enumerate() {
        let text = function_text(&inputs, &column(&rows, k))
            .map_err(|e| format!("{}: output {output}: {e}", subckt.name))?;
        functions.push((output.clone(), text));
    }
    Ok((inputs, functions))
}

/// Cell functions of subcircuit `name` in the text of a kit SPICE file.
pub fn read_cell_functions(text: &str, name: &str) -> Result<CellFunctions, String> {
    let subckt = read_subckt(text, name).map_err(|e| e.to_string())?;
    cell_functions(&subckt)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic::Expr;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    fn reproduces(inputs: &[String], column: &[bool]) {
        let text = function_text(inputs, column).unwrap();
        let expr = Expr::parse(&text).unwrap_or_else(|e| panic!("{text}: {e}"));
        for (code, &want) in column.iter().enumerate() {
            let values: BTreeMap<String, bool> = inputs
                .iter()
                .enumerate()
                .map(|(k, name)| (name.clone(), code >> (inputs.len() - 1 - k) & 1 == 1))
                .collect();
            assert_eq!(expr.eval(&values).unwrap(), want, "{text} at code {code}");
        }
    }

    fn column_of(n: usize, function: usize) -> Vec<bool> {
        (0..1usize << n).map(|code| function >> code & 1 == 1).collect()
    }

    #[test]
    fn every_function_of_three_inputs_reparses_exactly() {
        let inputs = names(&["A", "B", "C"]);
        for function in 1..255 {
            reproduces(&inputs, &column_of(3, function));
        }
    }

    #[test]
    fn sampled_functions_of_four_and_six_inputs_reparse_exactly() {
        let four = names(&["A1", "A2", "B1", "B2"]);
        for function in (1..65535).step_by(37) {
            reproduces(&four, &column_of(4, function));
        }

        let six = names(&["A0", "A1", "A2", "A3", "S0", "S1"]);
        let mux: Vec<bool> = (0..64).map(|code| code >> (5 - (code & 3)) & 1 == 1).collect();
        reproduces(&six, &mux);
        let mut state: u64 = 0x9e37_79b9_7f4a_7c15;
        for _ in 0..20 {
            let column: Vec<bool> = (0..64)
                .map(|_| {
                    state ^= state << 13;
                    state ^= state >> 7;
                    state ^= state << 17;
                    state & 1 == 1
                })
                .collect();
            reproduces(&six, &column);
        }
    }

    #[test]
    fn short_forms() {
        let two   = names(&["A", "B"]);
        let three = names(&["A", "B", "C"]);
        assert_eq!(function_text(&names(&["A"]), &[true, false]).unwrap(), "!A");
        assert_eq!(function_text(&two, &[true, true, true, false]).unwrap(), "!(A&B)");
        assert_eq!(function_text(&two, &[true, false, false, false]).unwrap(), "!A&!B");
        assert_eq!(function_text(&two, &[false, true, true, true]).unwrap(), "A | B");
        assert_eq!(function_text(&two, &[true, false, false, true]).unwrap(), "!(A^B)");
        assert_eq!(function_text(&three, &column_of(3, 0b1110_1000)).unwrap(), "(A&B) | (A&C) | (B&C)");
        assert_eq!(function_text(&three, &column_of(3, 0b1001_0110)).unwrap(), "A^B^C");
    }

    #[test]
    fn constant_and_misshapen_columns_fail() {
        let two = names(&["A", "B"]);
        assert!(function_text(&two, &[false; 4]).unwrap_err().contains("constant"));
        assert!(function_text(&two, &[true; 4]).unwrap_err().contains("constant"));
        assert!(function_text(&two, &[true, false]).is_err());
        assert!(function_text(&[], &[true]).is_err());
    }
}
