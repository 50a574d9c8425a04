// ---------------------------------------------------------------------------
// lef.rs : cell area from the kit's LEF macro size
// ---------------------------------------------------------------------------

/// Area in um^2 of MACRO `name` from its SIZE line.
pub fn macro_area(lef: &str, name: &str) -> Result<f64, String> {
    let mut inside = false;
    for line in lef.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", macro_name] => inside = *macro_name == name,
            ["END", macro_name] if *macro_name == name => break,
            ["SIZE", w, "BY", h, ..] if inside => {
                let w: f64 = w.parse().map_err(|_| format!("LEF {name}: cannot read SIZE '{line}'"))?;
                let h: f64 = h.trim_end_matches(';').parse().map_err(|_| format!("LEF {name}: cannot read SIZE '{line}'"))?;
                if !(w > 0.0 && h > 0.0) {
                    return Err(format!("LEF {name}: SIZE is not positive"));
                }
                return Ok(w * h);
            }
            _ => {}
        }
    }
    Err(format!("LEF has no SIZE for MACRO {name}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "MACRO cell_a\n  SIZE 1.380 BY 2.720 ;\nEND cell_a\nMACRO cell_b\n  ORIGIN 0 0 ;\nEND cell_b\n";

    #[test]
    fn area_from_size() {
        assert!((macro_area(LEF, "cell_a").unwrap() - 3.7536).abs() < 1e-12);
    }

    #[test]
    fn missing_macro_or_size_fails() {
        assert!(macro_area(LEF, "cell_b").is_err());
        assert!(macro_area(LEF, "cell_c").is_err());
        assert!(macro_area(&LEF.replace("1.380", "1.3x0"), "cell_a").is_err());
    }
}
