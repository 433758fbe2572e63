use std::fmt;
use std::path::{Path, PathBuf};

/// An input that cannot be used, with the file and key that hold it.
#[derive(Debug, Clone, PartialEq)]
pub struct InputError {
    pub file: PathBuf,
    pub key: String,
    pub message: String,
}

impl InputError {
    pub fn new(file: &Path, key: impl Into<String>, message: impl Into<String>) -> Self {
        InputError {
            file: file.to_path_buf(),
            key: key.into(),
            message: message.into(),
        }
    }
}

impl fmt::Display for InputError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        if self.key.is_empty() {
            write!(f, "{}: {}", self.file.display(), self.message)
        } else {
            write!(f, "{}: key '{}': {}", self.file.display(), self.key, self.message)
        }
    }
}

impl std::error::Error for InputError {}

/// Any failure of a subcommand.
#[derive(Debug)]
pub enum Error {
    Input(InputError),
    Io(PathBuf, std::io::Error),
    Gds(PathBuf, String),
    Lef(PathBuf, String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Input(e) => e.fmt(f),
            Error::Io(path, e) => write!(f, "{}: {}", path.display(), e),
            Error::Gds(path, e) | Error::Lef(path, e) => write!(f, "{}: {}", path.display(), e),
        }
    }
}

impl std::error::Error for Error {}

impl From<InputError> for Error {
    fn from(e: InputError) -> Self {
        Error::Input(e)
    }
}

/// Reads a TOML file, naming the file and the offending key on failure.
pub fn read_toml<T: serde::de::DeserializeOwned>(path: &Path) -> Result<T, InputError> {
    let text = std::fs::read_to_string(path)
        .map_err(|e| InputError::new(path, "", format!("cannot read: {e}")))?;
    toml::from_str(&text).map_err(|e| {
        let line = e.span().map(|s| line_of(&text, s.start)).unwrap_or(0);
        let message = e.message().trim().to_string();
        let key = field_in(&message).unwrap_or_else(|| key_on(&text, line));
        let place = if line > 0 { format!("line {line}: ") } else { String::new() };
        InputError::new(path, key, format!("{place}{message}"))
    })
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

/// serde names a missing or unknown field in backquotes.
fn field_in(message: &str) -> Option<String> {
    ["missing field `", "unknown field `"].iter().find_map(|lead| {
        let rest = &message[message.find(lead)? + lead.len()..];
        Some(rest[..rest.find('`')?].to_string())
    })
}

/// The key written on a line, as in `nf = "four"`.
fn key_on(text: &str, line: usize) -> String {
    let Some(written) = text.lines().nth(line.wrapping_sub(1)) else {
        return String::new();
    };
    match written.split_once('=') {
        Some((key, _)) if !key.trim().starts_with('[') => key.trim().trim_matches('"').to_string(),
        _ => String::new(),
    }
}
