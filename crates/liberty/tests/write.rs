// ============================================================================
// write.rs : Liberty writer round trip and validation
// ============================================================================

mod support;

use liberty::{format_number, parse_str, read_header, read_tables, write_library, Library};

fn refused(library: &Library, expected: &str) {
    let error = write_library(library, support::kit_header())
        .expect_err("the writer must refuse this library");
    assert!(error.to_string().contains(expected), "expected `{expected}` in: {error}");
}

fn written(library: &Library) -> String {
    write_library(library, support::kit_header()).expect("writes")
}

// ----------------------------------------------------------------------------
// Round trip
// ----------------------------------------------------------------------------

#[test]
fn round_trip_with_shipped_header() {
    let library = support::sample_library();
    let path = support::scratch("round_trip_kit").join("sample.lib");
    std::fs::write(&path, written(&library)).unwrap();

    let back = read_tables(&path).expect("written library reads back");
    support::assert_same_library(&library, &back);
}

#[test]
fn round_trip_with_picosecond_header() {
    let header = read_header(support::data("header_ps.lib")).unwrap();
    let library = support::sample_library();
    let text = write_library(&library, &header).unwrap();
    assert!(text.contains("time_unit : \"1ps\";"));
    assert!(text.contains("capacitive_load_unit (1, \"ff\");"));
    assert!(text.contains("nom_voltage : 300.0000000;"), "volts in mV");

    let path = support::scratch("round_trip_ps").join("sample.lib");
    std::fs::write(&path, text).unwrap();
    let back = read_tables(&path).unwrap();
    support::assert_same_library(&library, &back);
}

#[test]
fn round_trip_comparison_sees_one_changed_corner() {
    let library = support::sample_library();
    let text = written(&library);
    let changed = text.replacen("\"363137.0000, ", "\"363137.0004, ", 1);
    assert_ne!(text, changed, "the last row of the first cell_rise starts at 363137 ns");

    let path = support::scratch("round_trip_changed").join("sample.lib");
    std::fs::write(&path, changed).unwrap();
    let back = read_tables(&path).unwrap();
    let compared = std::panic::catch_unwind(|| support::assert_same_library(&library, &back));
    assert!(compared.is_err(), "a change of 1.1e-9 relative passed the comparison");
}

#[test]
fn written_header_copies_the_shipped_one() {
    let text = written(&support::sample_library());
    let first = text.lines().next().unwrap();
    assert_eq!(first, "library (\"cumdelay__tt_025C_0v30\") {");

    for line in [
        "comment : \"written by cumdelay lib from run test-0001\";",
        "technology (\"cmos\");",
        "delay_model : \"table_lookup\";",
        "time_unit : \"1ns\";",
        "leakage_power_unit : \"1nW\";",
        "capacitive_load_unit (1.0000000000, \"pf\");",
        "slew_lower_threshold_pct_rise : 20.00000000;",
        "slew_upper_threshold_pct_fall : 80.00000000;",
        "slew_derate_from_library : 1.000000000;",
        "in_place_swap_mode : \"match_footprint\";",
        "nom_voltage : 0.3000000000;",
        "nom_temperature : 25.00000000;",
        "default_operating_conditions : \"tt_025C_0v30\";",
        "voltage_map (\"VGND\", 0.0000000000);",
        "voltage_map (\"VPWR\", 0.3000000000);",
        "voltage_map (\"VPB\", 0.3000000000);",
        "lu_table_template (\"del_1_4_3\") {",
        "lu_table_template (\"del_1_3_5\") {",
        "index_2 (\"1, 2, 3, 4, 5\");",
        "power_down_function : \"(!VPWR + VGND)\";",
        "pg_type : \"nwell\";",
        "when : \"B\";",
    ] {
        assert!(text.lines().any(|written| written.trim() == line), "no line `{line}` in:\n{text}");
    }
    assert_eq!(text.matches("lu_table_template").count(), 2);
    assert_eq!(text.matches("operating_conditions (").count(), 1);
}

