// ---------------------------------------------------------------------------
// switch.rs : kit cell functions from the switch-level evaluator
// ---------------------------------------------------------------------------

use charz::logic::{sensitising_states, Expr, Sense};
use charz::switch::{cell_functions, column, function_text, port_roles, read_cell_functions, truth_table};
use spice::read_subckt;
use std::collections::BTreeMap;

const PFET: &str = "sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u";
const NFET: &str = "sky130_fd_pr__nfet_01v8 w=650000u l=150000u";

// ---------------------------------------------------------------------------
// Kit access
// ---------------------------------------------------------------------------

fn kit_netlist() -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit");
    let path = format!("{root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"))
}

/// The text of one subcircuit, from its header to its .ends line.
fn block(text: &str, cell: &str) -> String {
    let header = format!(".subckt {cell} ");
    let start  = text.find(&header).unwrap_or_else(|| panic!("no {cell} in the kit"));
    let length = text[start..].find(".ends").expect("no .ends") + ".ends".len();
    format!("{}\n", &text[start..start + length])
}

fn bits(text: &str) -> Vec<bool> {
    text.chars().map(|c| c == '1').collect()
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

fn hand_made(name: &str, ports: &str, devices: &[String]) -> String {
    format!(".subckt {name} {ports}\n{}\n.ends\n", devices.join("\n"))
}

// ---------------------------------------------------------------------------
// Truth tables and function text
// ---------------------------------------------------------------------------

struct Expected {
    cell:    &'static str,
    inputs:  &'static [&'static str],
    outputs: &'static [(&'static str, &'static str)],
}

/// Columns list the output for input codes 0 upwards, first input in the top bit.
const CELLS: [Expected; 6] = [
    Expected { cell: "inv_2",   inputs: &["A"],             outputs: &[("Y", "10")] },
    Expected { cell: "nand2_1", inputs: &["A", "B"],        outputs: &[("Y", "1110")] },
    Expected { cell: "and2_4",  inputs: &["A", "B"],        outputs: &[("X", "0001")] },
    Expected { cell: "maj3_1",  inputs: &["A", "B", "C"],   outputs: &[("X", "00010111")] },
    Expected { cell: "xor3_1",  inputs: &["A", "B", "C"],   outputs: &[("X", "01101001")] },
    Expected { cell: "fa_2",    inputs: &["A", "B", "CIN"], outputs: &[("COUT", "00010111"), ("SUM", "01101001")] },
];

fn evaluates_to(text: &str, inputs: &[String], want: &[bool]) {
    let expr = Expr::parse(text).unwrap_or_else(|e| panic!("{text}: {e}"));
    for (code, &level) in want.iter().enumerate() {
        let values: BTreeMap<String, bool> = inputs
            .iter()
            .enumerate()
            .map(|(k, name)| (name.clone(), code >> (inputs.len() - 1 - k) & 1 == 1))
            .collect();
        assert_eq!(expr.eval(&values).unwrap(), level, "{text} at code {code}");
    }
}

#[test]
fn kit_cells_match_their_truth_tables() {
    let kit = kit_netlist();
    for expected in &CELLS {
        let full   = format!("sky130_fd_sc_hd__{}", expected.cell);
        let subckt = read_subckt(&kit, &full).unwrap_or_else(|e| panic!("{e}"));

        let (inputs, outputs) = port_roles(&subckt).unwrap();
        assert_eq!(inputs, names(expected.inputs), "{full} inputs");
        let wanted: Vec<&str> = expected.outputs.iter().map(|(o, _)| *o).collect();
        assert_eq!(outputs, names(&wanted), "{full} outputs");

        let rows = truth_table(&subckt, &inputs, &outputs).unwrap();
        for (k, (output, table)) in expected.outputs.iter().enumerate() {
            assert_eq!(column(&rows, k), bits(table), "{full} {output}");
        }

        let (derived_inputs, functions) = cell_functions(&subckt).unwrap();
        assert_eq!(derived_inputs, inputs);
        for ((output, text), (_, table)) in functions.iter().zip(expected.outputs) {
            println!("{full} {output} = {text}");
            evaluates_to(text, &inputs, &bits(table));
            assert_eq!(function_text(&inputs, &bits(table)).unwrap(), *text);
        }
    }
}

