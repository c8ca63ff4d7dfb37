use crate::error::{Error, Result};
use crate::files;
use crate::gmid::{Point, HEADER};
use crate::spice;
use serde::Deserialize;
use std::collections::HashMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

pub const PELGROM_HEADER: [&str; 5] = ["device", "avt_mv_um", "samples", "areas", "worst_fit_error_pct"];

const DRAIN_VOLTAGES: [f64; 3] = [0.2, 0.4, 0.6];
const BULK_VOLTAGES: [f64; 2] = [0.0, 0.4];
const GATE_STEP: f64 = 0.01;
const TEMPERATURE: f64 = 27.0;

// mismatch pairs share one bias, which drops out of the difference
const PAIRS: usize = 500;
const SEED: u32 = 1301;
const PAIR_GATE: f64 = 0.6;
const PAIR_DRAIN: f64 = 0.1;

const MAX_WORKERS: usize = 2;
const RUN_BASE: &str = "build/tables";

#[derive(Clone, Copy, Debug, PartialEq)]
enum Polarity {
    N,
    P,
}

#[derive(Clone, Debug)]
struct Device {
    name: &'static str,
    polarity: Polarity,
    width_um: f64,
    lengths_um: &'static [f64],
    gate_start_v: f64,
    gate_steps: usize,
    pair_sizes_um: &'static [(f64, f64)],
}

const DEVICES: [Device; 3] = [
    Device {
        name: "nfet_01v8_lvt",
        polarity: Polarity::N,
        width_um: 5.0,
        lengths_um: &[0.35, 0.5, 1.0, 2.0, 2.6, 4.0],
        gate_start_v: 0.0,
        gate_steps: 150,
        pair_sizes_um: &[(1.0, 0.5), (2.0, 1.0), (4.0, 2.0), (8.0, 4.0)],
    },
    Device {
        name: "pfet_01v8_lvt",
        polarity: Polarity::P,
        width_um: 5.0,
        lengths_um: &[0.35, 0.5, 1.0, 2.0, 2.6, 4.0],
        gate_start_v: 0.0,
        gate_steps: 150,
        pair_sizes_um: &[(1.0, 0.5), (2.0, 2.0), (5.0, 4.0), (10.0, 12.0)],
    },
    // the native device conducts at zero gate voltage and is swept from below zero
    Device {
        name: "nfet_03v3_nvt",
        polarity: Polarity::N,
        width_um: 4.0,
        lengths_um: &[0.5, 0.6, 0.7, 0.8, 0.9],
        gate_start_v: -0.4,
        gate_steps: 190,
        pair_sizes_um: &[(1.0, 0.5), (2.0, 0.9), (8.0, 0.9), (40.0, 0.9)],
    },
];

impl Device {
    fn subcircuit(&self) -> String {
        format!("sky130_fd_pr__{}", self.name)
    }

    fn probe(&self, instance: usize, parameter: &str) -> String {
        format!("@m.x{instance}.msky130_fd_pr__{}[{parameter}]", self.name)
    }

    fn gate_voltage(&self, step: usize) -> f64 {
        round(self.gate_start_v + step as f64 * GATE_STEP, 4)
    }

    fn is_p(&self) -> bool {
        self.polarity == Polarity::P
    }
}

#[derive(Debug)]
struct Options {
    out: PathBuf,
    devices: Vec<Device>,
    workers: usize,
}

#[derive(Clone, Debug)]
struct PairSet {
    width_um: f64,
    length_um: f64,
    sigma_mv: f64,
}

#[derive(Clone, Debug, PartialEq, Deserialize)]
struct PelgromRow {
    device: String,
    avt_mv_um: f64,
    samples: usize,
    areas: usize,
    worst_fit_error_pct: f64,
}

#[derive(Clone, Debug)]
struct Fit {
    avt_mv_um: f64,
    worst_error_pct: f64,
}