#[test]
fn written_cell_figures_in_header_units() {
    let library = parse_str(&written(&support::sample_library())).unwrap();
    let inv = library.group("cell", "sky130_fd_sc_hd__inv_2").unwrap();

    // Mean of 1.37 and 0.41 pW, in nW
    let leakage = inv.require_number("cell_leakage_power").unwrap();
    assert!((leakage - 0.89e-3).abs() < 1e-15, "{leakage}");
    assert_eq!(inv.require_text("cell_footprint").unwrap(), "sky130_fd_sc_hd__inv");

    // Mean of 4.61 and 4.27 fF, in pF
    let pin = inv.group("pin", "A").unwrap();
    let capacitance = pin.require_number("capacitance").unwrap();
    assert!((capacitance - 4.44e-3).abs() < 1e-15, "{capacitance}");
    assert_eq!(pin.require_text("related_power_pin").unwrap(), "VPWR");

    let timing = inv.group("pin", "Y").unwrap().groups("timing").next().unwrap();
    assert_eq!(timing.require_text("timing_type").unwrap(), "combinational");
    let table = timing.groups("cell_rise").next().unwrap();
    assert_eq!(table.name(), Some("del_1_4_3"));
    let index = table.complex("index_1").unwrap();
    assert_eq!(index.values[0].numbers(index.line).unwrap()[3], 2e6, "2 ms in ns");

    let nand = library.group("cell", "sky130_fd_sc_hd__nand2_1").unwrap();
    assert!(nand.simple("cell_footprint").is_none());
}

#[test]
fn numbers_carry_ten_significant_digits() {
    assert_eq!(format_number(1.0 / 3.0), "0.3333333333");
    assert_eq!(format_number(-2.0 / 3.0), "-0.6666666667");
    assert_eq!(format_number(12345.678901234), "12345.67890");
    assert_eq!(format_number(1.8), "1.800000000");
    assert_eq!(format_number(0.0), "0.0000000000");
    assert_eq!(format_number(1.234567890123e-5), "0.00001234567890");
    assert_eq!(format_number(1.234567890123e-6), "1.234567890e-6");
    assert_eq!(format_number(9.9999999999e9), "1.000000000e10");
    assert_eq!(format_number(9.99999999949e9), "9999999999");
}

// ----------------------------------------------------------------------------
// Validation
// ----------------------------------------------------------------------------

#[test]
fn refuses_values_shape_unlike_indices() {
    let mut library = support::sample_library();
    library.cells[0].outputs[0].arcs[0].cell_fall.values.pop();
    refused(&library, "3 value rows for 4 index_1 entries");

    let mut library = support::sample_library();
    library.cells[1].outputs[0].arcs[2].rise_transition.values[1].push(1e-5);
    refused(&library, "row 1 has 6 values for 5 index_2 entries");
}

#[test]
fn refuses_indices_not_strictly_increasing() {
    // Equal neighbours, the case just past the limit
    let mut library = support::sample_library();
    let table = &mut library.cells[0].outputs[0].arcs[0].cell_rise;
    table.index_1[2] = table.index_1[1];
    refused(&library, "cell_rise index_1 is not strictly increasing: entry 2");

    let mut library = support::sample_library();
    library.cells[1].outputs[0].arcs[1].fall_transition.index_2.swap(3, 4);
    refused(&library, "fall_transition index_2 is not strictly increasing: entry 4");

    // The smallest step above equal is accepted
    let mut library = support::sample_library();
    let table = &mut library.cells[0].outputs[0].arcs[0].cell_rise;
    table.index_1[2] = table.index_1[1] * (1.0 + f64::EPSILON);
    write_library(&library, support::kit_header()).expect("a strictly increasing index is accepted");
}

#[test]
fn refuses_nan_or_infinity_anywhere() {
    let mut library = support::sample_library();
    library.cells[1].outputs[0].arcs[3].cell_fall.values[2][4] = f64::NAN;
    refused(&library, "cell_fall value [2][4] is NaN");

    let mut library = support::sample_library();
    library.cells[0].inputs[0].fall_capacitance = f64::INFINITY;
    refused(&library, "fall_capacitance is inf");

    let mut library = support::sample_library();
    library.corner.temp = f64::NAN;
    refused(&library, "temperature is NaN");

    let mut library = support::sample_library();
    library.cells[0].leakage[1].power = f64::NEG_INFINITY;
    refused(&library, "leakage when \"!A\" is -inf");
}

