// ============================================================================
// tools.rs : OpenSTA and Yosys read the written library
// ============================================================================

mod support;

use std::path::Path;
use std::process::Command;

use liberty::write_library;
use support::{complaints, run};

fn written_sample(test: &str) -> std::path::PathBuf {
    let dir = support::scratch(test);
    let text = write_library(&support::sample_library(), support::kit_header()).expect("writes");
    let path = dir.join("cumdelay__tt_025C_0v30.lib");
    std::fs::write(&path, text).expect("library file");
    path
}

fn sta_read(library: &Path) -> String {
    let script = library.with_extension("tcl");
    let body = format!(
        "read_liberty {}\nputs \"cells [llength [get_lib_cells */*]]\"\n",
        library.display()
    );
    std::fs::write(&script, body).expect("tcl script");
    run(Command::new("sta").args(["-no_init", "-no_splash", "-exit"]).arg(&script))
}

// ----------------------------------------------------------------------------
// OpenSTA
// ----------------------------------------------------------------------------

#[test]
fn opensta_reads_written_library_without_warning() {
    let library = written_sample("opensta_reads");
    let output = sta_read(&library);
    assert_eq!(complaints(&output), Vec::<&str>::new(), "OpenSTA output:\n{output}");
    assert!(output.lines().any(|line| line == "cells 2"), "OpenSTA did not list 2 cells:\n{output}");
}

#[test]
fn opensta_check_sees_a_warning() {
    let library = written_sample("opensta_warns");
    let text = std::fs::read_to_string(&library).unwrap();
    let broken = text.replacen("related_pin : \"A\";", "related_pin : \"Q\";", 1);
    assert_ne!(text, broken);
    std::fs::write(&library, broken).unwrap();

    let output = sta_read(&library);
    assert!(!complaints(&output).is_empty(), "OpenSTA took a related_pin with no pin:\n{output}");
}

// ----------------------------------------------------------------------------
// Yosys
// ----------------------------------------------------------------------------

#[test]
fn yosys_reads_written_library() {
    let library = written_sample("yosys_reads");
    let script = format!("read_liberty -lib {}", library.display());
    let output = run(Command::new("yosys").args(["-q", "-p", &script]));
    assert_eq!(complaints(&output), Vec::<&str>::new(), "Yosys output:\n{output}");

    let listing = library.with_extension("ls");
    let script = format!("read_liberty -lib {}; tee -q -o {} ls =*", library.display(), listing.display());
    run(Command::new("yosys").args(["-q", "-p", &script]));
    let modules = std::fs::read_to_string(&listing).expect("yosys listing");
    for cell in ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nand2_1"] {
        assert!(modules.lines().any(|line| line.trim() == cell), "Yosys did not list {cell}:\n{modules}");
    }
}