#[derive(Clone, Copy, Debug)]
enum Job<'a> {
    Sweep(&'a Device),
    Pairs(&'a Device),
}

#[derive(Debug)]
enum Outcome {
    Table(Vec<Point>),
    Pairs(Vec<PairSet>),
}

pub fn run(args: &[String]) -> Result<()> {
    let options = parse_options(args)?;
    let lib = spice::combined_lib()?;
    let base = Path::new(RUN_BASE);

    let mut jobs = Vec::new();
    for device in &options.devices {
        jobs.push(Job::Sweep(device));
        jobs.push(Job::Pairs(device));
    }
    let outcomes = run_jobs(&jobs, options.workers, |job| match job {
        Job::Sweep(device) => sweep(&lib, base, device).map(Outcome::Table),
        Job::Pairs(device) => pairs(&lib, base, device).map(Outcome::Pairs),
    })?;

    fs::create_dir_all(&options.out)
        .map_err(|e| Error::Io(format!("{}: {e}", options.out.display())))?;
    let mut rows = Vec::new();
    for (job, outcome) in jobs.iter().zip(outcomes) {
        match (job, outcome) {
            (Job::Sweep(device), Outcome::Table(points)) => {
                let path = options.out.join(format!("{}.csv", device.name));
                files::write_text(&path, &table_text(device, &points)?)?;
                println!("wrote {} ({} rows)", path.display(), points.len());
            }
            (Job::Pairs(device), Outcome::Pairs(sets)) => {
                let sigmas: Vec<(f64, f64)> =
                    sets.iter().map(|set| (set.width_um * set.length_um, set.sigma_mv)).collect();
                let fit = fit_pelgrom(&sigmas)?;
                println!(
                    "{}: A_VT = {:.2} mV um ({} pairs at each of {} areas, worst fit error {:.1} %)",
                    device.name,
                    fit.avt_mv_um,
                    PAIRS,
                    sets.len(),
                    fit.worst_error_pct
                );
                for set in &sets {
                    println!(
                        "    W x L = {} x {} um: sigma(dVth) = {:.3} mV, fit {:.3} mV",
                        set.width_um,
                        set.length_um,
                        set.sigma_mv,
                        fit.avt_mv_um / (set.width_um * set.length_um).sqrt()
                    );
                }
                rows.push(PelgromRow {
                    device: device.name.to_string(),
                    avt_mv_um: fit.avt_mv_um,
                    samples: PAIRS,
                    areas: sets.len(),
                    worst_fit_error_pct: fit.worst_error_pct,
                });
            }
            _ => return Err(Error::Spice("a run returned the wrong kind of result".to_string())),
        }
    }

    let path = options.out.join("pelgrom.csv");
    files::write_text(&path, &pelgrom_text(&path, rows)?)?;
    println!("wrote {}", path.display());
    Ok(())
}

fn parse_options(args: &[String]) -> Result<Options> {
    let mut out = PathBuf::from("design/tables");
    let mut names: Vec<String> = Vec::new();
    let mut workers = MAX_WORKERS;
    let mut index = 0;
    while index < args.len() {
        let flag = args[index].as_str();
        let value = args
            .get(index + 1)
            .ok_or_else(|| Error::Usage(format!("tables: {flag} needs a value")))?;
        match flag {
            "--out" => out = PathBuf::from(value),
            "--device" => names.push(value.trim_start_matches("sky130_fd_pr__").to_string()),
            "--jobs" => {
                workers = value
                    .parse()
                    .ok()
                    .filter(|count| (1..=MAX_WORKERS).contains(count))
                    .ok_or_else(|| {
                        Error::Usage(format!("tables: --jobs takes 1 to {MAX_WORKERS}, not {value}"))
                    })?
            }
            _ => return Err(Error::Usage(format!("tables: unknown option {flag}"))),
        }
        index += 2;
    }

    let mut devices = Vec::new();
    for name in &names {
        let device = DEVICES.iter().find(|device| device.name == name).ok_or_else(|| {
            let known: Vec<&str> = DEVICES.iter().map(|device| device.name).collect();
            Error::Kit(format!(
                "no device sky130_fd_pr__{name} in the tables (known: {})",
                known.join(", ")
            ))
        })?;
        if !devices.iter().any(|chosen: &Device| chosen.name == device.name) {
            devices.push(device.clone());
        }
    }
    if names.is_empty() {
        devices = DEVICES.to_vec();
    }
    Ok(Options { out, devices, workers })
}

// one ngspice process per worker
fn run_jobs<'a, F>(jobs: &[Job<'a>], workers: usize, work: F) -> Result<Vec<Outcome>>
where
    F: Fn(Job<'a>) -> Result<Outcome> + Sync,
{
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<Outcome>>>> =
        Mutex::new((0..jobs.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.clamp(1, MAX_WORKERS) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                if index >= jobs.len() {
                    break;
                }
                let outcome = work(jobs[index]);
                results.lock().unwrap()[index] = Some(outcome);
            });
        }
    });
    results
        .into_inner()
        .unwrap()
        .into_iter()
        .map(|slot| slot.unwrap_or_else(|| Err(Error::Spice("a worker stopped early".to_string()))))
        .collect()
}

