use std::fmt;
use std::path::PathBuf;

#[derive(Debug)]
pub enum Error {
    /// A value the command refuses, with what is allowed. The command exits with code 2.
    Argument { name: String, value: String, reason: String },
    /// A simulation record that can't be measured: a raw file that is garbled or cut short, a
    /// missing node, or a figure that the record does not define. The command exits with code 1.
    Measure { path: PathBuf, message: String },
    Io { path: PathBuf, source: std::io::Error },
    Gds { cell: String, message: String },
    Lef { cell: String, message: String },
    /// The generator could not draw what was asked, a fault of the generator.
    Layout { cell: String, message: String },
    /// A data file that can't be read as its format says, with the line where it failed.
    Data { path: PathBuf, line: Option<usize>, message: String },
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn argument(name: &str, value: &str, reason: impl Into<String>) -> Error {
        Error::Argument { name: name.to_string(), value: value.to_string(), reason: reason.into() }
    }

    pub fn measure(path: &std::path::Path, message: impl Into<String>) -> Error {
        Error::Measure { path: path.to_path_buf(), message: message.into() }
    }

    pub fn layout(cell: &str, message: impl Into<String>) -> Error {
        Error::Layout { cell: cell.to_string(), message: message.into() }
    }

    pub fn data(path: &std::path::Path, line: Option<usize>, message: impl Into<String>) -> Error {
        Error::Data { path: path.to_path_buf(), line, message: message.into() }
    }

    pub fn exit_code(&self) -> i32 {
        match self {
            Error::Argument { .. } | Error::Data { .. } => 2,
            _ => 1,
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Argument { name, value, reason } => write!(f, "{name} {value}: {reason}"),
            Error::Measure { path, message } => write!(f, "{}: {message}", path.display()),
            Error::Io { path, source } => write!(f, "{}: {source}", path.display()),
            Error::Gds { cell, message } => write!(f, "GDS of {cell}: {message}"),
            Error::Lef { cell, message } => write!(f, "LEF of {cell}: {message}"),
            Error::Layout { cell, message } => write!(f, "layout of {cell}: {message}"),
            Error::Data { path, line: Some(line), message } => write!(f, "{}:{line}: {message}", path.display()),
            Error::Data { path, line: None, message } => write!(f, "{}: {message}", path.display()),
        }
    }
}

impl std::error::Error for Error {}
