// ============================================================================
// write.rs : Liberty text from the library model
// ============================================================================

use crate::error::LibertyError;
use crate::header::Header;
use crate::model::{Cell, InputPin, Library, OutputPin, Table};

const INDENT: &str = "    ";

// ----------------------------------------------------------------------------
// Number format
// ----------------------------------------------------------------------------

/// Ten significant digits, positional between 1e-5 and 1e10.
pub fn format_number(value: f64) -> String {
    if value == 0.0 {
        return "0.0000000000".to_string();
    }
    let scientific = format!("{value:.9e}");
    let exponent = scientific.split_once('e').and_then(|(_, exponent)| exponent.parse::<i32>().ok());
    match exponent {
        Some(exponent) if (-5..=9).contains(&exponent) => {
            format!("{:.*}", (9 - exponent) as usize, value)
        }
        _ => scientific,
    }
}

fn format_list(values: impl Iterator<Item = f64>) -> String {
    values.map(format_number).collect::<Vec<_>>().join(", ")
}

pub fn template_name(shape: (usize, usize)) -> String {
    format!("del_1_{}_{}", shape.0, shape.1)
}

// ----------------------------------------------------------------------------
// Text builder
// ----------------------------------------------------------------------------

struct Out {
    text:  String,
    depth: usize,
}

impl Out {
    fn line(&mut self, line: &str) {
        if line.is_empty() {
            self.text.push('\n');
            return;
        }
        for _ in 0..self.depth {
            self.text.push_str(INDENT);
        }
        self.text.push_str(line);
        self.text.push('\n');
    }

