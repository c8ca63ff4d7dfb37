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

/// A device of a netlist, its nets named from the top as ngspice names them.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: String,
    pub nets: Vec<String>,
}

struct Subckt {
    ports: Vec<String>,
    instances: Vec<Vec<String>>,
}

/// Lines with their continuations joined, comments and parameters dropped, in lower case.
fn cards(text: &str) -> Vec<Vec<String>> {
    let mut cards: Vec<Vec<String>> = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words = line.to_lowercase();
        let words = words.split_whitespace().filter(|word| !word.contains('=')).map(String::from);
        match (line.strip_prefix('+'), cards.last_mut()) {
            (Some(_), Some(card)) => card.extend(words.skip(1)),
            _ => cards.push(words.collect()),
        }
    }
    cards
}

fn subckts(text: &str, source: &str) -> Result<HashMap<String, Subckt>> {
    let mut found = HashMap::new();
    let mut open: Option<(String, Subckt)> = None;
    for card in cards(text) {
        match card[0].as_str() {
            ".subckt" => {
                let name = card.get(1).ok_or_else(|| Error::Parse(format!("{source}: a .subckt without a name")))?;
                if let Some((outer, _)) = &open {
                    return Err(Error::Parse(format!("{source}: .subckt {name} opens inside {outer}")));
                }
                open = Some((name.clone(), Subckt { ports: card[2..].to_vec(), instances: Vec::new() }));
            }
            ".ends" => {
                let (name, subckt) = open.take().ok_or_else(|| Error::Parse(format!("{source}: .ends outside a .subckt")))?;
                found.insert(name, subckt);
            }
            first if first.starts_with('x') || first.starts_with('m') => {
                if let Some((_, subckt)) = open.as_mut() {
                    subckt.instances.push(card);
                }
            }
            _ => {}
        }
    }
    if let Some((name, _)) = open {
        return Err(Error::Parse(format!("{source}: .subckt {name} has no .ends")));
    }
    Ok(found)
}

/// Every device of a model that `keep` accepts inside instance `instance` of `cell`, whose ports
/// meet the nets `connections` of the deck, down through the subcircuits that `text` defines.
pub fn flat_devices(
    text: &str,
    source: &str,
    cell: &str,
    instance: &str,
    connections: &[String],
    keep: &dyn Fn(&str) -> bool,
) -> Result<Vec<Device>> {
    let library = subckts(text, source)?;
    let mut devices = Vec::new();
    expand(&library, source, &cell.to_lowercase(), &instance.to_lowercase(), connections, keep, &mut devices)?;
    Ok(devices)
}

fn expand(
    library: &HashMap<String, Subckt>,
    source: &str,
    cell: &str,
    path: &str,
    connections: &[String],
    keep: &dyn Fn(&str) -> bool,
    devices: &mut Vec<Device>,
) -> Result<()> {
    let subckt = library.get(cell).ok_or_else(|| Error::Parse(format!("{source} has no .subckt {cell}")))?;
    if subckt.ports.len() != connections.len() {
        return Err(Error::Parse(format!(
            "{path} meets {} nets but {cell} has {} ports",
            connections.len(),
            subckt.ports.len()
        )));
    }
    let net = |name: &str| match subckt.ports.iter().position(|port| port == name) {
        Some(index) => connections[index].clone(),
        None if name == "0" => name.to_string(),
        None => format!("{path}.{name}"),
    };
    for card in &subckt.instances {
        if card.len() < 3 {
            return Err(Error::Parse(format!("{source}: '{}' in {cell}", card.join(" "))));
        }
        let model = &card[card.len() - 1];
        let nets: Vec<String> = card[1..card.len() - 1].iter().map(|name| net(name)).collect();
        if library.contains_key(model) {
            expand(library, source, model, &format!("{path}.{}", card[0]), &nets, keep, devices)?;
        } else if keep(model) {
            if nets.len() != 4 {
                return Err(Error::Parse(format!("{source}: {} of {cell} has {} terminals", card[0], nets.len())));
            }
            devices.push(Device { name: format!("{path}.{}", card[0]), model: model.clone(), nets });
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const HIERARCHY: &str = "* two levels
.subckt pair a b vss
x1 a mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1
+ l=0.35
x2 mid b 0 vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
c1 a 0 1f
.ends
.subckt top VDD VSS OUT
xp OUT g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xu OUT g VSS pair
.ends
";

    fn kit_low_voltage(model: &str) -> bool {
        model.contains("_01v8")
    }

    #[test]
    fn devices_are_named_from_the_top() {
        let connections = vec!["vdd".to_string(), "0".to_string(), "out".to_string()];
        let devices = flat_devices(HIERARCHY, "test", "top", "xdut", &connections, &kit_low_voltage).unwrap();
        let named: Vec<(&str, Vec<&str>)> =
            devices.iter().map(|device| (device.name.as_str(), device.nets.iter().map(String::as_str).collect())).collect();
        assert_eq!(
            named,
            vec![
                ("xdut.xp", vec!["out", "xdut.g", "vdd", "vdd"]),
                ("xdut.xu.x1", vec!["out", "xdut.xu.mid", "0", "0"]),
            ]
        );
        assert_eq!(devices[1].model, "sky130_fd_pr__nfet_01v8_lvt");
    }

    #[test]
    fn netlists_that_do_not_fit_fail() {
        let connections = vec!["vdd".to_string(), "0".to_string()];
        assert!(flat_devices(HIERARCHY, "test", "top", "xdut", &connections, &kit_low_voltage).is_err());
        let three = vec!["vdd".to_string(), "0".to_string(), "out".to_string()];
        assert!(flat_devices(HIERARCHY, "test", "nokit_cell", "xdut", &three, &kit_low_voltage).is_err());
        let open = HIERARCHY.replacen(".ends\n.subckt top", ".subckt top", 1);
        assert!(flat_devices(&open, "test", "top", "xdut", &three, &kit_low_voltage).is_err());
        let three_terminals = HIERARCHY.replace("x1 a mid vss vss", "x1 a mid vss");
        assert!(flat_devices(&three_terminals, "test", "top", "xdut", &three, &kit_low_voltage).is_err());
    }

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
