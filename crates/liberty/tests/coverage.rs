// ============================================================================
// coverage.rs : sigma tables behind every LVF delay table
// ============================================================================

mod support;

use liberty::{carries_lvf, missing_sigma, read_file, Group, LibertyError};

const INV:   &str = "sky130_fd_sc_hd__inv_2";
const NAND2: &str = "sky130_fd_sc_hd__nand2_1";

fn library(name: &str) -> Group {
    read_file(support::data(name)).unwrap_or_else(|error| panic!("{name} reads: {error}"))
}

fn missing(name: &str) -> Vec<String> {
    missing_sigma(&library(name))
}

/// Line expected for the timing group at `line` of `cell` pin Y.
fn line(cell: &str, timing: usize, delay: &str, sigma_type: &str) -> String {
    format!("{cell} pin Y timing () at line {timing}: {delay} without ocv_sigma_{delay} of sigma_type {sigma_type}")
}

/// The four lines of a timing group without any sigma table.
fn whole_group(cell: &str, timing: usize) -> Vec<String> {
    let mut lines = Vec::new();
    for delay in ["cell_rise", "cell_fall"] {
        for sigma_type in ["early", "late"] {
            lines.push(line(cell, timing, delay, sigma_type));
        }
    }
    lines
}

// ----------------------------------------------------------------------------
// Complete and NLDM libraries
// ----------------------------------------------------------------------------

#[test]
fn complete_library_gives_no_line() {
    let complete = library("lvf_complete.lib");
    assert!(carries_lvf(&complete));
    assert_eq!(missing_sigma(&complete), Vec::<String>::new());
}

#[test]
fn library_without_lvf_gives_no_line() {
    let nldm = library("nldm_only.lib");
    assert!(!carries_lvf(&nldm));
    assert_eq!(missing_sigma(&nldm), Vec::<String>::new());
}

#[test]
fn one_sigma_table_makes_the_library_lvf() {
    let one = library("lvf_one_sigma.lib");
    assert!(carries_lvf(&one));

    let mut expected = vec![
        line(INV, 20, "cell_rise", "late"),
        line(INV, 20, "cell_fall", "early"),
        line(INV, 20, "cell_fall", "late"),
    ];
    expected.extend(whole_group(NAND2, 38));
    expected.extend(whole_group(NAND2, 46));
    assert_eq!(missing_sigma(&one), expected);
}

// ----------------------------------------------------------------------------
// Missing tables
// ----------------------------------------------------------------------------

#[test]
fn group_without_sigma_gives_its_four_lines() {
    assert_eq!(missing("lvf_missing_group.lib"), whole_group(NAND2, 53));
}

#[test]
fn missing_late_table_alone_is_named_late() {
    assert_eq!(missing("lvf_missing_late.lib"), vec![line(INV, 20, "cell_fall", "late")]);
}

#[test]
fn missing_group_in_either_cell_names_that_cell() {
    // defect in the last cell, then in the first
    let cases = [("lvf_missing_group.lib", NAND2, INV, 53), ("lvf_missing_inv_group.lib", INV, NAND2, 20)];
    let mut reversed = cases;
    reversed.reverse();

    for order in [cases, reversed] {
        for (name, cell, other, timing) in order {
            let lines = missing(name);
            assert_eq!(lines, whole_group(cell, timing), "{name}");
            assert!(lines.iter().all(|text| !text.contains(other)), "{name} names {other}: {lines:?}");
        }
    }
}

#[test]
fn early_and_late_table_covers_both() {
    assert_eq!(missing("lvf_early_and_late.lib"), Vec::<String>::new());
}

// ----------------------------------------------------------------------------
// Unreadable input
// ----------------------------------------------------------------------------

#[test]
fn missing_file_fails_at_read() {
    let error = read_file(support::data("lvf_absent.lib")).expect_err("no such file");
    assert!(matches!(error, LibertyError::Io { .. }), "{error:?}");
    assert!(error.to_string().contains("lvf_absent.lib"), "{error}");
}

#[test]
fn garbled_file_fails_at_read() {
    let error = read_file(support::data("lvf_garbled.lib")).expect_err("cut-short file");
    assert!(error.to_string().contains("lvf_garbled.lib"), "{error}");
    let line = error.line().unwrap_or_else(|| panic!("error names no line: {error}"));
    assert!(line >= 20, "{error}");
}
