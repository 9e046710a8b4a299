use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum Error {
    /// A size or parameter that the process or the primitive cannot draw
    Illegal(String),
    /// A cell list or design file that cannot be read
    Input(String),
    /// A view that could not be written
    Output(String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Illegal(m) | Error::Input(m) => write!(f, "{m}"),
            Error::Output(m) => write!(f, "cannot write: {m}"),
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

pub fn illegal<T>(message: impl Into<String>) -> Result<T> {
    Err(Error::Illegal(format!("illegal size: {}", message.into())))
}