// decks

fn source(name: &str, node: &str, value: f64, negative: bool) -> String {
    if negative {
        format!("{name} 0 {node} dc {value}\n")
    } else {
        format!("{name} {node} 0 dc {value}\n")
    }
}

// pfet sources are turned around so that every swept value is a positive magnitude
fn sweep_deck(lib: &Path, device: &Device) -> (String, Vec<(f64, f64, f64)>) {
    let mut deck = format!("* {} dc sweeps\n.lib {} tt\n.temp {TEMPERATURE}\n", device.name, lib.display());
    let p = device.is_p();
    deck += &source("vg", "g", 0.0, p);
    for (index, vds) in DRAIN_VOLTAGES.iter().enumerate() {
        deck += &source(&format!("vd{index}"), &format!("d{index}"), *vds, p);
    }
    for (index, vsb) in BULK_VOLTAGES.iter().enumerate() {
        deck += &source(&format!("vb{index}"), &format!("b{index}"), *vsb, !p);
    }

    let mut biases = Vec::new();
    let mut saves = String::from(".save v(g)\n");
    for l_um in device.lengths_um {
        for (drain, vds) in DRAIN_VOLTAGES.iter().enumerate() {
            for (bulk, vsb) in BULK_VOLTAGES.iter().enumerate() {
                biases.push((*l_um, *vds, *vsb));
                let instance = biases.len();
                let _ = writeln!(
                    deck,
                    "x{instance} d{drain} g 0 b{bulk} {} l={l_um} w={}",
                    device.subcircuit(),
                    device.width_um
                );
                let _ = writeln!(saves, ".save {}", probes(device, instance));
            }
        }
    }
    deck += &saves;

    let stop = device.gate_voltage(device.gate_steps);
    let _ = write!(deck, ".control\ndc vg {} {stop} {GATE_STEP}\n", device.gate_start_v);
    for instance in 1..=biases.len() {
        let _ = writeln!(deck, "wrdata sweep_{instance}.txt v(g) {}", probes(device, instance));
    }
    deck += ".endc\n.end\n";
    (deck, biases)
}

fn probes(device: &Device, instance: usize) -> String {
    ["id", "gm", "gds", "vth", "vdsat"]
        .iter()
        .map(|parameter| device.probe(instance, parameter))
        .collect::<Vec<_>>()
        .join(" ")
}

fn sweep(lib: &Path, base: &Path, device: &Device) -> Result<Vec<Point>> {
    let folder = spice::run_folder(base, &format!("sweep_{}", device.name))?;
    let (deck, biases) = sweep_deck(lib, device);
    spice::run(&folder, &deck)?;

    let mut points = Vec::new();
    for (index, (l_um, vds_v, vsb_v)) in biases.iter().enumerate() {
        let path = folder.join(format!("sweep_{}.txt", index + 1));
        let rows = spice::read_wrdata(&path, 6)?;
        if rows.len() != device.gate_steps + 1 {
            return Err(Error::Spice(format!(
                "{}: {} sweep points where {} were expected",
                path.display(),
                rows.len(),
                device.gate_steps + 1
            )));
        }
        for (step, row) in rows.iter().enumerate() {
            let vgs_v = device.gate_voltage(step);
            let point = point_from_row(device, *l_um, *vds_v, *vsb_v, vgs_v, row)
                .map_err(|reason| Error::Spice(format!("{} row {}: {reason}", path.display(), step + 1)))?;
            points.push(point);
        }
    }
    Ok(points)
}

