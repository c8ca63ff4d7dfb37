use crate::error::{Error, Result};
use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

static RUNS: AtomicUsize = AtomicUsize::new(0);

pub fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string()))
}

pub fn combined_lib() -> Result<PathBuf> {
    let path = pdk_root().join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !path.is_file() {
        return Err(Error::Kit(format!("no model library at {}", path.display())));
    }
    Ok(path)
}

pub fn spinit() -> PathBuf {
    pdk_root().join("sky130A/libs.tech/ngspice/spinit")
}

/// A run folder of its own under `base`, one per ngspice process.
pub fn run_folder(base: &Path, tag: &str) -> Result<PathBuf> {
    let index = RUNS.fetch_add(1, Ordering::SeqCst);
    let folder = base.join(format!("{tag}_{}_{index}", std::process::id()));
    fs::create_dir_all(&folder).map_err(|e| Error::Io(format!("{}: {e}", folder.display())))?;
    // ngspice ignores OMP_NUM_THREADS for its device loop, so one thread is asked for here
    let init = spinit();
    let mut text = if init.is_file() {
        fs::read_to_string(&init).map_err(|e| Error::Io(format!("{}: {e}", init.display())))?
    } else {
        String::new()
    };
    text.push_str("set num_threads=1\n");
    let path = folder.join(".spiceinit");
    fs::write(&path, text).map_err(|e| Error::Io(format!("{}: {e}", path.display())))?;
    Ok(folder)
}

/// Runs one deck in batch mode, single-threaded, and returns its standard output.
pub fn run(folder: &Path, deck: &str) -> Result<String> {
    let path = folder.join("deck.sp");
    fs::write(&path, deck).map_err(|e| Error::Io(format!("{}: {e}", path.display())))?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| Error::Spice(format!("cannot start ngspice: {e}")))?;
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    fs::write(folder.join("run.log"), format!("{stdout}{stderr}")).ok();
    let failed = !output.status.success()
        || stdout.contains("could not find a valid modelname")
        || stderr.contains("could not find a valid modelname")
        || stderr.lines().any(|line| line.starts_with("Error"))
        || stdout.lines().any(|line| line.starts_with("Error"));
    if failed {
        let reason = stdout
            .lines()
            .chain(stderr.lines())
            .find(|line| line.contains("rror") || line.contains("modelname"))
            .unwrap_or("no reason printed")
            .to_string();
        return Err(Error::Spice(format!("{} failed: {reason}", path.display())));
    }
    Ok(stdout)
}

/// Values printed as "name = number" by print or echo.
pub fn values(text: &str) -> HashMap<String, f64> {
    let mut found = HashMap::new();
    for line in text.lines() {
        if let Some((name, value)) = line.split_once(" = ") {
            if let Ok(number) = value.trim().parse::<f64>() {
                found.insert(name.trim().to_string(), number);
            }
        }
    }
    found
}

/// Columns of a wrdata file: every other column is the scale, so only the values are kept.
pub fn read_wrdata(path: &Path, columns: usize) -> Result<Vec<Vec<f64>>> {
    let text = fs::read_to_string(path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))?;
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let fields: Vec<f64> = line
            .split_whitespace()
            .map(|field| field.parse::<f64>())
            .collect::<std::result::Result<_, _>>()
            .map_err(|_| Error::Parse(format!("{} line {}: {line}", path.display(), number + 1)))?;
        if fields.len() != 2 * columns {
            return Err(Error::Parse(format!(
                "{} line {}: {} fields where {} were expected",
                path.display(),
                number + 1,
                fields.len(),
                2 * columns
            )));
        }
        rows.push(fields.iter().skip(1).step_by(2).copied().collect());
    }
    if rows.is_empty() {
        return Err(Error::Parse(format!("{} is empty", path.display())));
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn values_reads_printed_numbers() {
        let found = values("a = 1.5e-3\nnoise\nb = x\n c = -2\n");
        assert_eq!(found.get("a"), Some(&1.5e-3));
        assert_eq!(found.get("c"), Some(&-2.0));
        assert!(!found.contains_key("b"));
    }

    #[test]
    fn wrdata_rejects_garbled_and_short_rows() {
        let folder = std::env::temp_dir().join(format!("bigsteer_wrdata_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let good = folder.join("good.txt");
        fs::write(&good, "0 1 0 2\n1 3 1 4\n").unwrap();
        assert_eq!(read_wrdata(&good, 2).unwrap(), vec![vec![1.0, 2.0], vec![3.0, 4.0]]);
        let garbled = folder.join("garbled.txt");
        fs::write(&garbled, "0 1 0 x\n").unwrap();
        assert!(read_wrdata(&garbled, 2).is_err());
        let short = folder.join("short.txt");
        fs::write(&short, "0 1\n").unwrap();
        assert!(read_wrdata(&short, 2).is_err());
        let empty = folder.join("empty.txt");
        fs::write(&empty, "").unwrap();
        assert!(read_wrdata(&empty, 2).is_err());
        assert!(read_wrdata(&folder.join("missing.txt"), 2).is_err());
    }
}