    fn open(&mut self, head: &str) {
        self.line(&format!("{head} {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }

    fn text(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : \"{value}\";"));
    }

    fn number(&mut self, name: &str, value: f64) {
        self.line(&format!("{name} : {};", format_number(value)));
    }
}

/// Factors from SI to the header's units.
struct Scale {
    voltage: f64,
    time:    f64,
    load:    f64,
    power:   f64,
}

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

pub fn write_library(lib: &Library, header: &Header) -> Result<String, LibertyError> {
    lib.validate()?;

    let units = &header.units;
    let scale = Scale {
        voltage: units.voltage_unit.si,
        time:    units.time_unit.si,
        load:    units.capacitive_load_unit.si,
        power:   units.leakage_power_unit.si,
    };
    let mut out = Out { text: String::new(), depth: 0 };

    out.open(&format!("library (\"{}\")", lib.name));
    out.text("comment", &lib.comment);
    out.line(&format!("technology (\"{}\");", header.technology));
    out.text("delay_model", &header.delay_model);
    out.text("bus_naming_style", &header.bus_naming_style);

    // Units
    out.text("time_unit", &units.time_unit.text);
    out.text("voltage_unit", &units.voltage_unit.text);
    out.text("current_unit", &units.current_unit.text);
    out.text("leakage_power_unit", &units.leakage_power_unit.text);
    out.text("pulling_resistance_unit", &units.pulling_resistance_unit.text);
    out.line(&format!("capacitive_load_unit ({});", units.capacitive_load_unit.written()));

    // Thresholds
    let thresholds = &header.thresholds;
    out.number("input_threshold_pct_rise",      thresholds.input_threshold_pct_rise);
    out.number("input_threshold_pct_fall",      thresholds.input_threshold_pct_fall);
    out.number("output_threshold_pct_rise",     thresholds.output_threshold_pct_rise);
    out.number("output_threshold_pct_fall",     thresholds.output_threshold_pct_fall);
    out.number("slew_lower_threshold_pct_rise", thresholds.slew_lower_threshold_pct_rise);
    out.number("slew_lower_threshold_pct_fall", thresholds.slew_lower_threshold_pct_fall);
    out.number("slew_upper_threshold_pct_rise", thresholds.slew_upper_threshold_pct_rise);
    out.number("slew_upper_threshold_pct_fall", thresholds.slew_upper_threshold_pct_fall);
    out.number("slew_derate_from_library",      thresholds.slew_derate_from_library);
    out.text("in_place_swap_mode", &header.in_place_swap_mode);

    // Operating point
    let corner = &lib.corner;
    out.number("nom_voltage", corner.vdd / scale.voltage);
    out.number("nom_temperature", corner.temp);
    out.number("nom_process", corner.process);
    out.open(&format!("operating_conditions (\"{}\")", corner.name));
    out.number("voltage", corner.vdd / scale.voltage);
    out.number("process", corner.process);
    out.number("temperature", corner.temp);
    out.close();
    out.text("default_operating_conditions", &corner.name);

    for map in &header.voltage_maps {
        let volts = map.at_corner(corner.vdd) / scale.voltage;
        out.line(&format!("voltage_map (\"{}\", {});", map.name, format_number(volts)));
    }

    // Table templates
    for shape in lib.table_shapes() {
        out.open(&format!("lu_table_template (\"{}\")", template_name(shape)));
        out.text("variable_1", "input_net_transition");
        out.text("variable_2", "total_output_net_capacitance");
        out.line(&format!("index_1 (\"{}\");", placeholder(shape.0)));
        out.line(&format!("index_2 (\"{}\");", placeholder(shape.1)));
        out.close();
    }

    for cell in &lib.cells {
        out.line("");
        write_cell(&mut out, cell, header, &scale);
    }

    out.close();
    Ok(out.text)
}

fn placeholder(count: usize) -> String {
    (1..=count).map(|k| k.to_string()).collect::<Vec<_>>().join(", ")
}

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------

fn write_cell(out: &mut Out, cell: &Cell, header: &Header, scale: &Scale) {
    out.open(&format!("cell (\"{}\")", cell.name));
    out.number("area", cell.area);
    if let Some(footprint) = &cell.footprint {
        out.text("cell_footprint", footprint);
    }

    // Leakage
    out.number("cell_leakage_power", cell.mean_leakage() / scale.power);
    for state in &cell.leakage {
        out.open("leakage_power ()");
        out.number("value", state.power / scale.power);
        if let Some(when) = &state.when {
            out.text("when", when);
        }
        out.close();
    }

    // Supply pins
    for pin in &header.pg_style.pg_pins {
        out.open(&format!("pg_pin (\"{}\")", pin.name));
        out.text("pg_type", &pin.pg_type);
        if let Some(connection) = &pin.physical_connection {
            out.text("physical_connection", connection);
        }
        if let Some(bias) = &pin.related_bias_pin {
            out.text("related_bias_pin", bias);
        }
        out.text("voltage_name", &pin.voltage_name);
        out.close();
    }

    for pin in &cell.inputs {
        write_input(out, pin, header, scale);
    }
    for pin in &cell.outputs {
        write_output(out, pin, header, scale);
    }
    out.close();
}

fn write_input(out: &mut Out, pin: &InputPin, header: &Header, scale: &Scale) {
    let related = &header.pg_style.input;
    let mean = 0.5 * (pin.rise_capacitance + pin.fall_capacitance);

    out.open(&format!("pin (\"{}\")", pin.name));
    out.text("direction", "input");
    out.number("capacitance", mean / scale.load);
    out.number("rise_capacitance", pin.rise_capacitance / scale.load);
    out.number("fall_capacitance", pin.fall_capacitance / scale.load);
    out.number("max_transition", pin.max_transition / scale.time);
    out.text("related_ground_pin", &related.related_ground_pin);
    out.text("related_power_pin", &related.related_power_pin);
    out.close();
}

fn write_output(out: &mut Out, pin: &OutputPin, header: &Header, scale: &Scale) {
    let related = &header.pg_style.output;

    out.open(&format!("pin (\"{}\")", pin.name));
    out.text("direction", "output");
    out.text("function", &pin.function);
    out.number("max_capacitance", pin.max_capacitance / scale.load);
    out.number("max_transition", pin.max_transition / scale.time);
    out.text("power_down_function", &header.pg_style.power_down_function);
    out.text("related_ground_pin", &related.related_ground_pin);
    out.text("related_power_pin", &related.related_power_pin);

    for arc in &pin.arcs {
        out.open("timing ()");
        out.text("related_pin", &arc.related_pin);
        out.text("timing_sense", &arc.timing_sense);
        out.text("timing_type", "combinational");
        if let Some(when) = &arc.when {
            out.text("when", when);
        }
        if let Some(condition) = &arc.sdf_cond {
            out.text("sdf_cond", condition);
        }
        for (name, table) in arc.tables() {
            write_table(out, name, table, scale, &[]);
        }
        if let Some(lvf) = &arc.lvf {
            for (k, (name, _)) in arc.tables().iter().enumerate() {
                let sigma = format!("ocv_sigma_{name}");
                write_table(out, &sigma, &lvf.sigma_early[k], scale, &[("sigma_type", "early")]);
                write_table(out, &sigma, &lvf.sigma_late[k], scale, &[("sigma_type", "late")]);
                write_table(out, &format!("ocv_mean_shift_{name}"), &lvf.mean_shift[k], scale, &[]);
            }
        }
        out.close();
    }
    out.close();
}

fn write_table(out: &mut Out, name: &str, table: &Table, scale: &Scale, attributes: &[(&str, &str)]) {
    out.open(&format!("{name} (\"{}\")", template_name(table.shape())));
    for (key, value) in attributes {
        out.text(key, value);
    }
    out.line(&format!(
        "index_1 (\"{}\");",
        format_list(table.index_1.iter().map(|slew| slew / scale.time))
    ));
    out.line(&format!(
        "index_2 (\"{}\");",
        format_list(table.index_2.iter().map(|load| load / scale.load))
    ));

    let rows: Vec<String> = table
        .values
        .iter()
        .map(|row| format!("\"{}\"", format_list(row.iter().map(|value| value / scale.time))))
        .collect();
    let last = rows.len() - 1;
    for (i, row) in rows.iter().enumerate() {
        let lead = if i == 0 { "values (" } else { "    " };
        let tail = if i == last { ");" } else { ", \\" };
        out.line(&format!("{lead}{row}{tail}"));
    }
    out.close();
}
