// ---------------------------------------------------------------------------
// logic.rs : Liberty function expressions, sensitising states, unateness
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

/// A Boolean expression in Liberty's function syntax.
#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Const(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

/// Unateness of an arc, with Liberty's names.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
}

impl Sense {
    pub fn liberty(&self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }
}

impl Expr {
    /// Parses a Liberty function (operators ! ' & * | + ^, parentheses, 0 and 1).
    pub fn parse(text: &str) -> Result<Expr, String> {
        let tokens = tokenize(text)?;
        let mut parser = Parser { tokens, at: 0 };
        let expr = parser.or()?;
        if parser.at != parser.tokens.len() {
            return Err(format!("function '{text}': unexpected '{}'", parser.tokens[parser.at]));
        }
        Ok(expr)
    }

    /// Value under an assignment; a pin missing from it is an error.
    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Const(v) => *v,
            Expr::Pin(name) => *values.get(name).ok_or(format!("no value for pin {name}"))?,
            Expr::Not(a) => !a.eval(values)?,
            Expr::And(a, b) => a.eval(values)? && b.eval(values)?,
            Expr::Or(a, b) => a.eval(values)? || b.eval(values)?,
            Expr::Xor(a, b) => a.eval(values)? ^ b.eval(values)?,
        })
    }

    /// Pin names, sorted.
    pub fn pins(&self) -> Vec<String> {
        let mut names = Vec::new();
        self.collect(&mut names);
        names.sort();
        names.dedup();
        names
    }

    fn collect(&self, names: &mut Vec<String>) {
        match self {
            Expr::Const(_) => {}
            Expr::Pin(name) => names.push(name.clone()),
            Expr::Not(a) => a.collect(names),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.collect(names);
                b.collect(names);
            }
        }
    }
}

/// Side-input states under which `pin` toggles the output, with the output's sense.
pub fn sensitising_states(expr: &Expr, pin: &str) -> Result<Vec<(Vec<(String, bool)>, Sense)>, String> {
    let others: Vec<String> = expr.pins().into_iter().filter(|p| p != pin).collect();
    let mut states = Vec::new();
    for code in 0..(1u32 << others.len()) {
        let side: Vec<(String, bool)> = others
            .iter()
            .enumerate()
            .map(|(k, name)| (name.clone(), code >> (others.len() - 1 - k) & 1 == 1))
            .collect();
        let mut values: BTreeMap<String, bool> = side.iter().cloned().collect();
        values.insert(pin.to_string(), false);
        let low = expr.eval(&values)?;
        values.insert(pin.to_string(), true);
        let high = expr.eval(&values)?;
        if low != high {
            let sense = if high { Sense::Positive } else { Sense::Negative };
            states.push((side, sense));
        }
    }
    Ok(states)
}

/// Liberty `when` text of a side state ("B", "A&!C").
pub fn when_text(side: &[(String, bool)]) -> String {
    side.iter()
        .map(|(name, v)| if *v { name.clone() } else { format!("!{name}") })
        .collect::<Vec<_>>()
        .join("&")
}

// ---------------------------------------------------------------------------
// Tokens and recursive descent
// ---------------------------------------------------------------------------

fn tokenize(text: &str) -> Result<Vec<String>, String> {
    let mut tokens = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c.is_whitespace() || c == '"' {
            i += 1;
        } else if "!'&*|+^()".contains(c) {
            tokens.push(c.to_string());
            i += 1;
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
            tokens.push(chars[start..i].iter().collect());
        } else {
            return Err(format!("function '{text}': unexpected character '{c}'"));
        }
    }
    if tokens.is_empty() {
        return Err("empty function".to_string());
    }
    Ok(tokens)
}

struct Parser {
    tokens: Vec<String>,
    at:     usize,
}

impl Parser {
    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.at).map(|s| s.as_str())
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while matches!(self.peek(), Some("|") | Some("+")) {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some("^") {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while matches!(self.peek(), Some("&") | Some("*")) {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        let mut expr = match self.peek() {
            Some("!") => {
                self.at += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            Some("(") => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(")") {
                    return Err("unbalanced parenthesis".to_string());
                }
                self.at += 1;
                inner
            }
            Some("0") => {
                self.at += 1;
                Expr::Const(false)
            }
            Some("1") => {
                self.at += 1;
                Expr::Const(true)
            }
            Some(name) if name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') => {
                let pin = Expr::Pin(name.to_string());
                self.at += 1;
                pin
            }
            other => return Err(format!("unexpected {:?}", other)),
        };
        while self.peek() == Some("'") {
            self.at += 1;
            expr = Expr::Not(Box::new(expr));
        }
        Ok(expr)
    }
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn nand_states_and_sense() {
        let nand = Expr::parse("(!(A&B))").unwrap();
        assert_eq!(nand.pins(), ["A", "B"]);
        let a = sensitising_states(&nand, "A").unwrap();
        assert_eq!(a, vec![(vec![("B".to_string(), true)], Sense::Negative)]);
        assert_eq!(when_text(&a[0].0), "B");
    }

    #[test]
    fn xor_has_two_states_of_opposite_sense() {
        let xor = Expr::parse("A^B").unwrap();
        let a = sensitising_states(&xor, "A").unwrap();
        assert_eq!(a.len(), 2);
        assert_eq!(a[0].1, Sense::Positive);
        assert_eq!(a[1].1, Sense::Negative);
    }

    #[test]
    fn majority_and_postfix_not() {
        let maj = Expr::parse("(A&B) | (A&C) | (B&C)").unwrap();
        assert_eq!(sensitising_states(&maj, "A").unwrap().len(), 2);
        let inv = Expr::parse("A'").unwrap();
        assert_eq!(sensitising_states(&inv, "A").unwrap()[0].1, Sense::Negative);
    }

    #[test]
    fn garbled_functions_fail() {
        assert!(Expr::parse("(A&B").is_err());
        assert!(Expr::parse("A & # B").is_err());
        assert!(Expr::parse("").is_err());
        assert!(Expr::parse("A B").is_err());
    }
}
