// ============================================================================
// header.rs : library header taken from the shipped Liberty
// ============================================================================

use std::path::Path;

use crate::error::LibertyError;
use crate::parse::{read_file, Group};
use crate::units::Units;

/// Cell whose pg_pin and related pin style the written cells follow.
pub const REFERENCE_CELL: &str = "sky130_fd_sc_hd__inv_2";

// ----------------------------------------------------------------------------
// Header model
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Thresholds {
    pub input_threshold_pct_rise:      f64,
    pub input_threshold_pct_fall:      f64,
    pub output_threshold_pct_rise:     f64,
    pub output_threshold_pct_fall:     f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library:      f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct VoltageMap {
    pub name:    String,
    pub shipped: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PgPin {
    pub name:                String,
    pub pg_type:             String,
    pub voltage_name:        String,
    pub related_bias_pin:    Option<String>,
    pub physical_connection: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct RelatedPins {
    pub related_power_pin:  String,
    pub related_ground_pin: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PgStyle {
    pub reference_cell:      String,
    pub pg_pins:             Vec<PgPin>,
    pub input:               RelatedPins,
    pub output:              RelatedPins,
    pub power_down_function: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub library:            String,
    pub technology:         String,
    pub delay_model:        String,
    pub in_place_swap_mode: String,
    pub bus_naming_style:   String,
    pub units:              Units,
    pub thresholds:         Thresholds,
    pub voltage_maps:       Vec<VoltageMap>,
    pub pg_style:           PgStyle,
}

impl VoltageMap {
    /// A supply whose shipped value is 0 V is a ground at every corner.
    pub fn is_ground(&self) -> bool {
        self.shipped == 0.0
    }

    pub fn at_corner(&self, vdd: f64) -> f64 {
        if self.is_ground() {
            0.0
        } else {
            vdd
        }
    }
}

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

pub fn read_header(path: impl AsRef<Path>) -> Result<Header, LibertyError> {
    let path = path.as_ref();
    let library = read_file(path)?;
    Header::from_group(&library).map_err(|error| error.in_file(path))
}

/// Name of the top-level `library` group; any other group is an error.
pub fn library_name(library: &Group) -> Result<&str, LibertyError> {
    if library.kind != "library" {
        return Err(LibertyError::value(
            library.line,
            format!("top-level group is `{}`, not `library`", library.kind),
        ));
    }
    library.name().ok_or_else(|| LibertyError::value(library.line, "library group has no name"))
}

impl Header {
    pub fn from_group(library: &Group) -> Result<Header, LibertyError> {
        let name = library_name(library)?;

        let technology = match (library.complex("technology"), library.simple("technology")) {
            (Some(complex), _) => complex.single()?.text.clone(),
            (None, Some(simple)) => simple.value.text.clone(),
            (None, None) => return Err(library.missing("technology")),
        };

        let thresholds = Thresholds {
            input_threshold_pct_rise:      library.require_number("input_threshold_pct_rise")?,
            input_threshold_pct_fall:      library.require_number("input_threshold_pct_fall")?,
            output_threshold_pct_rise:     library.require_number("output_threshold_pct_rise")?,
            output_threshold_pct_fall:     library.require_number("output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: library.require_number("slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: library.require_number("slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: library.require_number("slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: library.require_number("slew_upper_threshold_pct_fall")?,
            slew_derate_from_library:      library.require_number("slew_derate_from_library")?,
        };

        let header = Header {
            library:            name.to_string(),
            technology,
            delay_model:        library.require_text("delay_model")?,
            in_place_swap_mode: library.require_text("in_place_swap_mode")?,
            bus_naming_style:   library.require_text("bus_naming_style")?,
            units:              Units::from_group(library)?,
            thresholds,
            voltage_maps:       voltage_maps(library)?,
            pg_style:           pg_style(library, REFERENCE_CELL)?,
        };
        header.check_references()?;
        Ok(header)
    }

    pub fn voltage_map(&self, name: &str) -> Option<&VoltageMap> {
        self.voltage_maps.iter().find(|map| map.name == name)
    }

    fn check_references(&self) -> Result<(), LibertyError> {
        let cell = &self.pg_style.reference_cell;
        for pin in &self.pg_style.pg_pins {
            if self.voltage_map(&pin.voltage_name).is_none() {
                return Err(LibertyError::invalid(format!(
                    "pg_pin {} of {cell} names voltage {} that has no voltage_map",
                    pin.name, pin.voltage_name
                )));
            }
        }

        let pg_names: Vec<&str> = self.pg_style.pg_pins.iter().map(|pin| pin.name.as_str()).collect();
        for related in [&self.pg_style.input, &self.pg_style.output] {
            for name in [&related.related_power_pin, &related.related_ground_pin] {
                if !pg_names.contains(&name.as_str()) {
                    return Err(LibertyError::invalid(format!(
                        "related pin {name} of {cell} is not one of its pg_pins"
                    )));
                }
            }
        }
        Ok(())
    }
}

fn voltage_maps(library: &Group) -> Result<Vec<VoltageMap>, LibertyError> {
    let mut maps = Vec::new();
    for complex in library.complexes("voltage_map") {
        let [name, value] = complex.values.as_slice() else {
            return Err(LibertyError::value(complex.line, "`voltage_map` takes a name and a voltage"));
        };
        maps.push(VoltageMap { name: name.text.clone(), shipped: value.number(complex.line)? });
    }
    if maps.is_empty() {
        return Err(library.missing("voltage_map"));
    }
    Ok(maps)
}

fn pg_style(library: &Group, reference: &str) -> Result<PgStyle, LibertyError> {
    let cell = library.group("cell", reference).ok_or_else(|| {
        LibertyError::value(library.line, format!("reference cell {reference} is not in the library"))
    })?;

    let mut pg_pins = Vec::new();
    for group in cell.groups("pg_pin") {
        let name = group
            .name()
            .ok_or_else(|| LibertyError::value(group.line, "pg_pin group has no name"))?;
        pg_pins.push(PgPin {
            name:                name.to_string(),
            pg_type:             group.require_text("pg_type")?,
            voltage_name:        group.require_text("voltage_name")?,
            related_bias_pin:    group.optional_text("related_bias_pin"),
            physical_connection: group.optional_text("physical_connection"),
        });
    }
    if pg_pins.is_empty() {
        return Err(LibertyError::value(cell.line, format!("reference cell {reference} has no pg_pin")));
    }

    let mut input: Option<RelatedPins> = None;
    let mut output: Option<(RelatedPins, String)> = None;
    for pin in cell.groups("pin") {
        let related = RelatedPins {
            related_power_pin:  pin.require_text("related_power_pin")?,
            related_ground_pin: pin.require_text("related_ground_pin")?,
        };
        match pin.require_text("direction")?.as_str() {
            "input" => {
                if let Some(first) = &input {
                    if *first != related {
                        return Err(LibertyError::value(
                            pin.line,
                            format!("inputs of {reference} differ in their related pins"),
                        ));
                    }
                }
                input = Some(related);
            }
            "output" => {
                let power_down = pin.require_text("power_down_function")?;
                if let Some((first, first_function)) = &output {
                    if *first != related || *first_function != power_down {
                        return Err(LibertyError::value(
                            pin.line,
                            format!("outputs of {reference} differ in their related pins"),
                        ));
                    }
                }
                output = Some((related, power_down));
            }
            other => {
                return Err(LibertyError::value(
                    pin.line,
                    format!("pin direction `{other}` in reference cell {reference}"),
                ))
            }
        }
    }

    let input = input
        .ok_or_else(|| LibertyError::value(cell.line, format!("reference cell {reference} has no input pin")))?;
    let (output, power_down_function) = output
        .ok_or_else(|| LibertyError::value(cell.line, format!("reference cell {reference} has no output pin")))?;

    Ok(PgStyle {
        reference_cell: reference.to_string(),
        pg_pins,
        input,
        output,
        power_down_function,
    })
}
