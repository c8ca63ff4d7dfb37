use super::Raw;
use crate::error::{Error, Result};
use crate::cells::option_pairs;
use crate::files::read_text;
use crate::spice::{flat_devices, Device};
use std::collections::HashMap;
use std::path::{Path, PathBuf};

/// Model names of the kit's 1.8 V devices.
const LOW_VOLTAGE: [&str; 2] = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"];

fn low_voltage(model: &str) -> bool {
    LOW_VOLTAGE.iter().any(|prefix| model.starts_with(prefix))
}

/// The largest voltage across two terminals of one device in a run, and where it was.
#[derive(Debug)]
pub struct Stress {
    pub volts: f64,
    pub device: String,
    pub model: String,
    pub between: (String, String),
    pub time: f64,
}

/// The one instance of `cell` in a deck, with the nets that its ports meet.
pub fn instance(deck: &str, cell: &str, source: &str) -> Result<(String, Vec<String>)> {
    let mut found = Vec::new();
    let mut card: Vec<String> = Vec::new();
    let mut finish = |card: &mut Vec<String>| {
        let words: Vec<String> = card.drain(..).filter(|word| !word.contains('=')).collect();
        if words.len() >= 2 && words[0].starts_with('x') && words[words.len() - 1] == cell {
            found.push((words[0].clone(), words[1..words.len() - 1].to_vec()));
        }
    };
    for line in deck.lines() {
        let line = line.trim().to_lowercase();
        if let Some(rest) = line.strip_prefix('+') {
            card.extend(rest.split_whitespace().map(String::from));
            continue;
        }
        finish(&mut card);
        if !line.starts_with('*') {
            card.extend(line.split_whitespace().map(String::from));
        }
    }
    finish(&mut card);
    match found.len() {
        1 => Ok(found.remove(0)),
        count => Err(Error::Parse(format!("{source} holds {count} instances of {cell}, not one"))),
    }
}

/// The worst pair of terminals over every device and every time point of the run. Ground is the
/// node 0; every other net must be a vector of the raw file.
pub fn worst(raw: &Raw, devices: &[Device]) -> Result<Stress> {
    if devices.is_empty() {
        return Err(Error::Parse("no device of the kit's 1.8 V models to read".into()));
    }
    let ground = vec![0.0; raw.time().len()];
    let mut waves: HashMap<&str, &[f64]> = HashMap::new();
    for net in devices.iter().flat_map(|device| device.nets.iter()) {
        if !waves.contains_key(net.as_str()) {
            let wave = match net.as_str() {
                "0" | "gnd" => ground.as_slice(),
                _ => raw.vector(&format!("v({net})"))?,
            };
            waves.insert(net, wave);
        }
    }

    let mut stress: Option<Stress> = None;
    for device in devices {
        for (first, one) in device.nets.iter().enumerate() {
            for other in &device.nets[first + 1..] {
                let (a, b) = (waves[one.as_str()], waves[other.as_str()]);
                for (point, (x, y)) in a.iter().zip(b).enumerate() {
                    let volts = (x - y).abs();
                    if stress.as_ref().is_none_or(|worst| volts > worst.volts) {
                        stress = Some(Stress {
                            volts,
                            device: device.name.clone(),
                            model: device.model.clone(),
                            between: (one.clone(), other.clone()),
                            time: raw.time()[point],
                        });
                    }
                }
            }
        }
    }
    stress.ok_or_else(|| Error::Parse("the raw file holds no points".into()))
}

