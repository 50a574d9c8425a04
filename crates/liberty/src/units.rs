// ============================================================================
// units.rs : Liberty unit attributes and their SI values
// ============================================================================

use crate::error::LibertyError;
use crate::parse::{parse_number, Group, Value};

/// A unit attribute as written (`"1ns"`) and its value in SI (1e-9 s).
#[derive(Debug, Clone, PartialEq)]
pub struct Unit {
    pub text: String,
    pub si:   f64,
}

/// `capacitive_load_unit (SCALE, "UNIT")` as written, with farads per unit.
#[derive(Debug, Clone, PartialEq)]
pub struct CapacitiveLoadUnit {
    pub scale: Value,
    pub unit:  Value,
    pub si:    f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Units {
    pub time_unit:               Unit,
    pub voltage_unit:            Unit,
    pub current_unit:            Unit,
    pub leakage_power_unit:      Unit,
    pub pulling_resistance_unit: Unit,
    pub capacitive_load_unit:    CapacitiveLoadUnit,
}

impl CapacitiveLoadUnit {
    /// The attribute's arguments as the source wrote them.
    pub fn written(&self) -> String {
        format!("{}, {}", written_value(&self.scale), written_value(&self.unit))
    }
}

pub(crate) fn written_value(value: &Value) -> String {
    if value.quoted {
        format!("\"{}\"", value.text)
    } else {
        value.text.clone()
    }
}

impl Units {
    pub fn from_group(library: &Group) -> Result<Units, LibertyError> {
        let unit = |name: &str, base: &str| -> Result<Unit, LibertyError> {
            let simple = library.require_simple(name)?;
            let text = simple.value.text.clone();
            let si = unit_value(&text, base, name, simple.line)?;
            Ok(Unit { text, si })
        };

        let time_unit = unit("time_unit", "s")?;
        let voltage_unit = unit("voltage_unit", "v")?;
        let current_unit = unit("current_unit", "a")?;
        let leakage_power_unit = unit("leakage_power_unit", "w")?;
        let pulling_resistance_unit = unit("pulling_resistance_unit", "ohm")?;

        let complex = library.require_complex("capacitive_load_unit")?;
        let [scale, unit] = complex.values.as_slice() else {
            return Err(LibertyError::value(
                complex.line,
                "`capacitive_load_unit` takes a scale and a unit",
            ));
        };
        let factor = parse_number(&scale.text, complex.line)?;
        let si = factor * prefix_value(&unit.text, "f", "capacitive_load_unit", complex.line)?;
        if si <= 0.0 {
            return Err(LibertyError::value(complex.line, "`capacitive_load_unit` must be positive"));
        }
        let capacitive_load_unit = CapacitiveLoadUnit { scale: scale.clone(), unit: unit.clone(), si };

        Ok(Units {
            time_unit,
            voltage_unit,
            current_unit,
            leakage_power_unit,
            pulling_resistance_unit,
            capacitive_load_unit,
        })
    }
}

/// SI value of a unit string such as `1ns` or `10ps`.
pub fn unit_value(text: &str, base: &str, attribute: &str, line: usize) -> Result<f64, LibertyError> {
    let trimmed = text.trim();
    let split = trimmed
        .find(|c: char| !(c.is_ascii_digit() || c == '.'))
        .unwrap_or(trimmed.len());
    let (number, suffix) = trimmed.split_at(split);
    if number.is_empty() {
        return Err(LibertyError::value(line, format!("`{attribute}` value `{text}` has no number")));
    }
    let factor = parse_number(number, line)?;
    let si = factor * prefix_value(suffix, base, attribute, line)?;
    if si <= 0.0 {
        return Err(LibertyError::value(line, format!("`{attribute}` value `{text}` is not positive")));
    }
    Ok(si)
}

fn prefix_value(suffix: &str, base: &str, attribute: &str, line: usize) -> Result<f64, LibertyError> {
    let lower = suffix.trim().to_ascii_lowercase();
    let bad = || {
        LibertyError::value(line, format!("`{attribute}` unit `{suffix}` is not a multiple of {base}"))
    };
    let prefix = lower.strip_suffix(base).ok_or_else(bad)?;
    let factor = match prefix {
        ""  => 1.0,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return Err(bad()),
    };
    Ok(factor)
}
