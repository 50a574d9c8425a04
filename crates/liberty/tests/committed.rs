// ============================================================================
// committed.rs : OpenSTA and Yosys on the committed 0.3 V libraries
// ============================================================================

mod support;

use std::path::{Path, PathBuf};
use std::process::Command;

use support::{complaints, run, scratch};

const LIBRARIES: [&str; 2] = ["cumdelay__tt_025C_0v30.lib", "cumdelay__tt_025C_0v30_mean.lib"];

fn committed(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../lib").join(name);
    assert!(path.exists(), "{} is missing", path.display());
    path
}

// ----------------------------------------------------------------------------
// LVF coverage
// ----------------------------------------------------------------------------

#[test]
fn every_delay_table_of_a_committed_lvf_library_has_its_sigma() {
    for name in LIBRARIES {
        let library = liberty::read_file(committed(name)).unwrap_or_else(|error| panic!("{name}: {error}"));
        let missing = liberty::missing_sigma(&library);
        assert!(missing.is_empty(), "{name}, delay tables without sigma:\n{}", missing.join("\n"));
    }
}

// ----------------------------------------------------------------------------
// OpenSTA
// ----------------------------------------------------------------------------

#[test]
fn opensta_reads_both_committed_libraries_without_warning() {
    let dir = scratch("opensta");
    for name in LIBRARIES {
        // POCV mode is set before the read, as it must be for the LVF groups to be taken
        let script = dir.join(format!("{name}.tcl"));
        let body = format!(
            "sta::set_pocv_mode normal\nread_liberty {}\nputs \"cells [llength [get_lib_cells */*]]\"\n",
            committed(name).display()
        );
        std::fs::write(&script, body).expect("tcl script");
        let output = run(Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script));
        assert_eq!(complaints(&output), Vec::<&str>::new(), "{name}, OpenSTA output:\n{output}");
        assert!(output.lines().any(|line| line == "cells 2"), "{name}: OpenSTA did not list 2 cells:\n{output}");
    }
}

// ----------------------------------------------------------------------------
// Yosys
// ----------------------------------------------------------------------------

/// Yosys's gates onto the two library cells. ABC refuses a library of two cell classes, so
/// the design is reduced to NAND and NOT gates and these are mapped by name.
const GATE_MAP: &str = "module \\$_NAND_ (input A, B, output Y);\n  sky130_fd_sc_hd__nand2_1 g (.A(A), .B(B), .Y(Y));\nendmodule\n\
module \\$_NOT_ (input A, output Y);\n  sky130_fd_sc_hd__inv_2 g (.A(A), .Y(Y));\nendmodule\n";

#[test]
fn yosys_maps_a_small_design_onto_each_committed_library() {
    let dir = scratch("yosys");
    let design = dir.join("majority.v");
    std::fs::write(&design, "module majority (input a, b, c, output y);\n  assign y = (a & b) | (b & c) | (a & c);\nendmodule\n")
        .expect("design");
    let gates = dir.join("gates.v");
    std::fs::write(&gates, GATE_MAP).expect("gate map");
    for name in LIBRARIES {
        let library = committed(name);
        let netlist = dir.join(format!("{name}.v"));
        let script = format!(
            "read_liberty -lib {lib}; read_verilog {design}; synth -top majority; abc -g NAND; \
             techmap -map {gates}; opt_clean; hierarchy -check -top majority; stat -liberty {lib}; \
             write_verilog -noattr {netlist}",
            lib = library.display(),
            design = design.display(),
            gates = gates.display(),
            netlist = netlist.display()
        );
        let output = run(Command::new("yosys").args(["-q", "-p", &script]));
        assert_eq!(complaints(&output), Vec::<&str>::new(), "{name}, Yosys output:\n{output}");

        // every cell of the mapped netlist is one of the library's
        let mapped = std::fs::read_to_string(&netlist).expect("mapped netlist");
        let instances: Vec<&str> = mapped
            .lines()
            .map(str::trim)
            .filter(|line| line.starts_with("sky130_") || line.starts_with('\\') || line.starts_with("$_"))
            .collect();
        assert!(!instances.is_empty(), "{name}: no cell in the mapped netlist:\n{mapped}");
        assert!(
            instances.iter().all(|line| line.starts_with("sky130_fd_sc_hd__inv_2") || line.starts_with("sky130_fd_sc_hd__nand2_1")),
            "{name}: cells outside the library:\n{mapped}"
        );
    }
}
