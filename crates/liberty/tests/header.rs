// ============================================================================
// header.rs : header read from the shipped and hand-written Liberty
// ============================================================================

mod support;

use liberty::{parse_str, read_header, unit_value, Header, LibertyError};

/// Header error from a copy of the shipped library with the line chosen by
/// `drop` removed. The predicate is told whether the line lies inside the
/// reference cell.
fn trimmed_kit_error(test: &str, drop: impl Fn(bool, &str) -> bool) -> LibertyError {
    let text = std::fs::read_to_string(support::kit_library()).expect("shipped library");
    let mut kept = String::with_capacity(text.len());
    let mut removed = 0;
    let mut in_reference = false;
    for line in text.lines() {
        if line.trim_start().starts_with("cell (") {
            in_reference = line.contains("\"sky130_fd_sc_hd__inv_2\"");
        }
        if drop(in_reference, line) {
            removed += 1;
        } else {
            kept.push_str(line);
            kept.push('\n');
        }
    }
    assert_eq!(removed, 1, "the trim must remove exactly one line");

    let dir = support::scratch(test);
    let path = dir.join("trimmed.lib");
    std::fs::write(&path, kept).expect("trimmed copy");
    let error = read_header(&path).expect_err("the trimmed header must be refused");
    std::fs::remove_dir_all(&dir).expect("remove trimmed copy");
    error
}

fn missing_attribute(error: &LibertyError) -> &str {
    match error {
        LibertyError::InFile { source, .. } => missing_attribute(source),
        LibertyError::Missing { attribute, .. } => attribute,
        other => panic!("expected a missing attribute, got: {other}"),
    }
}

// ----------------------------------------------------------------------------
// Shipped header
// ----------------------------------------------------------------------------