#[test]
fn kit_functions_take_short_forms() {
    let kit = kit_netlist();
    let want = [
        ("inv_2",   vec![("Y", "!A")]),
        ("nand2_1", vec![("Y", "!(A&B)")]),
        ("and2_4",  vec![("X", "A&B")]),
        ("maj3_1",  vec![("X", "(A&B) | (A&C) | (B&C)")]),
        ("xor3_1",  vec![("X", "A^B^C")]),
        ("fa_2",    vec![("COUT", "(A&B) | (A&CIN) | (B&CIN)"), ("SUM", "A^B^CIN")]),
    ];
    for (cell, functions) in want {
        let (_, derived) = read_cell_functions(&kit, &format!("sky130_fd_sc_hd__{cell}")).unwrap();
        let derived: Vec<(&str, &str)> = derived.iter().map(|(o, f)| (o.as_str(), f.as_str())).collect();
        assert_eq!(derived, functions, "{cell}");
    }
}

// ---------------------------------------------------------------------------
// Side states of the derived functions
// ---------------------------------------------------------------------------

type Listed = (&'static str, &'static [(&'static str, bool)], Sense);
type Derived = (String, Vec<(String, bool)>, Sense);

const XOR3_X: [Listed; 12] = [
    ("A", &[("B", false), ("C", false)], Sense::Positive),
    ("A", &[("B", false), ("C", true)],  Sense::Negative),
    ("A", &[("B", true),  ("C", false)], Sense::Negative),
    ("A", &[("B", true),  ("C", true)],  Sense::Positive),
    ("B", &[("A", false), ("C", false)], Sense::Positive),
    ("B", &[("A", false), ("C", true)],  Sense::Negative),
    ("B", &[("A", true),  ("C", false)], Sense::Negative),
    ("B", &[("A", true),  ("C", true)],  Sense::Positive),
    ("C", &[("A", false), ("B", false)], Sense::Positive),
    ("C", &[("A", false), ("B", true)],  Sense::Negative),
    ("C", &[("A", true),  ("B", false)], Sense::Negative),
    ("C", &[("A", true),  ("B", true)],  Sense::Positive),
];

const FA_SUM: [Listed; 12] = [
    ("A",   &[("B", false), ("CIN", false)], Sense::Positive),
    ("A",   &[("B", false), ("CIN", true)],  Sense::Negative),
    ("A",   &[("B", true),  ("CIN", false)], Sense::Negative),
    ("A",   &[("B", true),  ("CIN", true)],  Sense::Positive),
    ("B",   &[("A", false), ("CIN", false)], Sense::Positive),
    ("B",   &[("A", false), ("CIN", true)],  Sense::Negative),
    ("B",   &[("A", true),  ("CIN", false)], Sense::Negative),
    ("B",   &[("A", true),  ("CIN", true)],  Sense::Positive),
    ("CIN", &[("A", false), ("B", false)],   Sense::Positive),
    ("CIN", &[("A", false), ("B", true)],    Sense::Negative),
    ("CIN", &[("A", true),  ("B", false)],   Sense::Negative),
    ("CIN", &[("A", true),  ("B", true)],    Sense::Positive),
];

const FA_COUT: [Listed; 6] = [
    ("A",   &[("B", false), ("CIN", true)],  Sense::Positive),
    ("A",   &[("B", true),  ("CIN", false)], Sense::Positive),
    ("B",   &[("A", false), ("CIN", true)],  Sense::Positive),
    ("B",   &[("A", true),  ("CIN", false)], Sense::Positive),
    ("CIN", &[("A", false), ("B", true)],    Sense::Positive),
    ("CIN", &[("A", true),  ("B", false)],   Sense::Positive),
];

fn arcs_of(function: &str, inputs: &[String]) -> Vec<Derived> {
    let expr = Expr::parse(function).unwrap();
    let mut arcs = Vec::new();
    for pin in inputs {
        for (side, sense) in sensitising_states(&expr, pin).unwrap() {
            arcs.push((pin.clone(), side, sense));
        }
    }
    arcs
}

fn listed(arcs: &[Listed]) -> Vec<Derived> {
    arcs.iter()
        .map(|(pin, side, sense)| {
            (pin.to_string(), side.iter().map(|(p, v)| (p.to_string(), *v)).collect(), *sense)
        })
        .collect()
}

#[test]
fn derived_functions_give_the_expected_side_states() {
    let kit = kit_netlist();

    let (inputs, functions) = read_cell_functions(&kit, "sky130_fd_sc_hd__xor3_1").unwrap();
    assert_eq!(arcs_of(&functions[0].1, &inputs), listed(&XOR3_X));

    let (inputs, functions) = read_cell_functions(&kit, "sky130_fd_sc_hd__fa_2").unwrap();
    let function = |output: &str| functions.iter().find(|(o, _)| o == output).unwrap().1.clone();
    assert_eq!(arcs_of(&function("SUM"), &inputs), listed(&FA_SUM));
    assert_eq!(arcs_of(&function("COUT"), &inputs), listed(&FA_COUT));
}

// ---------------------------------------------------------------------------
// Failures
// ---------------------------------------------------------------------------

#[test]
fn garbled_and_unknown_cells_fail() {
    let kit  = kit_netlist();
    let nand = block(&kit, "sky130_fd_sc_hd__nand2_1");
    assert!(read_cell_functions(&nand, "sky130_fd_sc_hd__nand2_1").is_ok());

    let short = nand.replace("X3 a_113_47# A Y VNB", "X3 a_113_47# A Y");
    assert_ne!(short, nand);
    assert!(read_subckt(&short, "sky130_fd_sc_hd__nand2_1").is_err());
    assert!(read_cell_functions(&short, "sky130_fd_sc_hd__nand2_1").is_err());

    // without X3 the pull-down is open, so Y floats with both inputs high
    let open: String = nand.lines().filter(|l| !l.starts_with("X3 ")).map(|l| format!("{l}\n")).collect();
    let error = read_cell_functions(&open, "sky130_fd_sc_hd__nand2_1").unwrap_err();
    assert!(error.contains("output Y floats at A=1 B=1"), "{error}");

    let error = read_cell_functions(&kit, "sky130_fd_sc_hd__nokit").unwrap_err();
    assert!(error.contains("nokit"), "{error}");
}

#[test]
fn contention_names_the_node() {
    let text = hand_made("nokit_contention", "A B VGND VNB VPB VPWR Y", &[
        format!("X0 n1 A VPWR VPB {PFET}"),
        format!("X1 n1 B VGND VNB {NFET}"),
        format!("X2 Y n1 VPWR VPB {PFET}"),
        format!("X3 Y n1 VGND VNB {NFET}"),
    ]);
    let error = read_cell_functions(&text, "nokit_contention").unwrap_err();
    assert!(error.contains("nokit_contention"), "{error}");
    assert!(error.contains("node n1"), "{error}");
    assert!(error.contains("A=0 B=1"), "{error}");
}

#[test]
fn floating_output_and_unknown_gate_fail() {
    let text = hand_made("nokit_float", "A VGND VNB VPB VPWR Y", &[format!("X0 Y A VPWR VPB {PFET}")]);
    let error = read_cell_functions(&text, "nokit_float").unwrap_err();
    assert!(error.contains("nokit_float: output Y floats at A=1"), "{error}");

    let text = hand_made("nokit_gate", "A VGND VNB VPB VPWR Y", &[
        format!("X0 n1 A VPWR VPB {PFET}"),
        format!("X1 Y n1 VPWR VPB {PFET}"),
        format!("X2 Y n1 VGND VNB {NFET}"),
    ]);
    let error = read_cell_functions(&text, "nokit_gate").unwrap_err();
    assert!(error.contains("gate node n1 stays unknown at A=1"), "{error}");
}

#[test]
fn port_roles_need_a_connection_an_input_and_an_output() {
    let text = hand_made("nokit_open", "A B VGND VNB VPB VPWR Y", &[
        format!("X0 Y A VPWR VPB {PFET}"),
        format!("X1 Y A VGND VNB {NFET}"),
    ]);
    let error = port_roles(&read_subckt(&text, "nokit_open").unwrap()).unwrap_err();
    assert!(error.contains("port B"), "{error}");

    let text = hand_made("nokit_tie", "VGND VNB VPB VPWR HI", &[format!("X0 HI VGND VPWR VPB {PFET}")]);
    let error = port_roles(&read_subckt(&text, "nokit_tie").unwrap()).unwrap_err();
    assert!(error.contains("no input"), "{error}");

    let text = hand_made("nokit_sink", "A VGND VNB VPB VPWR", &[format!("X0 VGND A VGND VNB {NFET}")]);
    let error = port_roles(&read_subckt(&text, "nokit_sink").unwrap()).unwrap_err();
    assert!(error.contains("no output"), "{error}");
}
