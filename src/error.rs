use std::fmt;

#[derive(Debug)]
pub enum Error {
    Usage(String),
    Io(String),
    Kit(String),
    Spice(String),
    Parse(String),
    Design(String),
}

impl fmt::Display for Error {
    fn fmt(&self, out: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Usage(text) => write!(out, "{text}"),
            Error::Io(text) => write!(out, "file: {text}"),
            Error::Kit(text) => write!(out, "kit: {text}"),
            Error::Spice(text) => write!(out, "ngspice: {text}"),
            Error::Parse(text) => write!(out, "unreadable input: {text}"),
            Error::Design(text) => write!(out, "design refused: {text}"),
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;
