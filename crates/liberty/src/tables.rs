// ============================================================================
// tables.rs : written library read back into the model
// ============================================================================

use std::path::Path;

use crate::error::LibertyError;
use crate::model::{Arc, Cell, Corner, InputPin, Leakage, Library, OutputPin, Table};
use crate::parse::{read_file, Group};
use crate::units::Units;

/// Factors from the file's units to SI.
struct Scale {
    voltage: f64,
    time:    f64,
    load:    f64,
    power:   f64,
}

pub fn read_tables(path: impl AsRef<Path>) -> Result<Library, LibertyError> {
    let path = path.as_ref();
    let library = read_file(path)?;
    library_from_group(&library).map_err(|error| error.in_file(path))
}

pub fn library_from_group(library: &Group) -> Result<Library, LibertyError> {
    let name = crate::header::library_name(library)?.to_string();

    let units = Units::from_group(library)?;
    let scale = Scale {
        voltage: units.voltage_unit.si,
        time:    units.time_unit.si,
        load:    units.capacitive_load_unit.si,
        power:   units.leakage_power_unit.si,
    };

    // Corner
    let default = library.require_simple("default_operating_conditions")?;
    let corner_name = default.value.text.clone();
    let conditions = library.group("operating_conditions", &corner_name).ok_or_else(|| {
        LibertyError::value(default.line, format!("no operating_conditions group named {corner_name}"))
    })?;
    let corner = Corner {
        name:    corner_name.clone(),
        vdd:     conditions.require_number("voltage")? * scale.voltage,
        temp:    conditions.require_number("temperature")?,
        process: conditions.require_number("process")?,
    };

    let mut cells = Vec::new();
    for group in library.groups("cell") {
        cells.push(read_cell(group, &scale)?);
    }

    Ok(Library { name, corner, comment: library.require_text("comment")?, cells })
}

fn group_name(group: &Group) -> Result<String, LibertyError> {
    group
        .name()
        .map(str::to_string)
        .ok_or_else(|| LibertyError::value(group.line, format!("`{}` group has no name", group.kind)))
}

fn read_cell(group: &Group, scale: &Scale) -> Result<Cell, LibertyError> {
    let mut leakage = Vec::new();
    for state in group.groups("leakage_power") {
        leakage.push(Leakage {
            when:  state.optional_text("when"),
            power: state.require_number("value")? * scale.power,
        });
    }

    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for pin in group.groups("pin") {
        let name = group_name(pin)?;
        let direction = pin.require_simple("direction")?;
        match direction.value.text.as_str() {
            "input" => inputs.push(InputPin {
                name,
                rise_capacitance: pin.require_number("rise_capacitance")? * scale.load,
                fall_capacitance: pin.require_number("fall_capacitance")? * scale.load,
                max_transition:   pin.require_number("max_transition")? * scale.time,
            }),
            "output" => {
                let mut arcs = Vec::new();
                for timing in pin.groups("timing") {
                    arcs.push(read_arc(timing, scale)?);
                }
                outputs.push(OutputPin {
                    name,
                    function:        pin.require_text("function")?,
                    max_capacitance: pin.require_number("max_capacitance")? * scale.load,
                    max_transition:  pin.require_number("max_transition")? * scale.time,
                    arcs,
                });
            }
            other => {
                return Err(LibertyError::value(
                    direction.line,
                    format!("pin direction `{other}` has no place in the model"),
                ))
            }
        }
    }

    Ok(Cell {
        name: group_name(group)?,
        area: group.require_number("area")?,
        footprint: group.optional_text("cell_footprint"),
        leakage,
        inputs,
        outputs,
    })
}

fn read_arc(timing: &Group, scale: &Scale) -> Result<Arc, LibertyError> {
    let timing_type = timing.require_simple("timing_type")?;
    if timing_type.value.text != "combinational" {
        return Err(LibertyError::value(
            timing_type.line,
            format!("timing_type `{}` has no place in the model", timing_type.value.text),
        ));
    }

    let table = |name: &str| -> Result<Table, LibertyError> {
        let group = timing.groups(name).next().ok_or_else(|| timing.missing(name))?;
        read_table(group, scale)
    };

    Ok(Arc {
        related_pin:     timing.require_text("related_pin")?,
        timing_sense:    timing.require_text("timing_sense")?,
        when:            timing.optional_text("when"),
        sdf_cond:        timing.optional_text("sdf_cond"),
        lvf:             None,
        cell_rise:       table("cell_rise")?,
        cell_fall:       table("cell_fall")?,
        rise_transition: table("rise_transition")?,
        fall_transition: table("fall_transition")?,
    })
}

fn read_table(group: &Group, scale: &Scale) -> Result<Table, LibertyError> {
    let list = |name: &str, factor: f64| -> Result<Vec<f64>, LibertyError> {
        let complex = group.require_complex(name)?;
        let numbers = complex.single()?.numbers(complex.line)?;
        Ok(numbers.into_iter().map(|number| number * factor).collect())
    };
    let index_1 = list("index_1", scale.time)?;
    let index_2 = list("index_2", scale.load)?;

    let complex = group.require_complex("values")?;
    let mut values = Vec::new();
    for row in &complex.values {
        let numbers = row.numbers(complex.line)?;
        values.push(numbers.into_iter().map(|number| number * scale.time).collect());
    }

    let table = Table { index_1, index_2, values };
    table
        .validate(&format!("{} at line {}", group.kind, group.line))
        .map_err(|error| LibertyError::value(group.line, error.to_string()))?;
    Ok(table)
}
