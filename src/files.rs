use crate::error::{Error, Result};
use serde::de::DeserializeOwned;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

/// Numbers of a TOML file of tables, as table, key and value.
pub type SizeTables = BTreeMap<String, BTreeMap<String, f64>>;

pub fn read_text(path: &Path) -> Result<String> {
    fs::read_to_string(path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))
}

pub fn make_parent(path: &Path) -> Result<()> {
    match path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
        Some(folder) => fs::create_dir_all(folder).map_err(|e| Error::Io(format!("{}: {e}", folder.display()))),
        None => Ok(()),
    }
}

pub fn write_text(path: &Path, text: &str) -> Result<()> {
    make_parent(path)?;
    fs::write(path, text).map_err(|e| Error::Io(format!("{}: {e}", path.display())))
}

/// Paths given on the command line as "--flag value", in the order of `defaults`.
pub fn path_options(args: &[String], defaults: &[(&str, &str)]) -> Result<Vec<PathBuf>> {
    let mut paths: Vec<PathBuf> = defaults.iter().map(|(_, path)| PathBuf::from(path)).collect();
    let mut rest = args.iter();
    while let Some(flag) = rest.next() {
        let value = rest.next().ok_or_else(|| Error::Usage(format!("{flag} needs a value")))?;
        let index = defaults
            .iter()
            .position(|(name, _)| name == flag)
            .ok_or_else(|| Error::Usage(format!("unknown option {flag}")))?;
        paths[index] = PathBuf::from(value);
    }
    Ok(paths)
}

pub fn parse_toml<T: DeserializeOwned>(text: &str, source: &str) -> Result<T> {
    toml::from_str(text).map_err(|e| Error::Parse(format!("{source}: {e}")))
}

pub fn read_toml<T: DeserializeOwned>(path: &Path) -> Result<T> {
    parse_toml(&read_text(path)?, &path.display().to_string())
}

/// One sizing step's chunk of TOML. Numbers keep the decimals they are given (a length of
/// 3.20 um stays 3.20), which toml's serializer would drop, so the text is built here and parsed
/// back with toml before it is handed out.
pub struct TomlChunk {
    text: String,
}

impl TomlChunk {
    pub fn new(notes: &[String]) -> Self {
        let mut text = String::new();
        for note in notes {
            let _ = writeln!(text, "# {note}");
        }
        TomlChunk { text }
    }

    pub fn table(&mut self, name: &str) -> &mut Self {
        if !self.text.is_empty() {
            self.text.push('\n');
        }
        let _ = writeln!(self.text, "[{name}]");
        self
    }

    pub fn number(&mut self, key: &str, value: f64, decimals: usize) -> &mut Self {
        let _ = writeln!(self.text, "{key} = {value:.decimals$}");
        self
    }

    pub fn finish(self) -> Result<String> {
        parse_toml::<SizeTables>(&self.text, "sizes chunk")?;
        Ok(self.text)
    }
}

/// Rows of a CSV file whose header must be exactly `header`. Lines that begin with '#' are
/// comments, and every field is trimmed.
pub fn read_csv<T: DeserializeOwned>(path: &Path, header: &[&str]) -> Result<Vec<T>> {
    let text = read_text(path)?;
    let mut reader = csv::ReaderBuilder::new()
        .comment(Some(b'#'))
        .trim(csv::Trim::All)
        .from_reader(text.as_bytes());
    let found = reader
        .headers()
        .map_err(|e| Error::Parse(format!("{}: {e}", path.display())))?
        .clone();
    if found.is_empty() {
        return Err(Error::Parse(format!("{} has no header", path.display())));
    }
    if !found.iter().eq(header.iter().copied()) {
        let line = found.position().map_or(0, |position| position.line());
        return Err(Error::Parse(format!(
            "{} line {line}: header {} where {} was expected",
            path.display(),
            found.iter().collect::<Vec<_>>().join(","),
            header.join(",")
        )));
    }
    let rows = reader
        .deserialize()
        .collect::<std::result::Result<Vec<T>, _>>()
        .map_err(|e| Error::Parse(format!("{}: {e}", path.display())))?;
    if rows.is_empty() {
        return Err(Error::Parse(format!("{} has no rows", path.display())));
    }
    Ok(rows)
}

/// CSV text of a '#' comment line, the header and the rows, each row already formatted.
pub fn csv_text(comment: &str, header: &[&str], rows: &[Vec<String>]) -> Result<String> {
    let failed = |e: &dyn std::fmt::Display| Error::Io(format!("csv text: {e}"));
    let mut writer = csv::Writer::from_writer(format!("# {comment}\n").into_bytes());
    writer.write_record(header).map_err(|e| failed(&e))?;
    for row in rows {
        writer.write_record(row).map_err(|e| failed(&e))?;
    }
    let bytes = writer.into_inner().map_err(|e| failed(&e))?;
    String::from_utf8(bytes).map_err(|e| failed(&e))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn chunk_keeps_its_decimals_and_refuses_bad_names() {
        let mut chunk = TomlChunk::new(&["written by a test".to_string()]);
        chunk.table("source").number("w", 5.45, 2).number("l", 3.2, 2);
        chunk.table("prediction").number("samples", 40.0, 0);
        assert_eq!(
            chunk.finish().unwrap(),
            "# written by a test\n\n[source]\nw = 5.45\nl = 3.20\n\n[prediction]\nsamples = 40\n"
        );
        let mut chunk = TomlChunk::new(&[]);
        chunk.table("source").number("w", 1.0, 1).number("w", 2.0, 1);
        assert!(chunk.finish().is_err());
        let mut chunk = TomlChunk::new(&[]);
        chunk.table("source").number("w l", 1.0, 1);
        assert!(chunk.finish().is_err());
    }

    #[test]
    fn csv_text_reads_back() {
        #[derive(serde::Deserialize)]
        struct Row {
            name: String,
            value: f64,
        }
        let rows = [vec!["a".to_string(), "1.50".to_string()], vec!["b".to_string(), "2".to_string()]];
        let text = csv_text("a test, with a comma", &["name", "value"], &rows).unwrap();
        assert_eq!(text, "# a test, with a comma\nname,value\na,1.50\nb,2\n");
        let path = std::env::temp_dir().join(format!("bigsteer_files_{}.csv", std::process::id()));
        write_text(&path, &text).unwrap();
        let read: Vec<Row> = read_csv(&path, &["name", "value"]).unwrap();
        assert_eq!((read[1].name.as_str(), read[1].value), ("b", 2.0));
        assert!(read_csv::<Row>(&path, &["name", "price"]).is_err());
    }
}
