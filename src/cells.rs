use crate::error::{Error, Result};
use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};

/// Numbers of a flat TOML file of tables, keyed "table.key".
pub fn read_sizes(path: &Path) -> Result<HashMap<String, f64>> {
    let text = fs::read_to_string(path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))?;
    let mut table = String::new();
    let mut found = HashMap::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.split('#').next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        if let Some(name) = line.strip_prefix('[').and_then(|rest| rest.strip_suffix(']')) {
            table = name.trim().to_string();
            continue;
        }
        let parsed = line
            .split_once('=')
            .and_then(|(key, value)| value.trim().parse::<f64>().ok().map(|v| (key.trim().to_string(), v)));
        let Some((key, value)) = parsed else {
            return Err(Error::Parse(format!("{} line {}: {line}", path.display(), number + 1)));
        };
        found.insert(format!("{table}.{key}"), value);
    }
    if found.is_empty() {
        return Err(Error::Parse(format!("{} holds no sizes", path.display())));
    }
    Ok(found)
}

/// Replaces every <table.key> of a template with its size. Angle brackets are used because SPICE
/// decks already give braces and square brackets a meaning.
pub fn fill(template: &str, sizes: &HashMap<String, f64>) -> Result<String> {
    let mut out = String::new();
    let mut rest = template;
    while let Some(start) = rest.find('<') {
        let end = rest[start..]
            .find('>')
            .map(|offset| start + offset)
            .ok_or_else(|| Error::Parse("a < without its >".into()))?;
        let key = &rest[start + 1..end];
        let value = sizes
            .get(key)
            .ok_or_else(|| Error::Parse(format!("no size {key} in the sizes file")))?;
        out.push_str(&rest[..start]);
        out.push_str(&format!("{}", (value * 100.0).round() / 100.0));
        rest = &rest[end + 1..];
    }
    out.push_str(rest);
    Ok(out)
}

/// Puts one step's chunk of the sizes file in place. A chunk starts at its "# written by bigsteer
/// STEP" line, so each sizing step keeps the chunks of the others.
pub fn merge_chunk(existing: &str, fresh: &str) -> String {
    let step = |line: &str| line.split_whitespace().take(6).collect::<Vec<_>>().join(" ");
    let own = step(fresh.lines().next().unwrap_or(""));
    let mut chunks: Vec<String> = Vec::new();
    for line in existing.lines() {
        if line.starts_with("# written by bigsteer ") || chunks.is_empty() {
            chunks.push(String::new());
        }
        let chunk = chunks.last_mut().unwrap();
        chunk.push_str(line);
        chunk.push('\n');
    }
    let mut placed = false;
    let mut out = String::new();
    for chunk in chunks.iter().filter(|chunk| !chunk.trim().is_empty()) {
        if step(chunk.lines().next().unwrap_or("")) == own {
            if !placed {
                out.push_str(fresh.trim_end());
                out.push_str("\n\n");
                placed = true;
            }
        } else {
            out.push_str(chunk.trim_end());
            out.push_str("\n\n");
        }
    }
    if !placed {
        out.push_str(fresh.trim_end());
        out.push('\n');
    }
    out.trim_end().to_string() + "\n"
}

/// Writes one sizing step's chunk into the sizes file, keeping the other steps' chunks.
pub fn write_chunk(path: &Path, text: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder).map_err(|e| Error::Io(format!("{}: {e}", folder.display())))?;
    }
    let existing = fs::read_to_string(path).unwrap_or_default();
    fs::write(path, merge_chunk(&existing, text)).map_err(|e| Error::Io(format!("{}: {e}", path.display())))
}

pub fn parse_number(flag: &str, value: &str) -> Result<f64> {
    value
        .parse::<f64>()
        .ok()
        .filter(|number| number.is_finite() && *number > 0.0)
        .ok_or_else(|| Error::Parse(format!("{flag} wants a positive number, not {value}")))
}

pub fn run(args: &[String]) -> Result<()> {
    let mut sizes_path = PathBuf::from("design/sizes.toml");
    let mut out = PathBuf::from("netlist");
    let mut benches = PathBuf::from("benches");
    let mut rest = args.iter();
    while let Some(flag) = rest.next() {
        let value = rest.next().ok_or_else(|| Error::Usage(format!("{flag} needs a value")))?;
        match flag.as_str() {
            "--sizes" => sizes_path = PathBuf::from(value),
            "--out" => out = PathBuf::from(value),
            "--benches" => benches = PathBuf::from(value),
            _ => return Err(Error::Usage(format!("unknown option {flag}"))),
        }
    }
    let sizes = read_sizes(&sizes_path)?;
    let outputs = [
        ("netlist/unit_cell.template", out.join("unit_cell.spice")),
        ("netlist/bias_cell.template", out.join("bias_cell.spice")),
        ("benches/unit.template", benches.join("unit.sp")),
    ];
    for (template_path, path) in outputs {
        let template = fs::read_to_string(template_path).map_err(|e| Error::Io(format!("{template_path}: {e}")))?;
        let (title, body) = template.split_once('\n').unwrap_or((&template, ""));
        let text = format!("{title}\n* written by bigsteer cells from the sizes file and {template_path}\n{}", fill(body, &sizes)?);
        if let Some(folder) = path.parent() {
            fs::create_dir_all(folder).map_err(|e| Error::Io(format!("{}: {e}", folder.display())))?;
        }
        fs::write(&path, text).map_err(|e| Error::Io(format!("{}: {e}", path.display())))?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fill_takes_sizes_and_refuses_unknown_ones() {
        let sizes = HashMap::from([("source.w".to_string(), 5.004), ("source.l".to_string(), 2.6)]);
        assert_eq!(fill("x w=<source.w> l=<source.l> v={vdd}", &sizes).unwrap(), "x w=5 l=2.6 v={vdd}");
        assert!(fill("x w=<source.x>", &sizes).is_err());
        assert!(fill("x w=<source.w", &sizes).is_err());
    }

    #[test]
    fn merge_keeps_the_other_steps_in_either_order() {
        let unit = "# written by bigsteer size unit from a\n[source]\nw = 1\n";
        let opamp = "# written by bigsteer size opamp from a\n[opamp_input]\nw = 2\n";
        let both = merge_chunk(&merge_chunk("", unit), opamp);
        assert_eq!(both, format!("{}\n{}", unit, opamp));
        let fresh_unit = "# written by bigsteer size unit from b\n[source]\nw = 3\n";
        assert_eq!(merge_chunk(&both, fresh_unit), format!("{}\n{}", fresh_unit, opamp));
        let other_order = merge_chunk(&merge_chunk("", opamp), unit);
        assert_eq!(other_order, format!("{}\n{}", opamp, unit));
    }

    #[test]
    fn sizes_file_fails_when_missing_empty_or_garbled() {
        let folder = std::env::temp_dir().join(format!("bigsteer_sizes_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let good = folder.join("good.toml");
        fs::write(&good, "# note\n[source]\nw = 5.0\nl = 2.6\n").unwrap();
        assert_eq!(read_sizes(&good).unwrap().get("source.l"), Some(&2.6));
        let garbled = folder.join("garbled.toml");
        fs::write(&garbled, "[source]\nw = five\n").unwrap();
        assert!(read_sizes(&garbled).is_err());
        let empty = folder.join("empty.toml");
        fs::write(&empty, "# nothing\n").unwrap();
        assert!(read_sizes(&empty).is_err());
        assert!(read_sizes(&folder.join("missing.toml")).is_err());
    }
}
