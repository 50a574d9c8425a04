// ---------------------------------------------------------------------------
// raw.rs : reader for ngspice binary raw files, one or more plots
// ---------------------------------------------------------------------------

use crate::Error;

/// One plot: variable names and their values, point by point.
#[derive(Debug, Clone, PartialEq)]
pub struct Plot {
    pub name:      String,
    pub variables: Vec<String>,
    pub points:    usize,
    /// points x variables values, point-major.
    pub values:    Vec<f64>,
}

impl Plot {
    /// Column of the variable `name`.
    pub fn column(&self, name: &str) -> Result<Vec<f64>, Error> {
        let k = self
            .variables
            .iter()
            .position(|v| v == name)
            .ok_or_else(|| Error::Raw(format!("plot '{}' has no variable {name}", self.name)))?;
        let width = self.variables.len();
        Ok((0..self.points).map(|p| self.values[p * width + k]).collect())
    }
}

/// Reads every plot of a binary raw file written with `set filetype=binary`.
pub fn read(bytes: &[u8]) -> Result<Vec<Plot>, Error> {
    let mut plots = Vec::new();
    let mut at = 0;
    while at < bytes.len() {
        let (plot, next) = read_plot(bytes, at)?;
        plots.push(plot);
        at = next;
    }
    Ok(plots)
}

fn read_plot(bytes: &[u8], start: usize) -> Result<(Plot, usize), Error> {
    let mut at = start;
    let mut name = String::new();
    let mut count = None;
    let mut points = None;
    let mut variables = Vec::new();
    let mut in_variables = false;

    loop {
        let end = bytes[at..]
            .iter()
            .position(|b| *b == b'\n')
            .ok_or_else(|| Error::Raw(format!("header at byte {start} ends without a Binary: line")))?;
        let line = std::str::from_utf8(&bytes[at..at + end])
            .map_err(|_| Error::Raw(format!("header line at byte {at} is not text")))?
            .trim_end();
        at += end + 1;

        if line == "Binary:" {
            break;
        }
        if line.starts_with("Values:") {
            return Err(Error::Raw("an ASCII raw file; the sweep writes binary".into()));
        }
        if in_variables {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() >= 3 && words[0].parse::<usize>().is_ok() {
                variables.push(words[1].to_string());
                continue;
            }
            in_variables = false;
        }
        if let Some(rest) = line.strip_prefix("Plotname:") {
            name = rest.trim().to_string();
        } else if let Some(rest) = line.strip_prefix("Flags:") {
            if rest.trim() != "real" {
                return Err(Error::Raw(format!("plot flags '{}' are not real", rest.trim())));
            }
        } else if let Some(rest) = line.strip_prefix("No. Variables:") {
            count = rest.trim().parse::<usize>().ok();
        } else if let Some(rest) = line.strip_prefix("No. Points:") {
            points = rest.trim().parse::<usize>().ok();
        } else if line.starts_with("Variables:") {
            in_variables = true;
        }
    }

    let count  = count.ok_or_else(|| Error::Raw(format!("plot '{name}' gives no variable count")))?;
    let points = points.ok_or_else(|| Error::Raw(format!("plot '{name}' gives no point count")))?;
    if variables.len() != count {
        return Err(Error::Raw(format!("plot '{name}' lists {} of {count} variables", variables.len())));
    }
    let size = points * count * 8;
    if bytes.len() < at + size {
        return Err(Error::Raw(format!(
            "plot '{name}' is cut short: {} of {size} data bytes",
            bytes.len() - at
        )));
    }
    let values = bytes[at..at + size]
        .chunks_exact(8)
        .map(|c| f64::from_le_bytes(c.try_into().expect("chunk of eight")))
        .collect();
    Ok((Plot { name, variables, points, values }, at + size))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn plot_bytes(names: &[&str], rows: &[Vec<f64>]) -> Vec<u8> {
        let mut text = format!(
            "Title: t\nDate: d\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: {}\nNo. Points: {}\nVariables:\n",
            names.len(),
            rows.len()
        );
        for (k, n) in names.iter().enumerate() {
            text.push_str(&format!("\t{k}\t{n}\tvoltage\n"));
        }
        text.push_str("Binary:\n");
        let mut bytes = text.into_bytes();
        for row in rows {
            for v in row {
                bytes.extend_from_slice(&v.to_le_bytes());
            }
        }
        bytes
    }

    #[test]
    fn reads_appended_plots() {
        let mut bytes = plot_bytes(&["v(v-sweep)", "i(x)"], &[vec![0.0, 1.0], vec![0.5, 2.0]]);
        bytes.extend(plot_bytes(&["v(v-sweep)", "i(x)"], &[vec![1.0, 3.0]]));
        let plots = read(&bytes).unwrap();
        assert_eq!(plots.len(), 2);
        assert_eq!(plots[0].column("i(x)").unwrap(), vec![1.0, 2.0]);
        assert_eq!(plots[1].column("v(v-sweep)").unwrap(), vec![1.0]);
        assert!(plots[0].column("i(y)").is_err());
    }

    #[test]
    fn cut_or_garbled_file_fails() {
        let bytes = plot_bytes(&["v(v-sweep)", "i(x)"], &[vec![0.0, 1.0], vec![0.5, 2.0]]);
        assert!(read(&bytes[..bytes.len() - 3]).is_err());
        let text = String::from_utf8_lossy(&bytes[..60]).to_string();
        assert!(read(text.as_bytes()).is_err());
        let wrong = String::from_utf8_lossy(&bytes).replace("No. Variables: 2", "No. Variables: 3");
        assert!(read(wrong.as_bytes()).is_err());
    }
}
