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
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Input(e) => e.fmt(f),
            Error::Io(path, e) => write!(f, "{}: {}", path.display(), e),
            Error::Gds(path, e) => write!(f, "{}: {}", path.display(), e),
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
        let span = e.span().map(|s| line_of(&text, s.start)).unwrap_or(0);
        let message = e.message().to_string();
        let key = key_in(&message);
        let place = if span > 0 { format!("line {span}: ") } else { String::new() };
        InputError::new(path, key, format!("{place}{message}"))
    })
}

fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

fn key_in(message: &str) -> String {
    // serde names the field in backquotes: "missing field `nf`", "unknown field `nff`"
    message
        .split('`')
        .nth(1)
        .map(str::to_string)
        .unwrap_or_default()
}
