// ============================================================================
// error.rs : error type of the liberty crate
// ============================================================================

use std::fmt;
use std::path::PathBuf;

#[derive(Debug)]
pub enum LibertyError {
    Io { path: PathBuf, message: String },
    Syntax { line: usize, message: String },
    Missing { attribute: String, group: String, line: usize },
    Value { line: usize, message: String },
    Invalid { message: String },
    Json { message: String },
    InFile { path: PathBuf, source: Box<LibertyError> },
}

impl LibertyError {
    pub(crate) fn invalid(message: impl Into<String>) -> Self {
        LibertyError::Invalid { message: message.into() }
    }

    pub(crate) fn value(line: usize, message: impl Into<String>) -> Self {
        LibertyError::Value { line, message: message.into() }
    }

    pub(crate) fn in_file(self, path: impl Into<PathBuf>) -> Self {
        match self {
            LibertyError::Io { .. } | LibertyError::InFile { .. } => self,
            other => LibertyError::InFile { path: path.into(), source: Box::new(other) },
        }
    }

    /// Line of the Liberty text that the error points at, where it has one.
    pub fn line(&self) -> Option<usize> {
        match self {
            LibertyError::Syntax { line, .. }
            | LibertyError::Missing { line, .. }
            | LibertyError::Value { line, .. } => Some(*line),
            LibertyError::InFile { source, .. } => source.line(),
            _ => None,
        }
    }
}

impl fmt::Display for LibertyError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            LibertyError::Io { path, message } => {
                write!(f, "cannot read {}: {}", path.display(), message)
            }
            LibertyError::Syntax { line, message } => write!(f, "line {line}: {message}"),
            LibertyError::Missing { attribute, group, .. } => {
                write!(f, "missing attribute `{attribute}` in {group}")
            }
            LibertyError::Value { line, message } => write!(f, "line {line}: {message}"),
            LibertyError::Invalid { message } => write!(f, "{message}"),
            LibertyError::Json { message } => write!(f, "IG file: {message}"),
            LibertyError::InFile { path, source } => write!(f, "{}: {}", path.display(), source),
        }
    }
}

impl std::error::Error for LibertyError {}
