// ---------------------------------------------------------------------------
// template.rs : {{name}} substitution for SPICE deck templates
// ---------------------------------------------------------------------------

use crate::Error;

/// Replaces every {{name}} in `template`; an unknown, unused or unfilled name fails.
pub fn fill(template: &str, values: &[(&str, String)]) -> Result<String, Error> {
    let mut text = template.to_string();
    for (name, value) in values {
        let mark = format!("{{{{{name}}}}}");
        if !text.contains(&mark) {
            return Err(Error::Template(format!("the template has no {mark}")));
        }
        text = text.replace(&mark, value);
    }
    if let Some(start) = text.find("{{") {
        let rest = &text[start..];
        let end  = rest.find("}}").map(|e| e + 2).unwrap_or(rest.len().min(40));
        return Err(Error::Template(format!("{} is not filled", &rest[..end])));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_every_mark() {
        let text = fill("vdd vpwr 0 {{vdd}}\n.temp {{temp}}\n", &[("vdd", "0.3".into()), ("temp", "25".into())]);
        assert_eq!(text.unwrap(), "vdd vpwr 0 0.3\n.temp 25\n");
    }

    #[test]
    fn unfilled_or_unknown_mark_fails() {
        assert!(fill("vdd vpwr 0 {{vdd}}\n{{temp}}", &[("vdd", "0.3".into())]).is_err());
        assert!(fill("vdd vpwr 0 {{vdd}}\n", &[("vdd", "0.3".into()), ("load", "1f".into())]).is_err());
    }
}
