// ============================================================================
// parse.rs : Liberty syntax tree and nom reader
// ============================================================================

use std::cell::Cell;
use std::path::Path;

use nom::bytes::complete::take_while1;
use nom::character::complete::multispace0;
use nom::error::{ErrorKind, ParseError};
use nom::IResult;

use crate::error::LibertyError;

const MAX_DEPTH: usize = 64;

// ----------------------------------------------------------------------------
// Syntax tree
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub text:   String,
    pub quoted: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Simple {
    pub name:  String,
    pub value: Value,
    pub line:  usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Complex {
    pub name:   String,
    pub values: Vec<Value>,
    pub line:   usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind:       String,
    pub names:      Vec<Value>,
    pub line:       usize,
    pub statements: Vec<Statement>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Statement {
    Simple(Simple),
    Complex(Complex),
    Group(Group),
}

impl Value {
    pub fn number(&self, line: usize) -> Result<f64, LibertyError> {
        parse_number(&self.text, line)
    }

    pub fn numbers(&self, line: usize) -> Result<Vec<f64>, LibertyError> {
        self.text.split(',').map(|item| parse_number(item, line)).collect()
    }
}

pub(crate) fn parse_number(text: &str, line: usize) -> Result<f64, LibertyError> {
    let trimmed = text.trim();
    let value: f64 = trimmed
        .parse()
        .map_err(|_| LibertyError::value(line, format!("`{trimmed}` is not a number")))?;
    if !value.is_finite() {
        return Err(LibertyError::value(line, format!("`{trimmed}` is not a finite number")));
    }
    Ok(value)
}

impl Group {
    /// First name of the group, as in `cell ("NAME")`.
    pub fn name(&self) -> Option<&str> {
        self.names.first().map(|value| value.text.as_str())
    }

    pub fn describe(&self) -> String {
        match self.name() {
            Some(name) => format!("{} (\"{}\") at line {}", self.kind, name, self.line),
            None => format!("{} () at line {}", self.kind, self.line),
        }
    }

    pub fn groups<'g>(&'g self, kind: &'g str) -> impl Iterator<Item = &'g Group> + 'g {
        self.statements.iter().filter_map(move |statement| match statement {
            Statement::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    pub fn group(&self, kind: &str, name: &str) -> Option<&Group> {
        self.statements.iter().find_map(|statement| match statement {
            Statement::Group(group) if group.kind == kind && group.name() == Some(name) => Some(group),
            _ => None,
        })
    }

    pub fn simple(&self, name: &str) -> Option<&Simple> {
        self.statements.iter().find_map(|statement| match statement {
            Statement::Simple(simple) if simple.name == name => Some(simple),
            _ => None,
        })
    }

    pub fn complexes<'g>(&'g self, name: &'g str) -> impl Iterator<Item = &'g Complex> + 'g {
        self.statements.iter().filter_map(move |statement| match statement {
            Statement::Complex(complex) if complex.name == name => Some(complex),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&Complex> {
        self.statements.iter().find_map(|statement| match statement {
            Statement::Complex(complex) if complex.name == name => Some(complex),
            _ => None,
        })
    }

    pub fn require_simple(&self, name: &str) -> Result<&Simple, LibertyError> {
        self.simple(name).ok_or_else(|| self.missing(name))
    }

    pub fn require_complex(&self, name: &str) -> Result<&Complex, LibertyError> {
        self.complex(name).ok_or_else(|| self.missing(name))
    }

    pub fn require_text(&self, name: &str) -> Result<String, LibertyError> {
        Ok(self.require_simple(name)?.value.text.clone())
    }

    pub fn optional_text(&self, name: &str) -> Option<String> {
        self.simple(name).map(|simple| simple.value.text.clone())
    }

    pub fn require_number(&self, name: &str) -> Result<f64, LibertyError> {
        let simple = self.require_simple(name)?;
        simple.value.number(simple.line)
    }

    pub fn missing(&self, name: &str) -> LibertyError {
        LibertyError::Missing {
            attribute: name.to_string(),
            group:     self.describe(),
            line:      self.line,
        }
    }
}

impl Complex {
    /// The single argument of a complex attribute such as `index_1 ("...")`.
    pub fn single(&self) -> Result<&Value, LibertyError> {
        match self.values.as_slice() {
            [value] => Ok(value),
            _ => Err(LibertyError::value(
                self.line,
                format!("`{}` takes one argument, found {}", self.name, self.values.len()),
            )),
        }
    }
}

// ----------------------------------------------------------------------------
// Entry points
// ----------------------------------------------------------------------------

/// Parses Liberty text holding exactly one top-level group.
pub fn parse_str(source: &str) -> Result<Group, LibertyError> {
    let parser = Reader { source, mark: Cell::new((0, 1)) };
    parser.document().map_err(|fault| parser.syntax(fault))
}

pub fn read_file(path: impl AsRef<Path>) -> Result<Group, LibertyError> {
    let path = path.as_ref();
    let source = std::fs::read_to_string(path).map_err(|error| LibertyError::Io {
        path:    path.to_path_buf(),
        message: error.to_string(),
    })?;
    parse_str(&source).map_err(|error| error.in_file(path))
}

// ----------------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------------

#[derive(Debug)]
struct Fault<'a> {
    at:      &'a str,
    message: String,
}

impl<'a> ParseError<&'a str> for Fault<'a> {
    fn from_error_kind(input: &'a str, kind: ErrorKind) -> Self {
        Fault { at: input, message: format!("unexpected text ({})", kind.description()) }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type Step<'a, T> = IResult<&'a str, T, Fault<'a>>;

fn fail<'a, T>(at: &'a str, message: impl Into<String>) -> Step<'a, T> {
    Err(nom::Err::Failure(Fault { at, message: message.into() }))
}

fn is_name_char(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_' || c == '.'
}

fn is_word_char(c: char) -> bool {
    !c.is_whitespace() && !matches!(c, ';' | ':' | ',' | '(' | ')' | '{' | '}' | '"' | '\\')
}

fn describe_next(at: &str) -> String {
    match at.chars().next() {
        None => "end of file".to_string(),
        Some(c) => format!("'{c}'"),
    }
}

struct Reader<'a> {
    source: &'a str,
    // Offset and line of the last position asked for, so that line numbers
    // are counted once over the file while the parse moves forward.
    mark:   Cell<(usize, usize)>,
}

impl<'a> Reader<'a> {
    fn line_of(&self, at: &'a str) -> usize {
        let offset = self.source.len() - at.len();
        let (mut from, mut line) = self.mark.get();
        if offset < from {
            from = 0;
            line = 1;
        }
        line += self.source.as_bytes()[from..offset].iter().filter(|&&b| b == b'\n').count();
        self.mark.set((offset, line));
        line
    }

    fn syntax(&self, fault: nom::Err<Fault<'a>>) -> LibertyError {
        match fault {
            nom::Err::Error(fault) | nom::Err::Failure(fault) => {
                // A fault at the end of file points at the last line holding text
                let at = if fault.at.is_empty() {
                    &self.source[self.source.trim_end().len()..]
                } else {
                    fault.at
                };
                LibertyError::Syntax { line: self.line_of(at), message: fault.message }
            }
            nom::Err::Incomplete(_) => {
                let end = &self.source[self.source.trim_end().len()..];
                LibertyError::Syntax { line: self.line_of(end), message: "incomplete input".into() }
            }
        }
    }

    fn document(&self) -> Result<Group, nom::Err<Fault<'a>>> {
        let (input, _) = self.blank(self.source)?;
        if input.is_empty() {
            return Err(nom::Err::Failure(Fault { at: input, message: "no library group".into() }));
        }

        let (input, statement) = self.statement(input, 0)?;
        let group = match statement {
            Statement::Group(group) => group,
            _ => {
                return Err(nom::Err::Failure(Fault {
                    at:      self.source,
                    message: "the file must hold one top-level group".into(),
                }))
            }
        };

        let (input, _) = self.blank(input)?;
        if !input.is_empty() {
            let message = format!(
                "text after the end of {} (unbalanced '}}'?)",
                group.describe()
            );
            return Err(nom::Err::Failure(Fault { at: input, message }));
        }
        Ok(group)
    }

    // Whitespace, comments and line continuations
    fn blank(&self, mut input: &'a str) -> Step<'a, ()> {
        loop {
            let (rest, _) = multispace0(input)?;
            input = rest;

            if let Some(body) = input.strip_prefix("/*") {
                match body.find("*/") {
                    Some(end) => input = &body[end + 2..],
                    None => return fail(input, "comment opened here is never closed"),
                }
            } else if let Some(after) = input.strip_prefix('\\') {
                let after = after.trim_start_matches([' ', '\t']);
                match after.strip_prefix("\r\n").or_else(|| after.strip_prefix('\n')) {
                    Some(next) => input = next,
                    None if after.is_empty() => input = after,
                    None => return fail(input, "'\\' must end its line"),
                }
            } else {
                return Ok((input, ()));
            }
        }
    }

    fn quoted(&self, input: &'a str) -> Step<'a, Value> {
        let mut body = &input[1..];
        let mut text = String::new();
        loop {
            let Some(stop) = body.find(['"', '\\']) else {
                return fail(input, "string opened here is never closed");
            };
            text.push_str(&body[..stop]);
            let rest = &body[stop..];
            if let Some(after) = rest.strip_prefix('"') {
                return Ok((after, Value { text, quoted: true }));
            }

            // Backslash at the end of a line continues the string on the next
            let after = &rest[1..];
            if let Some(next) = after.strip_prefix("\r\n").or_else(|| after.strip_prefix('\n')) {
                body = next;
            } else if let Some(c) = after.chars().next() {
                text.push('\\');
                text.push(c);
                body = &after[c.len_utf8()..];
            } else {
                return fail(input, "string opened here is never closed");
            }
        }
    }

    fn value(&self, input: &'a str, after_what: &str) -> Step<'a, Value> {
        if input.starts_with('"') {
            return self.quoted(input);
        }
        match take_while1::<_, _, Fault<'a>>(is_word_char)(input) {
            Ok((rest, word)) => Ok((rest, Value { text: word.to_string(), quoted: false })),
            Err(_) => fail(
                input,
                format!("expected a value {after_what}, found {}", describe_next(input)),
            ),
        }
    }

    fn statement(&self, input: &'a str, depth: usize) -> Step<'a, Statement> {
        let start = input;
        let (input, name) = match take_while1::<_, _, Fault<'a>>(is_name_char)(input) {
            Ok(found) => found,
            Err(_) => {
                return fail(
                    input,
                    format!("expected an attribute or group name, found {}", describe_next(input)),
                )
            }
        };
        let line = self.line_of(start);
        let (input, _) = self.blank(input)?;

        // Simple attribute
        if let Some(input) = input.strip_prefix(':') {
            let (input, _) = self.blank(input)?;
            let (input, value) = self.value(input, &format!("after `{name} :`"))?;
            let after_value = input;
            let (input, _) = self.blank(input)?;
            return match input.strip_prefix(';') {
                Some(input) => {
                    Ok((input, Statement::Simple(Simple { name: name.to_string(), value, line })))
                }
                None => fail(after_value, format!("missing ';' after attribute `{name}`")),
            };
        }

        let Some(mut input) = input.strip_prefix('(') else {
            return fail(
                input,
                format!("expected ':' or '(' after `{name}`, found {}", describe_next(input)),
            );
        };

        // Arguments
        let mut values = Vec::new();
        loop {
            let (rest, _) = self.blank(input)?;
            if let Some(rest) = rest.strip_prefix(')') {
                input = rest;
                break;
            }
            let (rest, value) = self.value(rest, &format!("in the arguments of `{name}`"))?;
            values.push(value);
            let (rest, _) = self.blank(rest)?;
            if let Some(rest) = rest.strip_prefix(',') {
                input = rest;
            } else if let Some(rest) = rest.strip_prefix(')') {
                input = rest;
                break;
            } else {
                return fail(
                    rest,
                    format!(
                        "expected ',' or ')' in the arguments of `{name}`, found {}",
                        describe_next(rest)
                    ),
                );
            }
        }

        let after_arguments = input;
        let (input, _) = self.blank(input)?;

        // Complex attribute
        if let Some(input) = input.strip_prefix(';') {
            let complex = Complex { name: name.to_string(), values, line };
            return Ok((input, Statement::Complex(complex)));
        }

        let Some(mut input) = input.strip_prefix('{') else {
            return fail(after_arguments, format!("missing ';' after complex attribute `{name}`"));
        };

        // Group body
        if depth >= MAX_DEPTH {
            return fail(start, format!("groups nested deeper than {MAX_DEPTH}"));
        }
        let mut group = Group { kind: name.to_string(), names: values, line, statements: Vec::new() };
        loop {
            let (rest, _) = self.blank(input)?;
            if let Some(rest) = rest.strip_prefix('}') {
                return Ok((rest, Statement::Group(group)));
            }
            if rest.is_empty() {
                let message = format!("file ends inside {} (missing '}}')", group.describe());
                return fail(rest, message);
            }
            let (rest, statement) = self.statement(rest, depth + 1)?;
            group.statements.push(statement);
            input = rest;
        }
    }
}