fn point_from_row(
    device: &Device,
    l_um: f64,
    vds_v: f64,
    vsb_v: f64,
    vgs_v: f64,
    row: &[f64],
) -> std::result::Result<Point, String> {
    let [gate, id, gm, gds, vth, vdsat] = row else {
        return Err(format!("{} values where 6 were expected", row.len()));
    };
    if (gate.abs() - vgs_v.abs()).abs() > 1e-6 {
        return Err(format!("gate at {gate} V where {vgs_v} V was expected"));
    }
    if row.iter().any(|value| !value.is_finite()) {
        return Err("a value is not finite".to_string());
    }
    if *id == 0.0 || *gm == 0.0 || *gds == 0.0 {
        return Err("zero drain current, gm or gds".to_string());
    }
    let (vth_v, vdsat_v) = match device.polarity {
        Polarity::N => (*vth, *vdsat),
        Polarity::P => (vth.abs(), vdsat.abs()),
    };
    Ok(Point {
        l_um,
        vds_v,
        vsb_v,
        vgs_v,
        id_per_w_a_um: id.abs() / device.width_um,
        gm_id_per_v: gm.abs() / id.abs(),
        gm_gds: gm.abs() / gds.abs(),
        vth_v,
        vdsat_v,
    })
}

// the mm section draws a fresh mismatch for every subcircuit instance
fn pairs_deck(lib: &Path, device: &Device) -> String {
    let mut deck = format!(
        "* {} mismatch pairs\n.lib {} tt_mm\n.option seed={SEED}\n.temp {TEMPERATURE}\n",
        device.name,
        lib.display()
    );
    let p = device.is_p();
    deck += &source("vg", "g", PAIR_GATE, p);
    deck += &source("vd", "d", PAIR_DRAIN, p);
    let mut instance = 0;
    for (width_um, length_um) in device.pair_sizes_um {
        for _ in 0..2 * PAIRS {
            instance += 1;
            let _ = writeln!(
                deck,
                "x{instance} d g 0 0 {} l={length_um} w={width_um}",
                device.subcircuit()
            );
        }
    }
    deck += ".control\nop\n";
    for index in 1..=instance {
        let _ = writeln!(deck, "print {}", device.probe(index, "vth"));
    }
    deck += ".endc\n.end\n";
    deck
}

fn pairs(lib: &Path, base: &Path, device: &Device) -> Result<Vec<PairSet>> {
    let folder = spice::run_folder(base, &format!("pairs_{}", device.name))?;
    let output = spice::run(&folder, &pairs_deck(lib, device))?;
    let values = spice::values(&output);

    let mut sets = Vec::new();
    let mut instance = 0;
    for (width_um, length_um) in device.pair_sizes_um {
        let mut differences = Vec::new();
        for _ in 0..PAIRS {
            let mut vth = [0.0; 2];
            for side in &mut vth {
                instance += 1;
                let name = device.probe(instance, "vth");
                *side = *values.get(&name).ok_or_else(|| {
                    Error::Spice(format!("{}: no value printed for {name}", folder.display()))
                })?;
            }
            differences.push(1e3 * (vth[0] - vth[1]));
        }
        let sigma_mv = sample_sigma(&differences)?;
        sets.push(PairSet { width_um: *width_um, length_um: *length_um, sigma_mv });
    }
    Ok(sets)
}

// statistics

pub fn sample_sigma(values: &[f64]) -> Result<f64> {
    if values.len() < 2 || values.iter().any(|value| !value.is_finite()) {
        return Err(Error::Spice(format!("{} usable mismatch samples", values.len())));
    }
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    let variance = values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (count - 1.0);
    if variance <= 0.0 {
        return Err(Error::Spice("every pair matched exactly, so no mismatch was drawn".to_string()));
    }
    Ok(variance.sqrt())
}

