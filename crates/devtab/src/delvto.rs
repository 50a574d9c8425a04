// ---------------------------------------------------------------------------
// delvto.rs : mismatch threshold statistics per device type and size
// ---------------------------------------------------------------------------

use crate::table::{microns, DeviceSize};
use crate::Error;
use ngspice::Output;
use std::collections::HashMap;

/// Most device instances in one deck.
pub const MOST_INSTANCES: usize = 25;
/// Least draws behind the statistics of one size.
pub const LEAST_DRAWS: usize = 500;
/// Name the decks echo before the values of each seed, with the seed as its value.
pub const SEED_MARK: &str = "delvto_seed";

/// ngspice path of the BSIM4 instance inside device instance `xm{k}`.
pub fn instance(k: usize, model: &str) -> String {
    format!("@m.xm{k}.m{model}")
}

/// The printed name of instance `k`'s delvto.
pub fn delvto_name(k: usize, model: &str) -> String {
    format!("{}[delvto]", instance(k, model))
}

/// Fails unless `instances` fits one deck and `instances` x `seeds` reaches `LEAST_DRAWS`.
pub fn check_plan(instances: usize, seeds: u64) -> Result<(), Error> {
    check_instances(instances)?;
    let draws = instances as u64 * seeds;
    if draws < LEAST_DRAWS as u64 {
        return Err(Error::Check(format!(
            "{instances} instances x {seeds} seeds give {draws} draws per size; at least {LEAST_DRAWS} are required"
        )));
    }
    Ok(())
}

fn check_instances(instances: usize) -> Result<(), Error> {
    if instances == 0 || instances > MOST_INSTANCES {
        return Err(Error::Deck(format!(
            "{instances} device instances in one deck; a deck holds 1 to {MOST_INSTANCES}"
        )));
    }
    Ok(())
}

/// Instance lines xm1.. of the given sizes, every terminal at ground.
fn instance_lines(devices: &[&DeviceSize]) -> String {
    let lines: Vec<String> = devices
        .iter()
        .enumerate()
        .map(|(k, d)| format!("xm{} 0 0 0 0 {} w={} l={}", k + 1, d.model, microns(d.w), microns(d.l)))
        .collect();
    lines.join("\n")
}

fn print_line(devices: &[&DeviceSize]) -> String {
    let names: Vec<String> = devices.iter().enumerate().map(|(k, d)| delvto_name(k + 1, &d.model)).collect();
    format!("print {}", names.join(" "))
}

/// Kit, section and temperature of a delvto deck.
#[derive(Debug, Clone)]
pub struct DeckKit<'a> {
    pub models:  &'a str,
    pub section: &'a str,
    pub temp:    f64,
}

/// The draw deck of one size: `instances` instances, and for each seed 1 to `seeds`
/// a setseed, a reset, the seed mark and every instance's delvto.
pub fn draw_deck(template: &str, kit: &DeckKit, device: &DeviceSize, instances: usize, seeds: u64) -> Result<String, Error> {
    check_instances(instances)?;
    if seeds == 0 {
        return Err(Error::Deck("a draw deck needs at least one seed".into()));
    }
    let devices = vec![device; instances];
    let print = print_line(&devices);
    let mut control = String::new();
    for seed in 1..=seeds {
        control.push_str(&format!("setseed {seed}\nreset\necho \"{SEED_MARK} = {seed}\"\n{print}\n"));
    }
    fill(template, kit, &format!("{instances} x {}", device.label()), &instance_lines(&devices), control.trim_end())
}

/// The nominal deck: one instance of each size, xm1 to xmK in the order given, printed once.
pub fn nominal_deck(template: &str, kit: &DeckKit, devices: &[DeviceSize]) -> Result<String, Error> {
    check_instances(devices.len())?;
    let refs: Vec<&DeviceSize> = devices.iter().collect();
    let title = format!("{} sizes, one instance each", devices.len());
    fill(template, kit, &title, &instance_lines(&refs), &print_line(&refs))
}

fn fill(template: &str, kit: &DeckKit, devices: &str, instances: &str, control: &str) -> Result<String, Error> {
    let values = vec![
        ("devices", devices.to_string()),
        ("models", kit.models.to_string()),
        ("section", kit.section.to_string()),
        ("temp", format!("{}", kit.temp)),
        ("instances", instances.to_string()),
        ("control", control.to_string()),
    ];
    spice::fill(template, &values).map_err(|e| Error::Deck(e.to_string()))
}

