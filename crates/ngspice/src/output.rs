// ---------------------------------------------------------------------------
// output.rs : values, failed measurements and errors in ngspice output
// ---------------------------------------------------------------------------

use crate::Error;

/// Line every deck echoes last; output without it was cut short.
pub const END_MARK: &str = "@END";

/// Values printed by one ngspice run, in the order printed.
#[derive(Debug, Clone)]
pub struct Output {
    pub tag:    String,
    pub values: Vec<(String, f64)>,
    pub failed: Vec<String>,
}

impl Output {
    /// The single value printed under `name`; a failed, missing or repeated name is an error.
    pub fn get(&self, name: &str) -> Result<f64, Error> {
        if self.failed.iter().any(|n| n == name) {
            return Err(Error::Measure { tag: self.tag.clone(), name: name.to_string() });
        }
        let found = self.all(name);
        match found.len() {
            1 => Ok(found[0]),
            0 => Err(Error::Missing { tag: self.tag.clone(), name: name.to_string() }),
            _ => Err(Error::Simulator {
                tag:  self.tag.clone(),
                line: format!("{name} printed {} times", found.len()),
            }),
        }
    }

    /// Every value printed under `name`, in order.
    pub fn all(&self, name: &str) -> Vec<f64> {
        self.values.iter().filter(|(n, _)| n == name).map(|(_, v)| *v).collect()
    }

    /// Whether the measurement `name` reported failure.
    pub fn is_failed(&self, name: &str) -> bool {
        self.failed.iter().any(|n| n == name)
    }
}

// ---------------------------------------------------------------------------
// Parsing
// ---------------------------------------------------------------------------

/// Parses a batch run's output; simulator errors and a missing end mark fail.
pub fn parse(tag: &str, text: &str) -> Result<Output, Error> {
    let mut values = Vec::new();
    let mut failed = Vec::new();
    let mut ended  = false;
    let mut lines  = text.lines().peekable();

    while let Some(raw) = lines.next() {
        let line = raw.trim();

        if line == END_MARK {
            ended = true;
            continue;
        }

        // failed .meas: an "Error: measure" line followed by "meas ... failed!"
        if line.starts_with("Error: measure") {
            continue;
        }
        if line.starts_with("meas ") && line.ends_with("failed!") {
            let name = line.split_whitespace().nth(2).unwrap_or("").to_string();
            failed.push(name);
            continue;
        }

        if is_error(line) {
            return Err(Error::Simulator { tag: tag.to_string(), line: line.to_string() });
        }

        if let Some((name, value)) = value_line(line) {
            values.push((name, value));
        }
    }

    if !ended {
        return Err(Error::Truncated { tag: tag.to_string() });
    }
    Ok(Output { tag: tag.to_string(), values, failed })
}

fn is_error(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    lower.starts_with("error")
        || lower.contains("fatal")
        || lower.contains("timestep too small")
        || lower.contains("simulation(s) aborted")
        || lower.contains("no such vector")
        || lower.contains("unknown model")
        || lower.contains("could not find")
        || lower.contains("singular matrix")
        || lower.contains("convergence failure")
}

fn value_line(line: &str) -> Option<(String, f64)> {
    let (left, right) = line.split_once('=')?;
    let name = left.trim();
    if name.is_empty() || name.contains(char::is_whitespace) {
        return None;
    }
    let number = right.split_whitespace().next()?;
    let value: f64 = number.parse().ok()?;
    if !value.is_finite() {
        return None;
    }
    Some((name.to_string(), value))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
dfall               =  1.480292e-05 targ=  1.996792e-05 trig=  5.165000e-06
@m.x1.x0.msky130_fd_pr__nfet_01v8[delvto] = -4.18296e-02
Error: measure  drise  trig(TARG) : out of interval
 meas tran drise trig v(a) val=0.15 fall=1 targ v(y) val=0.15 rise=1 failed!
@END
";

    #[test]
    fn values_and_failures() {
        let out = parse("t", GOOD).unwrap();
        assert_eq!(out.get("dfall").unwrap(), 1.480292e-05);
        assert_eq!(out.get("@m.x1.x0.msky130_fd_pr__nfet_01v8[delvto]").unwrap(), -4.18296e-02);
        assert!(out.is_failed("drise"));
        assert!(matches!(out.get("drise"), Err(Error::Measure { .. })));
        assert!(matches!(out.get("nothing"), Err(Error::Missing { .. })));
        assert!(out.get("TEMP").is_err());
    }

    #[test]
    fn truncated_output_fails() {
        let cut = GOOD.replace("@END\n", "");
        assert!(matches!(parse("t", &cut), Err(Error::Truncated { .. })));
    }

    #[test]
    fn simulator_error_fails() {
        let bad = GOOD.replace("@END", "Error on line 4 : x1 a y foo\n@END");
        assert!(matches!(parse("t", &bad), Err(Error::Simulator { .. })));
        let step = GOOD.replace("@END", "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n@END");
        assert!(parse("t", &step).is_err());
    }

    #[test]
    fn repeated_value_is_not_single() {
        let twice = GOOD.replace("@END", "dfall = 2e-05\n@END");
        let out = parse("t", &twice).unwrap();
        assert!(out.get("dfall").is_err());
        assert_eq!(out.all("dfall"), vec![1.480292e-05, 2e-05]);
    }
}