// sigma = A_VT / sqrt(area), least squares through the origin
fn fit_pelgrom(samples: &[(f64, f64)]) -> Result<Fit> {
    if samples.is_empty() || samples.iter().any(|(area, sigma)| !(*area > 0.0 && sigma.is_finite())) {
        return Err(Error::Design("cannot fit A_VT without positive areas and finite sigmas".to_string()));
    }
    let inverse_roots: Vec<f64> = samples.iter().map(|(area, _)| 1.0 / area.sqrt()).collect();
    let numerator: f64 = inverse_roots.iter().zip(samples).map(|(x, (_, sigma))| x * sigma).sum();
    let denominator: f64 = inverse_roots.iter().map(|x| x * x).sum();
    let avt_mv_um = numerator / denominator;
    let worst_error_pct = inverse_roots
        .iter()
        .zip(samples)
        .map(|(x, (_, sigma))| 100.0 * (sigma - avt_mv_um * x).abs() / (avt_mv_um * x))
        .fold(0.0, f64::max);
    Ok(Fit { avt_mv_um, worst_error_pct })
}

// files

fn round(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

fn table_text(device: &Device, points: &[Point]) -> Result<String> {
    let mut comment = format!(
        "written by bigsteer tables (ngspice DC sweeps, sky130 combined library, tt, {TEMPERATURE} C, W = {} um)",
        device.width_um
    );
    if device.is_p() {
        comment += "; magnitudes for pfet (V_SG, V_SD, V_BS, |I_D|, |V_th|, |V_dsat|)";
    }
    let rows: Vec<Vec<String>> = points
        .iter()
        .map(|point| {
            vec![
                format!("{}", point.l_um),
                format!("{}", point.vds_v),
                format!("{}", point.vsb_v),
                format!("{}", point.vgs_v),
                format!("{:.4e}", point.id_per_w_a_um),
                format!("{:.4}", point.gm_id_per_v),
                format!("{:.4}", point.gm_gds),
                format!("{:.5}", point.vth_v),
                format!("{:.5}", point.vdsat_v),
            ]
        })
        .collect();
    files::csv_text(&comment, &HEADER, &rows)
}

// rows of devices that were not rerun are kept from the previous file
fn pelgrom_text(path: &Path, fresh: Vec<PelgromRow>) -> Result<String> {
    let covers_all = DEVICES.iter().all(|device| fresh.iter().any(|row| row.device == device.name));
    let mut kept: HashMap<String, PelgromRow> = HashMap::new();
    if path.exists() && !covers_all {
        for row in read_pelgrom(path)? {
            kept.insert(row.device.clone(), row);
        }
    }
    kept.extend(fresh.into_iter().map(|row| (row.device.clone(), row)));

    let mut ordered: Vec<PelgromRow> = DEVICES.iter().filter_map(|device| kept.remove(device.name)).collect();
    let mut others: Vec<PelgromRow> = kept.into_values().collect();
    others.sort_by(|a, b| a.device.cmp(&b.device));
    ordered.extend(others);

    let rows: Vec<Vec<String>> = ordered
        .iter()
        .map(|row| {
            vec![
                row.device.clone(),
                format!("{:.3}", row.avt_mv_um),
                row.samples.to_string(),
                row.areas.to_string(),
                format!("{:.2}", row.worst_fit_error_pct),
            ]
        })
        .collect();
    let comment = format!(
        "written by bigsteer tables (ngspice op of {PAIRS} device pairs per area, sky130 combined library, tt_mm, {TEMPERATURE} C, seed {SEED}); \
         sigma(Vth1 - Vth2) = avt_mv_um / sqrt(W L), samples counts pairs per area"
    );
    files::csv_text(&comment, &PELGROM_HEADER, &rows)
}

fn read_pelgrom(path: &Path) -> Result<Vec<PelgromRow>> {
    let rows: Vec<PelgromRow> = files::read_csv(path, &PELGROM_HEADER)?;
    for row in &rows {
        if row.device.is_empty() {
            return Err(Error::Parse(format!("{}: a row without its device", path.display())));
        }
        if !(row.avt_mv_um.is_finite() && row.avt_mv_um > 0.0) {
            return Err(Error::Parse(format!("{}: A_VT {} of {} is not positive", path.display(), row.avt_mv_um, row.device)));
        }
        if !row.worst_fit_error_pct.is_finite() {
            return Err(Error::Parse(format!("{}: fit error of {} is not a number", path.display(), row.device)));
        }
    }
    Ok(rows)
}

pub fn load_pelgrom(path: &Path) -> Result<HashMap<String, f64>> {
    Ok(read_pelgrom(path)?.into_iter().map(|row| (row.device, row.avt_mv_um)).collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gmid::load_table;
    use std::process::Command;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("bigsteer_tables_{name}_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn strings(args: &[&str]) -> Vec<String> {
        args.iter().map(|arg| arg.to_string()).collect()
    }

    fn nearest<'a>(points: &'a [Point], l_um: f64, vds_v: f64, vsb_v: f64, gm_id: f64) -> &'a Point {
        points
            .iter()
            .filter(|point| point.l_um == l_um && point.vds_v == vds_v && point.vsb_v == vsb_v)
            .min_by(|a, b| {
                (a.gm_id_per_v - gm_id).abs().total_cmp(&(b.gm_id_per_v - gm_id).abs())
            })
            .expect("no table rows at this bias")
    }

    fn point(vgs_v: f64, gm_id_per_v: f64) -> Point {
        Point {
            l_um: 1.0,
            vds_v: 0.6,
            vsb_v: 0.0,
            vgs_v,
            id_per_w_a_um: 1e-6,
            gm_id_per_v,
            gm_gds: 50.0,
            vth_v: 0.45,
            vdsat_v: 0.1,
        }
    }

    // the source is raised off ground to share no sign convention with the sweep deck
    #[test]
    fn tables_match_operating_points() {
        let lib = spice::combined_lib().unwrap();
        let committed = Path::new(env!("CARGO_MANIFEST_DIR")).join("design/tables");
        let mut deck = format!("* gm/id check\n.lib {} tt\n.temp {TEMPERATURE}\n", lib.display());
        let mut cases = Vec::new();
        for device in &DEVICES {
            let points = load_table(&committed.join(format!("{}.csv", device.name))).unwrap();
            let (short, middle, long) =
                if device.name == "nfet_03v3_nvt" { (0.5, 0.7, 0.9) } else { (0.5, 1.0, 2.0) };
            for (l_um, vds_v, vsb_v, gm_id) in
                [(middle, 0.6, 0.0, 20.0), (short, 0.4, 0.4, 12.0), (long, 0.6, 0.4, 5.0)]
            {
                let chosen = nearest(&points, l_um, vds_v, vsb_v, gm_id).clone();
                assert!(
                    (chosen.gm_id_per_v - gm_id).abs() < 1.0,
                    "{}: no table point near gm/ID {gm_id}, nearest {}",
                    device.name,
                    chosen.gm_id_per_v
                );
                let instance = cases.len() + 1;
                let sign = if device.is_p() { -1.0 } else { 1.0 };
                let source = 0.5 + if device.is_p() { 0.5 } else { 0.0 };
                let gate = source + sign * chosen.vgs_v;
                let drain = source + sign * chosen.vds_v;
                let bulk = source - sign * chosen.vsb_v;
                let _ = write!(
                    deck,
                    "vs{instance} s{instance} 0 {source}\nvg{instance} g{instance} 0 {gate}\n\
                     vd{instance} d{instance} 0 {drain}\nvb{instance} b{instance} 0 {bulk}\n\
                     x{instance} d{instance} g{instance} s{instance} b{instance} {} l={l_um} w={}\n",
                    device.subcircuit(),
                    device.width_um
                );
                cases.push((device, chosen));
            }
        }
        deck += ".control\nop\n";
        for (index, (device, _)) in cases.iter().enumerate() {
            let _ = writeln!(deck, "print {} {}", device.probe(index + 1, "id"), device.probe(index + 1, "gm"));
        }
        deck += ".endc\n.end\n";

        let folder = spice::run_folder(Path::new(RUN_BASE), "proof").unwrap();
        let values = spice::values(&spice::run(&folder, &deck).unwrap());
        let mut failures = Vec::new();
        for (index, (device, chosen)) in cases.iter().enumerate() {
            let id = values[&device.probe(index + 1, "id")].abs();
            let gm = values[&device.probe(index + 1, "gm")].abs();
            let gm_id_error = 100.0 * (gm / id / chosen.gm_id_per_v - 1.0);
            let id_per_w = id / device.width_um;
            let id_error = 100.0 * (id_per_w / chosen.id_per_w_a_um - 1.0);
            println!(
                "{} L {} VGS {} VDS {} VSB {}: gm/ID {:.3} vs {:.3} ({gm_id_error:+.3} %), ID/W {:.4e} vs {:.4e} ({id_error:+.3} %)",
                device.name,
                chosen.l_um,
                chosen.vgs_v,
                chosen.vds_v,
                chosen.vsb_v,
                gm / id,
                chosen.gm_id_per_v,
                id_per_w,
                chosen.id_per_w_a_um
            );
            if gm_id_error.abs() > 5.0 || id_error.abs() > 5.0 {
                failures.push(format!("{} at VGS {}", device.name, chosen.vgs_v));
            }
        }
        assert!(failures.is_empty(), "tables disagree with ngspice: {failures:?}");
    }

    #[test]
    fn unknown_device_is_refused() {
        let out = scratch("nokit");
        let error = run(&strings(&["--device", "nokit", "--out", out.to_str().unwrap()])).unwrap_err();
        assert!(error.to_string().contains("nokit"), "{error}");
        assert!(!out.join("pelgrom.csv").exists());
    }

    #[test]
    fn device_missing_from_kit_fails_in_ngspice() {
        let lib = spice::combined_lib().unwrap();
        let mut device = DEVICES[0].clone();
        device.name = "nokit";
        let error = sweep(&lib, Path::new(RUN_BASE), &device).unwrap_err();
        assert!(matches!(error, Error::Spice(_)), "{error}");
    }

    // runs in a child test process because PDK_ROOT is process-wide
    #[test]
    fn missing_kit_fails() {
        if std::env::var_os("BIGSTEER_MISSING_KIT").is_some() {
            let out = scratch("missing_kit_out");
            let error = run(&strings(&["--out", out.to_str().unwrap()])).unwrap_err();
            assert!(matches!(error, Error::Kit(_)), "{error}");
            assert!(error.to_string().contains("sky130.lib.spice"), "{error}");
            return;
        }
        let empty = scratch("missing_kit");
        let output = Command::new(std::env::current_exe().unwrap())
            .args(["tables::tests::missing_kit_fails", "--exact", "--test-threads=1"])
            .env("PDK_ROOT", &empty)
            .env("BIGSTEER_MISSING_KIT", "1")
            .output()
            .unwrap();
        let report = String::from_utf8_lossy(&output.stdout);
        assert!(output.status.success(), "{report}");
        assert!(report.contains("1 passed"), "{report}");
    }

    #[test]
    fn options_are_checked() {
        assert!(parse_options(&strings(&["--out"])).is_err());
        assert!(parse_options(&strings(&["--jobs", "3"])).is_err());
        assert!(parse_options(&strings(&["--colour", "red"])).is_err());
        let options = parse_options(&strings(&[
            "--device",
            "pfet_01v8_lvt",
            "--device",
            "sky130_fd_pr__pfet_01v8_lvt",
        ]))
        .unwrap();
        assert_eq!(options.devices.len(), 1);
        assert_eq!(parse_options(&[]).unwrap().devices.len(), DEVICES.len());
    }

    #[test]
    fn load_pelgrom_reads_and_refuses() {
        let folder = scratch("load_pelgrom");
        let header = PELGROM_HEADER.join(",");
        let path = folder.join("good.csv");
        fs::write(&path, format!("# comment\n{header}\nnfet_01v8_lvt,7.7,500,4,3.1\n")).unwrap();
        assert_eq!(load_pelgrom(&path).unwrap()["nfet_01v8_lvt"], 7.7);

        let cases = [
            ("empty", String::new()),
            ("rows", format!("# comment\n{header}\n")),
            ("garbled", format!("{header}\nnfet_01v8_lvt,seven,250,4,3.1\n")),
            ("short", format!("{header}\nnfet_01v8_lvt,7.7,250\n")),
            ("negative", format!("{header}\nnfet_01v8_lvt,-7.7,250,4,3.1\n")),
            ("nameless", format!("{header}\n,7.7,250,4,3.1\n")),
            ("header", "device,avt\nnfet_01v8_lvt,7.7\n".to_string()),
        ];
        for (name, text) in cases {
            let path = folder.join(format!("{name}.csv"));
            fs::write(&path, text).unwrap();
            assert!(load_pelgrom(&path).is_err(), "{name} was accepted");
        }
        assert!(load_pelgrom(&folder.join("missing.csv")).is_err());
    }

    #[test]
    fn committed_tables_are_written_back_unchanged() {
        let committed = Path::new(env!("CARGO_MANIFEST_DIR")).join("design/tables");
        for device in &DEVICES {
            let path = committed.join(format!("{}.csv", device.name));
            let points = load_table(&path).unwrap();
            assert_eq!(table_text(device, &points).unwrap(), fs::read_to_string(&path).unwrap(), "{}", device.name);
        }

        // a rerun of one device keeps the other rows of the file
        let path = committed.join("pelgrom.csv");
        let text = fs::read_to_string(&path).unwrap();
        let rows = read_pelgrom(&path).unwrap();
        assert_eq!(pelgrom_text(&path, rows.clone()).unwrap(), text);
        let nfet: Vec<PelgromRow> = rows.into_iter().filter(|row| row.device == "nfet_01v8_lvt").collect();
        assert_eq!(pelgrom_text(&path, nfet).unwrap(), text);
    }

    #[test]
    fn fit_is_exact_on_clean_data() {
        let fit = fit_pelgrom(&[(0.5, 10.0 / 0.5f64.sqrt()), (4.0, 5.0), (16.0, 2.5)]).unwrap();
        assert!((fit.avt_mv_um - 10.0).abs() < 1e-9);
        assert!(fit.worst_error_pct < 1e-9);
        assert!(fit_pelgrom(&[]).is_err());
        assert!(fit_pelgrom(&[(0.0, 1.0)]).is_err());
    }

    #[test]
    fn worst_fit_error_is_found_in_either_order() {
        let small = (4.0, 5.2);
        let large = (1.0, 9.0);
        let forward = fit_pelgrom(&[small, large]).unwrap();
        let backward = fit_pelgrom(&[large, small]).unwrap();
        let a = forward.avt_mv_um;
        let small_error = 100.0 * (5.2 - a / 2.0).abs() / (a / 2.0);
        let large_error = 100.0 * (9.0 - a).abs() / a;
        assert!((small_error - large_error).abs() > 1.0);
        let worst = small_error.max(large_error);
        assert!((forward.worst_error_pct - worst).abs() < 1e-9);
        assert!((backward.worst_error_pct - worst).abs() < 1e-9);
    }

    #[test]
    fn nearest_point_is_found_in_either_order() {
        let points = [point(0.5, 19.0), point(0.45, 22.5)];
        assert_eq!(nearest(&points, 1.0, 0.6, 0.0, 20.0).vgs_v, 0.5);
        let reversed = [points[1].clone(), points[0].clone()];
        assert_eq!(nearest(&reversed, 1.0, 0.6, 0.0, 20.0).vgs_v, 0.5);
        assert_eq!(nearest(&reversed, 1.0, 0.6, 0.0, 22.0).vgs_v, 0.45);
    }

    #[test]
    fn sigma_of_known_samples() {
        let sigma = sample_sigma(&[1.0, -1.0, 1.0, -1.0]).unwrap();
        assert!((sigma - (4.0f64 / 3.0).sqrt()).abs() < 1e-12);
        assert!(sample_sigma(&[1.0]).is_err());
        assert!(sample_sigma(&[2.0, 2.0, 2.0]).is_err());
    }

    #[test]
    fn pfet_rows_become_magnitudes() {
        let row = [-0.7, 2.0e-5, 2.4e-4, 3.0e-6, -0.42, -0.15];
        let point = point_from_row(&DEVICES[1], 1.0, 0.6, 0.4, 0.7, &row).unwrap();
        assert_eq!(point.vth_v, 0.42);
        assert_eq!(point.vdsat_v, 0.15);
        assert!((point.id_per_w_a_um - 4.0e-6).abs() < 1e-18);
        assert!((point.gm_id_per_v - 12.0).abs() < 1e-9);
        assert!(point_from_row(&DEVICES[1], 1.0, 0.6, 0.4, 0.8, &row).is_err());
        assert!(point_from_row(&DEVICES[1], 1.0, 0.6, 0.4, 0.7, &[-0.7, 0.0, 1.0, 1.0, 0.4, 0.1]).is_err());
        assert!(point_from_row(&DEVICES[1], 1.0, 0.6, 0.4, 0.7, &row[..5]).is_err());
    }
}