#[test]
fn refuses_non_positive_capacitance() {
    let mut library = support::sample_library();
    library.cells[0].inputs[0].rise_capacitance = 0.0;
    refused(&library, "pin A rise_capacitance is 0e0, not positive");

    let mut library = support::sample_library();
    library.cells[1].outputs[0].arcs[0].cell_rise.index_2[0] = 0.0;
    refused(&library, "index_2 entry 0 (load capacitance) is 0e0, not positive");

    let mut library = support::sample_library();
    library.cells[1].outputs[0].max_capacitance = -1e-15;
    refused(&library, "max_capacitance is -1e-15, not positive");
}

#[test]
fn refuses_non_positive_transition() {
    let mut library = support::sample_library();
    library.cells[0].outputs[0].arcs[0].rise_transition.index_1[0] = 0.0;
    refused(&library, "index_1 entry 0 (input transition) is 0e0, not positive");

    let mut library = support::sample_library();
    library.cells[1].inputs[1].max_transition = -1e-12;
    refused(&library, "pin B max_transition is -1e-12, not positive");
}

#[test]
fn refuses_empty_cell_list() {
    let mut library = support::sample_library();
    library.cells.clear();
    refused(&library, "has no cell");
}

#[test]
fn refuses_negative_leakage() {
    let mut library = support::sample_library();
    library.cells[1].leakage[2].power = -1e-30;
    refused(&library, "leakage when \"A&!B\" is negative");

    // Zero leakage is the limit and is accepted
    let mut library = support::sample_library();
    library.cells[1].leakage[2].power = 0.0;
    write_library(&library, support::kit_header()).expect("zero leakage is accepted");
}

#[test]
fn refuses_inconsistent_cells() {
    let mut library = support::sample_library();
    library.cells[1].outputs[0].arcs[0].related_pin = "C".to_string();
    refused(&library, "related_pin C that is not an input");

    let mut library = support::sample_library();
    library.cells[0].outputs[0].arcs[0].timing_sense = "negative".to_string();
    refused(&library, "timing_sense `negative`");

    let mut library = support::sample_library();
    library.cells[1].name = library.cells[0].name.clone();
    refused(&library, "appears twice");

    let mut library = support::sample_library();
    library.cells[0].leakage.clear();
    refused(&library, "no leakage state");

    let mut library = support::sample_library();
    library.cells[0].area = 0.0;
    refused(&library, "area is 0e0, not positive");

    let mut library = support::sample_library();
    library.cells[0].outputs[0].function = "(!\"A)".to_string();
    refused(&library, "holds a quote");

    let mut library = support::sample_library();
    library.comment = String::new();
    refused(&library, "library comment is empty");
}

// ----------------------------------------------------------------------------
// Read-back errors
// ----------------------------------------------------------------------------

#[test]
fn read_back_names_a_missing_table() {
    let text = written(&support::sample_library());
    let start = text.find("                fall_transition (").unwrap();
    let end = start + text[start..].find("                }\n").unwrap() + "                }\n".len();
    let trimmed = format!("{}{}", &text[..start], &text[end..]);

    let path = support::scratch("missing_table").join("sample.lib");
    std::fs::write(&path, trimmed).unwrap();
    let error = read_tables(&path).unwrap_err();
    assert!(error.to_string().contains("missing attribute `fall_transition`"), "{error}");
    assert!(error.line().is_some(), "{error}");
}

#[test]
fn read_back_refuses_a_garbled_table() {
    let text = written(&support::sample_library());
    let garbled = text.replacen("values (\"", "values (\"1.0, ", 1);

    let path = support::scratch("garbled_table").join("sample.lib");
    std::fs::write(&path, garbled).unwrap();
    let error = read_tables(&path).unwrap_err();
    assert!(error.to_string().contains("row 0 has 4 values for 3 index_2 entries"), "{error}");
}
