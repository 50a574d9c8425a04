// ---------------------------------------------------------------------------
// netlist.rs : nom reader for the kit's standard-cell subcircuits
// ---------------------------------------------------------------------------

use crate::Error;
use nom::bytes::complete::{tag_no_case, take_while1};
use nom::character::complete::{char, space0, space1};
use nom::combinator::{all_consuming, not, opt, peek};
use nom::multi::{many1, separated_list1};
use nom::sequence::{preceded, terminated};
use nom::{IResult, Parser};

/// Device models a cell may use.
pub const KNOWN_MODELS: [&str; 6] = [
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__special_nfet_01v8",
];

/// One transistor of a subcircuit; sizes in the netlist's own units (microns under scale=1e-6).
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name:   String,
    pub drain:  String,
    pub gate:   String,
    pub source: String,
    pub bulk:   String,
    pub model:  String,
    pub w:      f64,
    pub l:      f64,
}

impl Device {
    /// ngspice's path of this device's BSIM4 instance under instance `x` of the cell.
    pub fn instance_path(&self, x: &str) -> String {
        format!("m.{}.{}.m{}", x.to_ascii_lowercase(), self.name.to_ascii_lowercase(), self.model)
    }
}

/// A subcircuit: its ports in order and its transistors.
#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name:    String,
    pub ports:   Vec<String>,
    pub devices: Vec<Device>,
}

// ---------------------------------------------------------------------------
// Line parsers
// ---------------------------------------------------------------------------

fn word(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| !c.is_whitespace() && c != '=').parse(input)
}

fn number_with_suffix(input: &str) -> IResult<&str, f64> {
    let (rest, text) = take_while1(|c: char| c.is_ascii_alphanumeric() || c == '.' || c == '+' || c == '-').parse(input)?;
    match spice_number(text) {
        Some(value) => Ok((rest, value)),
        None => Err(nom::Err::Error(nom::error::Error::new(input, nom::error::ErrorKind::Float))),
    }
}

fn parameter(input: &str) -> IResult<&str, (&str, f64)> {
    let (rest, name)  = take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_').parse(input)?;
    let (rest, _)     = (space0, char('='), space0).parse(rest)?;
    let (rest, value) = number_with_suffix(rest)?;
    Ok((rest, (name, value)))
}

fn header(input: &str) -> IResult<&str, (&str, Vec<&str>)> {
    let (rest, _)     = tag_no_case(".subckt").parse(input)?;
    let (rest, name)  = preceded(space1, word).parse(rest)?;
    let (rest, ports) = many1(preceded(space1, word)).parse(rest)?;
    let (rest, _)     = space0.parse(rest)?;
    Ok((rest, (name, ports)))
}

fn positional(input: &str) -> IResult<&str, &str> {
    terminated(word, not(peek((space0, char('='))))).parse(input)
}

type DeviceLine<'a> = (&'a str, Vec<&'a str>, Vec<(&'a str, f64)>);

fn device_line(input: &str) -> IResult<&str, DeviceLine<'_>> {
    let (rest, name)   = word(input)?;
    let (rest, _)      = space1(rest)?;
    let (rest, words)  = separated_list1(space1, positional).parse(rest)?;
    let (rest, params) = opt(preceded(space1, separated_list1(space1, parameter))).parse(rest)?;
    let (rest, _)      = space0(rest)?;
    Ok((rest, (name, words, params.unwrap_or_default())))
}

/// A SPICE number with an engineering suffix (650000u, 1e+06u, 0.15).
pub fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower
        .char_indices()
        .find(|(i, c)| c.is_ascii_alphabetic() && !(*c == 'e' && is_exponent(&lower, *i)))
        .map(|(i, _)| i)
        .unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let value: f64 = mantissa.parse().ok()?;
    let scale = match suffix {
        "" => 1.0,
        s if s.starts_with("meg") => 1e6,
        s if s.starts_with('t') => 1e12,
        s if s.starts_with('g') => 1e9,
        s if s.starts_with('k') => 1e3,
        s if s.starts_with("mil") => 25.4e-6,
        s if s.starts_with('m') => 1e-3,
        s if s.starts_with('u') => 1e-6,
        s if s.starts_with('n') => 1e-9,
        s if s.starts_with('p') => 1e-12,
        s if s.starts_with('f') => 1e-15,
        s if s.starts_with('a') => 1e-18,
        _ => return None,
    };
    Some(value * scale)
}

fn is_exponent(text: &str, at: usize) -> bool {
    let next = text[at + 1..].chars().next();
    matches!(next, Some(c) if c.is_ascii_digit() || c == '+' || c == '-')
}

// ---------------------------------------------------------------------------
// Reader
// ---------------------------------------------------------------------------