// ---------------------------------------------------------------------------
// Parsing
// ---------------------------------------------------------------------------

/// delvto of every instance at every seed of one draw deck.
#[derive(Debug, Clone, PartialEq)]
pub struct Draws {
    pub label:  String,
    /// values[seed - 1][instance - 1], in volts.
    pub values: Vec<Vec<f64>>,
}

impl Draws {
    /// Every draw, seed by seed.
    pub fn all(&self) -> Vec<f64> {
        self.values.iter().flatten().copied().collect()
    }
}

/// Reads the draws of a draw deck's output. A value before the first seed mark, a seed
/// outside 1 to `seeds`, a repeated seed or value, a missing seed or instance fails, and so
/// does a value that is not a number (the output parser drops it, so it shows as missing).
pub fn parse_draws(output: &Output, device: &DeviceSize, instances: usize, seeds: u64) -> Result<Draws, Error> {
    check_instances(instances)?;
    let label = device.label();
    let fail = |text: String| Error::Check(format!("{label} (deck {}): {text}", output.tag));
    let index: HashMap<String, usize> = (1..=instances).map(|k| (delvto_name(k, &device.model), k - 1)).collect();
    let mut values: Vec<Option<Vec<Option<f64>>>> = vec![None; seeds as usize];
    let mut current: Option<usize> = None;

    for (name, value) in &output.values {
        if name == SEED_MARK {
            if value.fract() != 0.0 || *value < 1.0 || *value > seeds as f64 {
                return Err(fail(format!("seed mark {value} is outside seeds 1 to {seeds}")));
            }
            let s = *value as usize - 1;
            if values[s].is_some() {
                return Err(fail(format!("seed {value} is printed twice")));
            }
            values[s] = Some(vec![None; instances]);
            current = Some(s);
        } else if let Some(&k) = index.get(name) {
            let s = current.ok_or_else(|| fail(format!("xm{} is printed before any seed mark", k + 1)))?;
            let slot = &mut values[s].as_mut().expect("seed started")[k];
            if slot.is_some() {
                return Err(fail(format!("xm{} is printed twice for seed {}", k + 1, s + 1)));
            }
            *slot = Some(*value);
        } else if name.ends_with("[delvto]") {
            return Err(fail(format!("{name} is not one of the deck's {instances} instances")));
        }
    }

    let mut draws = Vec::with_capacity(seeds as usize);
    for (s, seed) in values.into_iter().enumerate() {
        let seed = seed.ok_or_else(|| fail(format!("seed {} has no seed mark", s + 1)))?;
        let row: Vec<f64> = seed
            .into_iter()
            .enumerate()
            .map(|(k, v)| v.ok_or_else(|| fail(format!("xm{} has no number for seed {}", k + 1, s + 1))))
            .collect::<Result<_, _>>()?;
        draws.push(row);
    }
    Ok(Draws { label, values: draws })
}