#[test]
fn shipped_header_units_and_thresholds() {
    let header = support::kit_header();
    let units = &header.units;
    assert_eq!(header.library, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(units.time_unit.text, "1ns");
    assert_eq!(units.time_unit.si, 1e-9);
    assert_eq!(units.voltage_unit.text, "1V");
    assert_eq!(units.current_unit.text, "1mA");
    assert_eq!(units.leakage_power_unit.text, "1nW");
    assert_eq!(units.leakage_power_unit.si, 1e-9);
    assert_eq!(units.pulling_resistance_unit.si, 1e3);
    assert_eq!(units.capacitive_load_unit.written(), "1.0000000000, \"pf\"");
    assert_eq!(units.capacitive_load_unit.si, 1e-12);

    let thresholds = &header.thresholds;
    assert_eq!(thresholds.slew_lower_threshold_pct_rise, 20.0);
    assert_eq!(thresholds.slew_lower_threshold_pct_fall, 20.0);
    assert_eq!(thresholds.slew_upper_threshold_pct_rise, 80.0);
    assert_eq!(thresholds.slew_upper_threshold_pct_fall, 80.0);
    assert_eq!(thresholds.input_threshold_pct_rise, 50.0);
    assert_eq!(thresholds.output_threshold_pct_fall, 50.0);
    assert_eq!(thresholds.slew_derate_from_library, 1.0);

    assert_eq!(header.technology, "cmos");
    assert_eq!(header.delay_model, "table_lookup");
    assert_eq!(header.in_place_swap_mode, "match_footprint");
    assert_eq!(header.bus_naming_style, "%s[%d]");
}

#[test]
fn shipped_header_voltage_maps() {
    let header = support::kit_header();
    let names: Vec<&str> = header.voltage_maps.iter().map(|map| map.name.as_str()).collect();
    assert_eq!(names, ["VSS", "KAPWR", "LOWLVPWR", "VGND", "VNB", "VPB", "VPWR", "VPWRIN"]);

    let vgnd = header.voltage_map("VGND").unwrap();
    let vpwr = header.voltage_map("VPWR").unwrap();
    assert!(vgnd.is_ground());
    assert_eq!(vpwr.shipped, 1.8);
    assert_eq!(vgnd.at_corner(0.3), 0.0);
    assert_eq!(vpwr.at_corner(0.3), 0.3);
}

#[test]
fn shipped_header_pg_pin_style() {
    let style = &support::kit_header().pg_style;
    assert_eq!(style.reference_cell, "sky130_fd_sc_hd__inv_2");

    let pins: Vec<(&str, &str)> =
        style.pg_pins.iter().map(|pin| (pin.name.as_str(), pin.pg_type.as_str())).collect();
    assert_eq!(
        pins,
        [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")]
    );
    let vgnd = &style.pg_pins[0];
    assert_eq!(vgnd.voltage_name, "VGND");
    assert_eq!(vgnd.related_bias_pin.as_deref(), Some("VNB"));
    assert_eq!(vgnd.physical_connection, None);
    assert_eq!(style.pg_pins[1].physical_connection.as_deref(), Some("device_layer"));

    assert_eq!(style.input.related_power_pin, "VPWR");
    assert_eq!(style.input.related_ground_pin, "VGND");
    assert_eq!(style.output.related_power_pin, "VPWR");
    assert_eq!(style.output.related_ground_pin, "VGND");
    assert_eq!(style.power_down_function, "(!VPWR + VGND)");
}

// ----------------------------------------------------------------------------
// Trimmed copies of the shipped file
// ----------------------------------------------------------------------------

#[test]
fn missing_slew_derate_is_named() {
    let error = trimmed_kit_error("missing_slew_derate", |_, line| line.contains("slew_derate_from_library"));
    assert_eq!(missing_attribute(&error), "slew_derate_from_library", "{error}");
    assert!(error.to_string().contains("trimmed.lib"), "{error}");
    assert_eq!(error.line(), Some(1));
}

#[test]
fn missing_time_unit_is_named() {
    let error = trimmed_kit_error("missing_time_unit", |_, line| line.trim_start().starts_with("time_unit"));
    assert_eq!(missing_attribute(&error), "time_unit", "{error}");
}

#[test]
fn missing_pg_type_in_reference_cell_is_named() {
    let error = trimmed_kit_error("missing_pg_type", |in_reference, line| {
        in_reference && line.contains("pg_type : \"pwell\"")
    });
    assert_eq!(missing_attribute(&error), "pg_type", "{error}");
    assert!(error.to_string().contains("pg_pin (\"VNB\")"), "{error}");
}

#[test]
fn missing_power_down_function_is_named() {
    let error = trimmed_kit_error("missing_power_down", |in_reference, line| {
        in_reference && line.contains("power_down_function")
    });
    assert_eq!(missing_attribute(&error), "power_down_function", "{error}");
}

// ----------------------------------------------------------------------------
// Hand-written header
// ----------------------------------------------------------------------------

#[test]
fn hand_written_header_converts_its_units() {
    let header = read_header(support::data("header_ps.lib")).expect("header_ps.lib reads");
    let units = &header.units;
    assert_eq!(units.time_unit.si, 1e-12);
    assert_eq!(units.voltage_unit.si, 1e-3);
    assert_eq!(units.current_unit.si, 1e-6);
    assert_eq!(units.leakage_power_unit.si, 1e-12);
    assert_eq!(units.pulling_resistance_unit.si, 1.0);
    assert_eq!(units.capacitive_load_unit.si, 1e-15);
    assert_eq!(units.capacitive_load_unit.written(), "1, \"ff\"");

    // Rise and fall differ in every pair, so a swapped pair shows
    let thresholds = &header.thresholds;
    assert_eq!(thresholds.input_threshold_pct_rise, 55.0);
    assert_eq!(thresholds.input_threshold_pct_fall, 45.0);
    assert_eq!(thresholds.output_threshold_pct_rise, 60.0);
    assert_eq!(thresholds.output_threshold_pct_fall, 40.0);
    assert_eq!(thresholds.slew_lower_threshold_pct_rise, 30.0);
    assert_eq!(thresholds.slew_lower_threshold_pct_fall, 10.0);
    assert_eq!(thresholds.slew_upper_threshold_pct_rise, 70.0);
    assert_eq!(thresholds.slew_upper_threshold_pct_fall, 90.0);
    assert_eq!(thresholds.slew_derate_from_library, 0.5);
    assert_eq!(header.bus_naming_style, "%s<%d>");
}

fn header_from_text(text: &str) -> Result<Header, LibertyError> {
    Header::from_group(&parse_str(text)?)
}

#[test]
fn pg_pin_voltage_without_voltage_map_is_refused() {
    let text = std::fs::read_to_string(support::data("header_ps.lib")).unwrap();
    let broken = text.replace("voltage_map (\"VNB\", 0.0);\n", "");
    let error = header_from_text(&broken).unwrap_err();
    assert!(error.to_string().contains("VNB"), "{error}");
}

#[test]
fn related_pin_outside_pg_pins_is_refused() {
    let text = std::fs::read_to_string(support::data("header_ps.lib")).unwrap();
    let broken = text.replacen("related_power_pin : \"VPWR\";", "related_power_pin : \"KAPWR\";", 1);
    let error = header_from_text(&broken).unwrap_err();
    assert!(error.to_string().contains("KAPWR"), "{error}");
}

#[test]
fn missing_reference_cell_is_refused() {
    let text = std::fs::read_to_string(support::data("header_ps.lib")).unwrap();
    let broken = text.replace("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_1");
    let error = header_from_text(&broken).unwrap_err();
    assert!(error.to_string().contains("sky130_fd_sc_hd__inv_2"), "{error}");
}

#[test]
fn unit_strings() {
    assert_eq!(unit_value("1ns", "s", "time_unit", 1).unwrap(), 1e-9);
    assert_eq!(unit_value("10ps", "s", "time_unit", 1).unwrap(), 1e-11);
    assert_eq!(unit_value("100mV", "v", "voltage_unit", 1).unwrap(), 0.1);
    assert_eq!(unit_value("1kohm", "ohm", "pulling_resistance_unit", 1).unwrap(), 1e3);

    let error = unit_value("1ns", "w", "leakage_power_unit", 7).unwrap_err();
    assert_eq!(error.line(), Some(7));
    assert!(unit_value("ns", "s", "time_unit", 1).is_err());
    assert!(unit_value("1xs", "s", "time_unit", 1).is_err());
    assert!(unit_value("0ns", "s", "time_unit", 1).is_err());
}