/// Reads subcircuit `name` from the text of a kit SPICE file.
pub fn read_subckt(text: &str, name: &str) -> Result<Subckt, Error> {
    let mut found: Option<Subckt> = None;

    for (index, raw) in joined_lines(text) {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }

        match &mut found {
            None => {
                if !line.to_ascii_lowercase().starts_with(".subckt") {
                    continue;
                }
                let (_, (subckt_name, ports)) = all_consuming(header)
                    .parse(line)
                    .map_err(|_| Error::Syntax { line: index, text: line.to_string() })?;
                if subckt_name.eq_ignore_ascii_case(name) {
                    found = Some(Subckt {
                        name:    subckt_name.to_string(),
                        ports:   ports.iter().map(|p| p.to_string()).collect(),
                        devices: Vec::new(),
                    });
                }
            }
            Some(subckt) => {
                if line.to_ascii_lowercase().starts_with(".ends") {
                    return Ok(found.unwrap());
                }
                let (_, (device_name, words, params)) = all_consuming(device_line)
                    .parse(line)
                    .map_err(|_| Error::Syntax { line: index, text: line.to_string() })?;
                if !device_name.to_ascii_lowercase().starts_with('x') || words.len() != 5 {
                    return Err(Error::Syntax { line: index, text: line.to_string() });
                }
                let model = words[4];
                if !KNOWN_MODELS.contains(&model) {
                    return Err(Error::UnknownDevice { line: index, model: model.to_string() });
                }
                let size = |key: &str| {
                    params
                        .iter()
                        .find(|(k, _)| k.eq_ignore_ascii_case(key))
                        .map(|(_, v)| *v)
                        .ok_or(Error::Syntax { line: index, text: line.to_string() })
                };
                subckt.devices.push(Device {
                    name:   device_name.to_string(),
                    drain:  words[0].to_string(),
                    gate:   words[1].to_string(),
                    source: words[2].to_string(),
                    bulk:   words[3].to_string(),
                    model:  model.to_string(),
                    w:      size("w")?,
                    l:      size("l")?,
                });
            }
        }
    }

    match found {
        Some(subckt) => Err(Error::Syntax { line: 0, text: format!("{} has no .ends", subckt.name) }),
        None => Err(Error::MissingSubckt(name.to_string())),
    }
}

/// Lines with '+' continuations joined, each with its first line number.
fn joined_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let trimmed = raw.trim_start();
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        lines.push((index + 1, raw.to_string()));
    }
    lines
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const NAND: &str = "\
* two cells
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
";

    #[test]
    fn reads_ports_devices_and_sizes() {
        let cell = read_subckt(NAND, "sky130_fd_sc_hd__nand2_1").unwrap();
        assert_eq!(cell.ports, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(cell.devices.len(), 4);
        assert!((cell.devices[1].l - 0.15).abs() < 1e-12);
        assert!((cell.devices[2].w - 0.65).abs() < 1e-12);
        assert_eq!(cell.devices[2].source, "a_113_47#");
        assert_eq!(cell.devices[0].instance_path("x1"), "m.x1.x0.msky130_fd_pr__pfet_01v8_hvt");
    }

    #[test]
    fn missing_subckt_fails() {
        assert_eq!(read_subckt(NAND, "sky130_fd_sc_hd__inv_2"), Err(Error::MissingSubckt("sky130_fd_sc_hd__inv_2".into())));
    }

    #[test]
    fn unknown_device_and_garbled_lines_fail() {
        let unknown = NAND.replace("sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX3", "nokit_nfet w=650000u l=150000u\nX3");
        assert!(matches!(read_subckt(&unknown, "sky130_fd_sc_hd__nand2_1"), Err(Error::UnknownDevice { .. })));
        let garbled = NAND.replace("w=650000u l=150000u\nX3", "w=6500x0u l=150000u\nX3");
        assert!(matches!(read_subckt(&garbled, "sky130_fd_sc_hd__nand2_1"), Err(Error::Syntax { .. })));
        let short = NAND.replace("X3 a_113_47# A Y VNB", "X3 a_113_47# A Y");
        assert!(read_subckt(&short, "sky130_fd_sc_hd__nand2_1").is_err());
        let open = NAND.replace(".ends\n", "");
        assert!(read_subckt(&open, "sky130_fd_sc_hd__nand2_1").is_err());
    }

    #[test]
    fn numbers_with_suffixes() {
        assert!((spice_number("650000u").unwrap() - 0.65).abs() < 1e-15);
        assert_eq!(spice_number("1e+06u"), Some(1.0));
        assert!((spice_number("20f").unwrap() - 20e-15).abs() < 1e-27);
        assert_eq!(spice_number("2meg"), Some(2e6));
        assert_eq!(spice_number("x3"), None);
    }
}