/// delvto of each size from the nominal deck, in the order of `devices`.
pub fn parse_nominal(output: &Output, devices: &[DeviceSize]) -> Result<Vec<f64>, Error> {
    devices
        .iter()
        .enumerate()
        .map(|(k, d)| {
            output
                .get(&delvto_name(k + 1, &d.model))
                .map_err(|e| Error::Check(format!("{} (nominal deck): {e}", d.label())))
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Statistics
// ---------------------------------------------------------------------------

/// Count, mean and sample standard deviation of a list of draws.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Summary {
    pub count:    usize,
    pub mean:     f64,
    /// Sample standard deviation, with n - 1.
    pub sd:       f64,
    /// Standard error of `sd` for normal draws, sd / sqrt(2 (n - 1)).
    pub sd_error: f64,
}

/// Summary of any two or more finite values.
pub fn moments(values: &[f64]) -> Result<Summary, Error> {
    let n = values.len();
    if n < 2 {
        return Err(Error::Check(format!("{n} values; a standard deviation needs at least 2")));
    }
    if let Some(v) = values.iter().find(|v| !v.is_finite()) {
        return Err(Error::Check(format!("value {v} is not finite")));
    }
    let mean = values.iter().sum::<f64>() / n as f64;
    let squares: f64 = values.iter().map(|v| (v - mean) * (v - mean)).sum();
    let sd = (squares / (n - 1) as f64).sqrt();
    let sd_error = sd / (2.0 * (n - 1) as f64).sqrt();
    Ok(Summary { count: n, mean, sd, sd_error })
}

/// Summary of one size's draws; fewer than `LEAST_DRAWS` fails.
pub fn statistics(values: &[f64]) -> Result<Summary, Error> {
    if values.len() < LEAST_DRAWS {
        return Err(Error::Check(format!("{} draws; at least {LEAST_DRAWS} are required per size", values.len())));
    }
    moments(values)
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const MODEL: &str = "sky130_fd_pr__nfet_01v8";

    fn device() -> DeviceSize {
        DeviceSize { model: MODEL.into(), w: 0.65e-6, l: 0.15e-6 }
    }

    /// Output of 3 instances at 2 seeds, with the ngspice lines around them.
    fn text(skip: Option<&str>) -> String {
        let mut text = String::from("Circuit: * cumdelay delvto draws\n");
        for seed in 1..=2 {
            text.push_str(&format!("Reset re-loads circuit\n{SEED_MARK} = {seed}\n"));
            for k in 1..=3 {
                let line = format!("{} = {:e}\n", delvto_name(k, MODEL), (seed * 10 + k) as f64 / 100.0);
                if skip != Some(line.trim()) {
                    text.push_str(&line);
                }
            }
        }
        text.push_str("No. of Data Rows : 1\n@END\n");
        text
    }

    fn parse(text: &str) -> Result<Draws, Error> {
        parse_draws(&ngspice::parse("t", text).unwrap(), &device(), 3, 2)
    }

    #[test]
    fn draws_per_seed_and_instance() {
        let draws = parse(&text(None)).unwrap();
        assert_eq!(draws.values, vec![vec![0.11, 0.12, 0.13], vec![0.21, 0.22, 0.23]]);
        assert_eq!(draws.all().len(), 6);
    }

    #[test]
    fn missing_instance_or_seed_fails() {
        let line = format!("{} = 2.2e-1", delvto_name(2, MODEL));
        let e = parse(&text(Some(&line))).unwrap_err().to_string();
        assert!(e.contains("xm2 has no number for seed 2"), "{e}");
        let cut = text(None).replace(&format!("{SEED_MARK} = 2\n"), "");
        let e = parse(&cut).unwrap_err().to_string();
        assert!(e.contains("twice for seed 1"), "{e}");
        let e = parse_draws(&ngspice::parse("t", &text(None)).unwrap(), &device(), 3, 3).unwrap_err().to_string();
        assert!(e.contains("seed 3 has no seed mark"), "{e}");
    }

    #[test]
    fn garbled_or_repeated_value_fails() {
        let garbled = text(None).replace(&format!("{} = 1.3e-1", delvto_name(3, MODEL)), &format!("{} = 1.3x-1", delvto_name(3, MODEL)));
        assert_ne!(garbled, text(None));
        let e = parse(&garbled).unwrap_err().to_string();
        assert!(e.contains("xm3 has no number for seed 1"), "{e}");
        let repeated = text(None).replace("@END", &format!("{} = 0.5\n@END", delvto_name(1, MODEL)));
        assert!(parse(&repeated).unwrap_err().to_string().contains("xm1 is printed twice for seed 2"));
    }

    #[test]
    fn mean_and_sd_by_hand() {
        // 2, 4, 4, 4, 5, 5, 7, 9: mean 5, squares 32, sd sqrt(32 / 7), its error sd / sqrt(14)
        let s = moments(&[2.0, 4.0, 4.0, 4.0, 5.0, 5.0, 7.0, 9.0]).unwrap();
        assert_eq!(s.count, 8);
        assert!((s.mean - 5.0).abs() < 1e-12);
        assert!((s.sd - (32.0f64 / 7.0).sqrt()).abs() < 1e-12);
        assert!((s.sd_error - s.sd / 14.0f64.sqrt()).abs() < 1e-12);
    }

    #[test]
    fn instance_and_draw_limits() {
        let template = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../../decks/delvto_draws.sp")).unwrap();
        let kit = DeckKit { models: "models.lib", section: "tt_mm", temp: 25.0 };
        assert!(draw_deck(&template, &kit, &device(), 26, 20).is_err());
        let deck = draw_deck(&template, &kit, &device(), 25, 20).unwrap();
        assert!(deck.contains("xm25 0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"));
        assert!(deck.contains("setseed 20\nreset\n") && !deck.contains(".option seed"));
        assert!(check_plan(26, 20).is_err() && check_plan(25, 19).is_err() && check_plan(25, 20).is_ok());
        assert!(statistics(&[0.0; 499]).is_err());
        assert!(statistics(&[0.0; 500]).is_ok());
    }
}