/// `bigsteer measure voltages --cell NAME [--deck F] [--netlist F] [--raw F]`, by default the run
/// folder's run.sp, cells.spice and voltages.raw
pub fn run(args: &[String]) -> Result<()> {
    let mut cell = None;
    let mut files: Vec<(&str, &str, Option<PathBuf>)> =
        vec![("--deck", "run.sp", None), ("--netlist", "cells.spice", None), ("--raw", "voltages.raw", None)];
    for (flag, value) in option_pairs(args)? {
        match files.iter_mut().find(|(name, _, _)| *name == flag) {
            Some(file) => file.2 = Some(PathBuf::from(value)),
            None if flag == "--cell" => cell = Some(value.to_lowercase()),
            None => return Err(Error::Usage(format!("unknown option {flag}"))),
        }
    }
    let cell = cell.ok_or_else(|| Error::Usage("bigsteer measure voltages needs --cell".into()))?;
    let mut paths = Vec::new();
    for (flag, name, given) in files {
        let path = match given {
            Some(path) => path,
            None => {
                let folder = std::env::var("SIGNOFF_DIR")
                    .map_err(|_| Error::Usage(format!("bigsteer measure voltages needs {flag} or SIGNOFF_DIR")))?;
                Path::new(&folder).join(name)
            }
        };
        paths.push(path);
    }

    let deck_name = paths[0].display().to_string();
    let (name, connections) = instance(&read_text(&paths[0])?, &cell, &deck_name)?;
    let netlist_name = paths[1].display().to_string();
    let devices = flat_devices(&read_text(&paths[1])?, &netlist_name, &cell, &name, &connections, &low_voltage)?;
    let stress = worst(&Raw::read(&paths[2])?, &devices)?;
    println!("{cell}_device_voltage_v = {:.6}", stress.volts);
    println!(
        "largest: {} ({}), {} to {}, at {:.2} ns, of {} devices of the kit's 1.8 V models",
        stress.device,
        stress.model,
        stress.between.0,
        stress.between.1,
        stress.time * 1e9,
        devices.len()
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice;
    use std::fmt::Write;

    const DECK: &str = "bench
* the block under test
xdut vdd 0 out
+ top
vdd vdd 0 1.5
.end
";

    const NETLIST: &str = ".subckt top VDD VSS OUT
x1 OUT g VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
x2 OUT g VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
x3 VDD g OUT VSS sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
.ends
";

    /// A binary raw file as ngspice writes it, one real plot.
    fn binary_raw(vectors: &[(&str, Vec<f64>)]) -> Vec<u8> {
        let points = vectors[0].1.len();
        let mut header = format!(
            "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {}\nNo. Points: {points}\nVariables:\n",
            vectors.len()
        );
        for (index, (name, _)) in vectors.iter().enumerate() {
            let _ = writeln!(header, "\t{index}\t{name}\tvoltage");
        }
        header.push_str("Binary:\n");
        let mut bytes = header.into_bytes();
        for point in 0..points {
            for (_, values) in vectors {
                bytes.extend_from_slice(&values[point].to_le_bytes());
            }
        }
        bytes
    }

    fn devices() -> Vec<Device> {
        let (name, connections) = instance(DECK, "top", "deck").unwrap();
        flat_devices(NETLIST, "netlist", "top", &name, &connections, &low_voltage).unwrap()
    }

    /// The output rests at 0.3 V and the gate at 0 V. The gate swings to `gate` at 2 ns, and at
    /// 3 ns to -1.0 V with the output at `out`. The native's swings are not counted.
    fn run(gate: f64, out: f64) -> Result<Stress> {
        let raw = binary_raw(&[
            ("time", vec![0.0, 1e-9, 2e-9, 3e-9]),
            ("v(vdd)", vec![1.5; 4]),
            ("v(out)", vec![0.3, 0.3, 0.3, out]),
            ("v(xdut.g)", vec![0.0, 0.0, gate, -1.0]),
        ]);
        worst(&Raw::parse(&raw, "test")?, &devices())
    }

    #[test]
    fn the_block_is_found_once_in_the_deck() {
        assert_eq!(instance(DECK, "top", "deck").unwrap(), ("xdut".to_string(), vec!["vdd".into(), "0".into(), "out".into()]));
        assert!(instance(DECK, "nokit_top", "deck").is_err());
        let twice = DECK.replace("vdd vdd 0 1.5", "xother vdd 0 out top");
        assert!(instance(&twice, "top", "deck").is_err());
    }

    #[test]
    fn only_the_kit_low_voltage_devices_are_read() {
        let names: Vec<String> = devices().into_iter().map(|device| device.name).collect();
        assert_eq!(names, vec!["xdut.x1", "xdut.x2"]);
    }

    /// By hand: at 2 ns a gate at 1.9 V sits 1.9 V above the nfet's source and body (ground), and
    /// at 3 ns the gate at -1.0 V sits 2.5 V below the pfet's source and body and the output at
    /// -0.2 V 1.7 V below them. A gate at 2.6 V is the larger, and an output at -1.6 V larger still.
    #[test]
    fn the_largest_pair_is_found_in_either_order() {
        let stress = run(1.9, -0.2).unwrap();
        assert!((stress.volts - 2.5).abs() < 1e-12, "{stress:?}");
        assert_eq!((stress.device.as_str(), stress.time), ("xdut.x2", 3e-9));
        assert_eq!(stress.between, ("xdut.g".to_string(), "vdd".to_string()));

        let stress = run(2.6, -0.2).unwrap();
        assert!((stress.volts - 2.6).abs() < 1e-12, "{stress:?}");
        assert_eq!((stress.device.as_str(), stress.time), ("xdut.x1", 2e-9));
        assert_eq!(stress.between, ("xdut.g".to_string(), "0".to_string()));

        let stress = run(1.9, -1.6).unwrap();
        assert!((stress.volts - 3.1).abs() < 1e-12, "{stress:?}");
        assert_eq!(stress.between, ("out".to_string(), "vdd".to_string()));
    }

    #[test]
    fn missing_or_garbled_inputs_fail() {
        let without_gate = binary_raw(&[("time", vec![0.0, 1e-9]), ("v(vdd)", vec![1.5; 2]), ("v(out)", vec![0.0; 2])]);
        let error = worst(&Raw::parse(&without_gate, "test").unwrap(), &devices()).unwrap_err();
        assert!(error.to_string().contains("v(xdut.g)"), "{error}");
        assert!(worst(&Raw::parse(&without_gate, "test").unwrap(), &[]).is_err());

        let whole = binary_raw(&[("time", vec![0.0, 1e-9]), ("v(vdd)", vec![1.5; 2])]);
        assert!(Raw::parse(&whole, "test").is_ok());
        let cut = &whole[..whole.len() - 8];
        assert!(Raw::parse(cut, "test").err().unwrap().to_string().contains("cut short"));
        let mut longer = whole.clone();
        longer.extend_from_slice(&[0; 8]);
        assert!(Raw::parse(&longer, "test").is_err());
        let mut not_a_number = whole.clone();
        let at = not_a_number.len() - 8;
        not_a_number[at..].copy_from_slice(&f64::NAN.to_le_bytes());
        assert!(Raw::parse(&not_a_number, "test").is_err());

        let no_devices = NETLIST.replace("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt").replace("pfet_01v8", "pfet_g5v0d10v5");
        assert!(flat_devices(&no_devices, "netlist", "top", "xdut", &["vdd".into(), "0".into(), "out".into()], &low_voltage)
            .map(|devices| devices.is_empty())
            .unwrap());
    }

    /// A second simulation: ngspice writes the binary raw file of one kit nfet whose gate rises to
    /// 1.9 V at 2 ns over a body held at -0.1 V, so the gate sits 2.0 V above the body then.
    #[test]
    fn an_ngspice_raw_file_reads_as_by_hand() {
        let lib = spice::combined_lib().unwrap();
        let deck = format!(
            "voltages hand check
.lib {} tt
.subckt cut d g s b
xm d g s b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends
vd d 0 pwl(0 0.5 1n 0.5 2n 1.2 3n 0.5)
vg g 0 pwl(0 0 1n 0 2n 1.9 3n 0)
vb b 0 -0.1
xdut d g 0 b cut
.options klu
.tran 0.1n 4n
.control
run
set filetype=binary
write voltages.raw
.endc
.end
",
            lib.display()
        );
        let folder = spice::run_folder(Path::new("build/voltages"), "hand").unwrap();
        spice::run(&folder, &deck).unwrap();
        let (name, connections) = instance(&deck, "cut", "deck").unwrap();
        let devices = flat_devices(&deck, "deck", "cut", &name, &connections, &low_voltage).unwrap();
        let stress = worst(&Raw::read(&folder.join("voltages.raw")).unwrap(), &devices).unwrap();
        assert!((stress.volts - 2.0).abs() < 1e-6, "{stress:?}");
        assert!((stress.time - 2e-9).abs() < 1e-12, "{stress:?}");
        assert_eq!(stress.between, ("g".to_string(), "b".to_string()));
    }
}
