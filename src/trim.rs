use crate::error::{Error, Result};
use crate::files::{path_options, read_csv, write_text, TomlChunk};
use crate::opamp::{PTAT_A, PTAT_COPIES, VREF_V};
use crate::size::ResistorFit;
use serde::Deserialize;
use std::path::{Path, PathBuf};

/// Full scale that the trim aims at, 63 units of 20 uA, and the limits about it.
pub const FULL_SCALE_MA: f64 = 1.26;
const LIMIT: f64 = 0.01;
const SEARCH_ERROR: f64 = 0.001;

pub const CODES: usize = 16;
pub const UNTRIMMED_CODE: usize = 8;
const SIGMAS: f64 = 4.0;
const BASE_PARTS: f64 = 4.0;
const STRING_DEVICE: &str = "sky130_fd_pr__res_high_po_2p85";
const RUN_BASE: &str = "build/trim";

#[derive(Debug, Clone, Deserialize)]
pub struct ProcessSample {
    pub sample: u32,
    pub seed: u64,
    pub full_scale_ma: f64,
    pub ptat_ua: f64,
    pub resistor_kohm: f64,
    pub string_kohm: f64,
}

pub const PROCESS_HEADER: [&str; 6] = ["sample", "seed", "full_scale_ma", "ptat_ua", "resistor_kohm", "string_kohm"];

#[derive(Debug, Clone, Deserialize)]
pub struct MismatchSample {
    pub sample: u32,
    pub full_scale_ma: f64,
    pub string_kohm: f64,
}

pub const MISMATCH_HEADER: [&str; 3] = ["sample", "full_scale_ma", "string_kohm"];

#[derive(Debug, Clone, Deserialize)]
pub struct CornerMean {
    pub corner: String,
    pub full_scale_ma: f64,
    pub string_kohm: f64,
}

pub const CORNER_HEADER: [&str; 3] = ["corner", "full_scale_ma", "string_kohm"];

/// One case of the held-code bench: the change of the held code's output from its 27 C, 1.5 V
/// value, in per cent.
#[derive(Debug, Clone, Deserialize)]
pub struct HeldCase {
    pub corner: String,
    pub case: String,
    pub pct: f64,
}

pub const HELD_HEADER: [&str; 3] = ["corner", "case", "pct"];

pub struct Inputs {
    pub process: Vec<ProcessSample>,
    pub mismatch: Vec<MismatchSample>,
    pub corners: Vec<CornerMean>,
    pub held: Vec<HeldCase>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Spread {
    pub mean: f64,
    pub sigma: f64,
}

/// Mean and sample standard deviation; fewer than two values, or one that is not a number, is refused.
pub fn spread(values: &[f64], what: &str) -> Result<Spread> {
    if values.len() < 2 {
        return Err(Error::Design(format!("the {what} spread needs at least two samples, not {}", values.len())));
    }
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        return Err(Error::Parse(format!("the {what} spread holds {bad}")));
    }
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    Ok(Spread { mean, sigma: crate::tables::sample_sigma(values)? })
}

/// The least and the greatest of the values, in whichever order they come.
pub fn extent(values: &[f64]) -> (f64, f64) {
    values.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(least, greatest), &value| (least.min(value), greatest.max(value)))
}

/// Standard normal distribution function (Abramowitz and Stegun 7.1.26, error below 1.5e-7).
pub fn normal_cdf(x: f64) -> f64 {
    let z = x.abs() / std::f64::consts::SQRT_2;
    let t = 1.0 / (1.0 + 0.327_591_1 * z);
    let poly = t * (0.254_829_592 + t * (-0.284_496_736 + t * (1.421_413_741 + t * (-1.453_152_027 + t * 1.061_405_429))));
    let erf = 1.0 - poly * (-z * z).exp();
    if x >= 0.0 {
        0.5 * (1.0 + erf)
    } else {
        0.5 * (1.0 - erf)
    }
}

#[derive(Debug, Clone)]
pub struct Trim {
    /// middle of the held code's drift band, where the search aims, as a fraction of full scale
    pub aim: f64,
    /// half the width of that band
    pub drift: f64,
    /// the held-code cases at the band's ends
    pub band: (String, String),
    /// step between neighbouring codes, the same fraction of the current at every code
    pub step: f64,
    /// mean untrimmed error of the process samples at code 8
    pub process: Spread,
    pub mismatch: Spread,
    pub ptat: Spread,
    pub resistor: Spread,
    /// reference current of each code at tt, with the PTAT current, in amperes
    pub currents: Vec<f64>,
    /// resistance below each tap, t0 to t15, in ohms
    pub below: Vec<f64>,
    /// sensed resistance at code 8 of the string that made the spreads, in ohms
    pub used_ohm: f64,
    /// fraction of process samples that some code trims to within the budget
    pub coverage: f64,
    /// the same from the process spread's mean and sigma, taken as normal
    pub coverage_normal: f64,
    /// the process errors, relative to the target, that the range trims
    pub covered: (f64, f64),
}

impl Trim {
    /// Residual allowed at 27 C: the limit less the search's error and the drift.
    pub fn budget(&self) -> f64 {
        LIMIT - SEARCH_ERROR - self.drift
    }

    /// Correction of each code against the string that made the spreads, as a factor on its output.
    pub fn corrections(&self) -> Vec<f64> {
        let untrimmed = VREF_V / self.used_ohm + PTAT_COPIES * PTAT_A;
        self.currents.iter().map(|current| current / untrimmed).collect()
    }

    pub fn segments(&self) -> Vec<f64> {
        self.below.windows(2).map(|pair| pair[0] - pair[1]).collect()
    }

    pub fn base(&self) -> f64 {
        self.below[CODES - 1]
    }

    /// Fractions of full scale that the range reaches below and above the centre.
    pub fn range(&self) -> (f64, f64) {
        let half = (CODES - 1) as f64 / 2.0;
        ((1.0 + self.step).powf(-half) - 1.0, (1.0 + self.step).powf(half) - 1.0)
    }
}

fn distinct(numbers: impl Iterator<Item = u64>, what: &str) -> Result<()> {
    let mut seen = std::collections::BTreeSet::new();
    for number in numbers {
        if !seen.insert(number) {
            return Err(Error::Parse(format!("{what} {number} appears twice")));
        }
    }
    Ok(())
}

/// The sensed resistance at code 8 of the string that made the spreads, which every file must agree on.
fn used_string(inputs: &Inputs) -> Result<f64> {
    let mut all = inputs.process.iter().map(|s| s.string_kohm);
    let first = all.next().ok_or_else(|| Error::Design("the process spread has no samples".into()))?;
    let others = inputs
        .mismatch
        .iter()
        .map(|s| s.string_kohm)
        .chain(inputs.corners.iter().map(|c| c.string_kohm))
        .chain(all);
    for other in others {
        if (other - first).abs() > 1e-6 * first {
            return Err(Error::Design(format!(
                "the spreads were made with different strings ({first} and {other} kohm at code {UNTRIMMED_CODE})"
            )));
        }
    }
    if !(first > 0.0) {
        return Err(Error::Design(format!("the string's resistance at code {UNTRIMMED_CODE} is {first} kohm")));
    }
    Ok(first * 1e3)
}

fn error_of(full_scale_ma: f64) -> f64 {
    full_scale_ma / FULL_SCALE_MA - 1.0
}

/// The trim from the spreads: the step from the held code's drift, geometric taps, and a range
/// of 15 steps centred on the process spread's mean.
pub fn design(inputs: &Inputs) -> Result<Trim> {
    let used_ohm = used_string(inputs)?;
    if inputs.held.is_empty() {
        return Err(Error::Design("the held-code table has no cases".into()));
    }
    if inputs.held.iter().any(|case| !case.pct.is_finite()) {
        return Err(Error::Parse("the held-code table holds a value that is not a number".into()));
    }
    let (low, high) = extent(&inputs.held.iter().map(|case| case.pct / 100.0).collect::<Vec<_>>());
    let named = |value: f64| {
        let case = inputs.held.iter().find(|case| case.pct / 100.0 == value).expect("an extent is one of the values");
        format!("{} {}", case.corner, case.case)
    };
    let band = (named(low), named(high));
    distinct(inputs.process.iter().map(|s| u64::from(s.sample)), "process sample")?;
    distinct(inputs.process.iter().map(|s| s.seed), "process seed")?;
    distinct(inputs.mismatch.iter().map(|s| u64::from(s.sample)), "mismatch sample")?;
    let aim = -(low + high) / 2.0;
    let drift = (high - low) / 2.0;
    let budget = LIMIT - SEARCH_ERROR - drift;
    if budget <= 0.0 {
        return Err(Error::Design(format!(
            "the held code drifts {:.3} % either way, which leaves no step within {:.1} % after the search's {:.1} %",
            drift * 100.0,
            LIMIT * 100.0,
            SEARCH_ERROR * 100.0
        )));
    }
    let errors: Vec<f64> = inputs.process.iter().map(|s| error_of(s.full_scale_ma)).collect();
    let process = spread(&errors, "process")?;
    let mismatch_errors: Vec<f64> = inputs.mismatch.iter().map(|s| error_of(s.full_scale_ma)).collect();
    let mismatch = spread(&mismatch_errors, "mismatch")?;
    let ptat_total = PTAT_COPIES * PTAT_A;
    let untrimmed = VREF_V / used_ohm + ptat_total;
    let ptat_shares: Vec<f64> = inputs.process.iter().map(|s| PTAT_COPIES * s.ptat_ua * 1e-6 / untrimmed).collect();
    let ptat = spread(&ptat_shares, "PTAT")?;
    let resistances: Vec<f64> = inputs.process.iter().map(|s| s.resistor_kohm).collect();
    let resistor = spread(&resistances, "resistor")?;

    // the largest step the budget allows, rounded down to 0.01 %. The PTAT current flows through a
    // res_high_po of the same sheet, so it follows the string over process and every step stays
    // the same fraction of the current in every sample.
    let centre = untrimmed * (1.0 + aim) / (1.0 + process.mean);
    let half = (CODES - 1) as f64 / 2.0;
    let step = (2.0 * budget * 1e4).floor() / 1e4;

    // the centre, between codes 7 and 8, corrects the process mean onto the aim
    let currents: Vec<f64> = (0..CODES).map(|code| centre * (1.0 + step).powf(code as f64 - half)).collect();
    if currents[0] <= ptat_total {
        return Err(Error::Design(format!(
            "code 0 would need {:.2} uA, no more than the PTAT current's {:.2} uA",
            currents[0] * 1e6,
            ptat_total * 1e6
        )));
    }
    let below: Vec<f64> = currents.iter().map(|current| VREF_V / (current - ptat_total)).collect();

    let mut trim = Trim {
        aim,
        drift,
        band,
        step,
        process,
        mismatch,
        ptat,
        resistor,
        currents,
        below,
        used_ohm,
        coverage: 0.0,
        coverage_normal: 0.0,
        covered: (0.0, 0.0),
    };

    // what the range must hold
    let corrections = trim.corrections();
    let (least, most) = (corrections[0], corrections[CODES - 1]);
    for corner in &inputs.corners {
        let needed = (1.0 + aim) / (1.0 + error_of(corner.full_scale_ma));
        if !(least..=most).contains(&needed) {
            return Err(Error::Design(format!(
                "the range of {:+.2} to {:+.2} % about the process mean does not reach the mean error at {} ({:+.2} %)",
                trim.range().0 * 100.0,
                trim.range().1 * 100.0,
                corner.corner,
                error_of(corner.full_scale_ma) * 100.0
            )));
        }
    }
    let reach = trim.range().1.min(-trim.range().0);
    for (what, sigma) in [("mismatch", mismatch.sigma), ("PTAT", ptat.sigma)] {
        if SIGMAS * sigma > reach {
            return Err(Error::Design(format!(
                "4 sigma of the {what} spread ({:.2} %) is wider than the range's {:.2} % either way",
                SIGMAS * sigma * 100.0,
                reach * 100.0
            )));
        }
    }

    // a part is trimmed within the budget if its error lies where the end codes, less or more the
    // budget, still reach; the steps leave no gap between
    let low_error = (1.0 + aim) * (1.0 - trim.budget()) / most - 1.0;
    let high_error = (1.0 + aim) * (1.0 + trim.budget()) / least - 1.0;
    trim.covered = (low_error, high_error);
    trim.coverage = errors.iter().filter(|error| (low_error..=high_error).contains(*error)).count() as f64 / errors.len() as f64;
    trim.coverage_normal =
        normal_cdf((high_error - process.mean) / process.sigma) - normal_cdf((low_error - process.mean) / process.sigma);
    Ok(trim)
}

/// The residual of a part with untrimmed error `error` at its best code, against the aim.
pub fn residual(trim: &Trim, error: f64) -> f64 {
    trim.corrections()
        .iter()
        .map(|correction| (1.0 + error) * correction / (1.0 + trim.aim) - 1.0)
        .fold(f64::INFINITY, |best, value| if value.abs() < best.abs() { value } else { best })
}

/// design/trim.toml: the figures of the trim, and the string's segment lengths that `bigsteer
/// cells` types into the reference.
pub fn toml_text(trim: &Trim, fit: &ResistorFit, notes: &[String]) -> Result<String> {
    let (down, up) = trim.range();
    let mut chunk = TomlChunk::new(notes);
    chunk
        .table("trim")
        .number("step_pct", trim.step * 100.0, 2)
        .number("range_low_pct", down * 100.0, 2)
        .number("range_high_pct", up * 100.0, 2)
        .number("centre_pct", -trim.process.mean * 100.0, 2)
        .number("aim_pct", trim.aim * 100.0, 3)
        .number("drift_pct", trim.drift * 100.0, 3)
        .number("coverage", trim.coverage, 3)
        .number("coverage_normal", trim.coverage_normal, 3)
        .number("process_mean_pct", trim.process.mean * 100.0, 2)
        .number("process_sigma_pct", trim.process.sigma * 100.0, 2)
        .number("mismatch_sigma_pct", trim.mismatch.sigma * 100.0, 3)
        .number("ptat_sigma_pct", trim.ptat.sigma * 100.0, 3)
        .number("resistor_sigma_pct", trim.resistor.sigma / trim.resistor.mean * 100.0, 2)
        .number("code0_ua", trim.currents[0] * 1e6, 3)
        .number("code15_ua", trim.currents[CODES - 1] * 1e6, 3)
        .number("base_kohm", trim.base() * 1e-3, 3)
        .number("base_l", fit.length_um(trim.base() / BASE_PARTS), 2);
    let segments = trim.segments();
    let mean = segments.iter().sum::<f64>() / segments.len() as f64;
    // the mean segment, for the held-code bench's copy of one segment
    chunk.number("segment_ohm", mean, 1).number("segment_l", fit.length_um(mean), 2);
    for (index, segment) in segments.iter().enumerate() {
        chunk.number(&format!("segment{index}_ohm"), *segment, 1);
    }
    for (index, segment) in trim.segments().iter().enumerate() {
        let length = fit.length_um(*segment);
        if length <= 0.0 {
            return Err(Error::Design(format!("segment {index} of {segment:.1} ohm is shorter than the device's ends")));
        }
        chunk.number(&format!("segment{index}_l"), length, 2);
    }
    chunk.finish()
}

// the untrimmed full-scale bench

const LINES: usize = 7;
const BIAS_LINES: usize = 8;

/// Sources and instances of the full-scale bench: the reference and the matrix at code 63, trim
/// code 8, with every row and column line high. CLK stays low, where the cell latches are
/// transparent, so the operating point has one solution without nodesets.
fn fullscale_body() -> String {
    let rows: Vec<String> = (0..LINES).map(|_| "on".to_string()).collect();
    let biases: Vec<String> = (0..BIAS_LINES).map(|line| format!("vbc{line}")).collect();
    let mut text = String::new();
    crate::measure::held_sources(&mut text, "");
    text.push_str("von on 0 {vdd}\nvclk clk 0 0\n\n");
    text.push_str(&format!("xref vdd 0 0 vref trim0 trim1 trim2 trim3 {} vsc vlim reference\n", biases.join(" ")));
    text.push_str(&format!(
        "xmatrix vdd 0 {} {} clk vlim vsc {} iout ioutb matrix\n",
        rows.join(" "),
        rows.join(" "),
        biases.join(" ")
    ));
    text
}

/// benches/fullscale.sp, which signoff runs on the extracted cells.
pub fn fullscale_deck() -> String {
    format!(
        "bigsteer full-scale bench: the reference and the matrix at code 63, untrimmed at trim code 8\n\
         * written by bigsteer bench fullscale\n\n{}\n.options klu\n\n.control\nop\n\
         let full_scale_ma = -i(vsense) * 1e3\nprint full_scale_ma\n.endc\n.end\n",
        fullscale_body()
    )
}

/// One sample of the kit's process-and-mismatch Monte Carlo (the mc section of the combined model
/// library, whose continuous models take the schematic's wide devices) on the schematic netlists, with the
/// PTAT current read from its two copies into the mirror's input and a copy of a base resistor
/// of the string for the resistor's own spread.
pub fn process_deck(seed: u64, lib: &Path, netlists: &[PathBuf], base_l: f64) -> String {
    let mut text = format!(
        "bigsteer full-scale spread: process and mismatch sample with seed {seed}\n* written by bigsteer bench spread\n\n"
    );
    text.push_str(&format!(".lib {} mc\n.param MC_MM_SWITCH=1\n", lib.display()));
    // one draw for the whole part: ngspice draws a random function in a .param again at every use
    let sheet = SHEET_OHM * (1.0 + SHEET_SIGMA * crate::size::Random::new(seed).normal());
    text.push_str(
        "* the library gives res_high_po's sheet a process term of GAUSS(0, 0.035, 1), a relative spread\n\
         * of a zero nominal, which is always zero; the sheet is drawn here with that 3.5 % sigma, once\n\
         * for the part. ngspice keeps the library's value over a later .param of a plain number, but\n\
         * not over one that holds a random function, hence the zero random term.\n",
    );
    text.push_str(&format!(
        ".param sw_sky130_fd_pr__res_high_po_rs = {{{sheet:.4} + 0 * AGAUSS(0, 1, 1)}}\n.option seed={seed} klu\n"
    ));
    text.push_str(".temp 27\n.param vdd=1.5\n");
    for netlist in netlists {
        text.push_str(&format!(".include {}\n", netlist.display()));
    }
    text.push('\n');
    text.push_str(&fullscale_body());
    text.push_str(&format!("\nvrc rc 0 0.25\nxrc rc 0 0 {STRING_DEVICE} l={base_l}\n\n"));
    let ptat: Vec<String> =
        (0..2).map(|copy| format!("@m.xref.xm3_{copy}.msky130_fd_pr__nfet_01v8_lvt[id]")).collect();
    text.push_str(&format!(
        ".control\nop\nlet full_scale_ma = -i(vsense) * 1e3\nlet ptat_ua = ({}) / 2 * 1e6\n\
         let resistor_kohm = -0.25 / i(vrc) * 1e-3\nprint full_scale_ma ptat_ua resistor_kohm\n.endc\n.end\n",
        ptat.join(" + ")
    ));
    text
}

// res_high_po's sheet resistance and its process sigma in the combined library
const SHEET_OHM: f64 = 325.0;
const SHEET_SIGMA: f64 = 0.035;

const SCHEMATICS: [&str; 5] = ["unit_cell", "dummy_cell", "bias_cell", "matrix", "reference"];
const HELD_CASES: [&str; 8] = ["cold", "hot", "low", "high", "cold_low", "cold_high", "hot_low", "hot_high"];

/// `bigsteer bench fullscale [--out benches]` and `bigsteer bench spread [--seeds 200] [--out
/// build/spread/process]`: the signoff bench, and one run folder a process sample with seeds 1 to N.
pub fn bench(args: &[String]) -> Result<()> {
    match args.first().map(String::as_str) {
        Some("fullscale") => {
            let paths = path_options(&args[1..], &[("--out", "benches")])?;
            write_text(&paths[0].join("fullscale.sp"), &fullscale_deck())
        }
        Some("spread") => {
            let paths = path_options(&args[1..], &[("--seeds", "200"), ("--out", "build/spread/process")])?;
            let seeds: u64 = paths[0]
                .to_string_lossy()
                .parse()
                .ok()
                .filter(|count| *count > 1)
                .ok_or_else(|| Error::Usage(format!("--seeds wants a count above 1, not {}", paths[0].display())))?;
            let (sizes, _) = crate::cells::sizes_with_trim(Path::new("design/sizes.toml"), Path::new("design/trim.toml"))?;
            let base_l = *sizes.get("trim.base_l").ok_or_else(|| Error::Parse("no trim.base_l in the sizes".into()))?;
            let lib = crate::spice::combined_lib()?;
            let here = std::env::current_dir().map_err(|e| Error::Io(format!("current folder: {e}")))?;
            let netlists: Vec<PathBuf> = SCHEMATICS.iter().map(|cell| here.join(format!("netlist/{cell}.spice"))).collect();
            for seed in 1..=seeds {
                write_text(&paths[1].join(format!("sample_{seed}/run.sp")), &process_deck(seed, &lib, &netlists, base_l))?;
            }
            Ok(())
        }
        _ => Err(Error::Usage("usage: bigsteer bench linearity|fullscale|spread [--seeds N] [--out FOLDER]".into())),
    }
}

/// One row of signoff's spec/values.csv.
#[derive(Debug, Deserialize)]
struct Value {
    row: String,
    #[serde(rename = "where")]
    place: String,
    value: f64,
    #[allow(dead_code)]
    unit: String,
    #[allow(dead_code)]
    netlist: String,
}

fn rows_of<'a>(values: &'a [Value], row: &str) -> impl Iterator<Item = &'a Value> + 'a {
    let row = row.to_string();
    values.iter().filter(move |value| value.row == row)
}

/// A figure that a run printed into its run.log as "name = number".
fn printed(run: &Path, name: &str) -> Result<f64> {
    let log = run.join("run.log");
    crate::spice::values(&crate::files::read_text(&log)?)
        .get(name)
        .copied()
        .filter(|value| value.is_finite())
        .ok_or_else(|| Error::Spice(format!("{} printed no {name}", log.display())))
}

/// `bigsteer spread [--process build/spread/process] [--signoff build/spread] [--out design]`:
/// the sample figures of the process runs and of signoff's runs at tt (with its mismatch
/// samples), ss and ff, as the CSV files that `bigsteer trim` reads.
pub fn collect(args: &[String]) -> Result<()> {
    let paths = path_options(args, &[("--process", "build/spread/process"), ("--signoff", "build/spread"), ("--out", "design")])?;
    let (process_folder, signoff_folder, out) = (&paths[0], &paths[1], &paths[2]);
    let (sizes, source) = crate::cells::sizes_with_trim(Path::new("design/sizes.toml"), Path::new("design/trim.toml"))?;
    let string_kohm = crate::cells::string_below(&sizes, UNTRIMMED_CODE)? * 1e-3;
    let string = format!("{string_kohm:.4}");

    let mut process = Vec::new();
    let mut count = 0;
    while process_folder.join(format!("sample_{}", count + 1)).is_dir() {
        count += 1;
        let run = process_folder.join(format!("sample_{count}"));
        process.push(vec![
            count.to_string(),
            count.to_string(),
            format!("{:.6}", printed(&run, "full_scale_ma")?),
            format!("{:.5}", printed(&run, "ptat_ua")?),
            format!("{:.5}", printed(&run, "resistor_kohm")?),
            string.clone(),
        ]);
    }
    if count < 2 {
        return Err(Error::Io(format!("{} holds {count} process samples", process_folder.display())));
    }

    let mut mismatch = Vec::new();
    let mut corners = Vec::new();
    let mut held = Vec::new();
    let header = ["row", "where", "value", "unit", "netlist"];
    for corner in ["tt", "ss", "ff"] {
        let runs = signoff_folder.join(format!("fullscale_{corner}/spec/fullscale"));
        corners.push(vec![corner.to_string(), format!("{:.6}", printed(&runs.join(corner), "full_scale_ma")?), string.clone()]);
        if corner == "tt" {
            let mut sample = 1;
            while runs.join(format!("tt_sample_{sample}")).is_dir() {
                let value = printed(&runs.join(format!("tt_sample_{sample}")), "full_scale_ma")?;
                mismatch.push(vec![sample.to_string(), format!("{value:.6}"), string.clone()]);
                sample += 1;
            }
        }
        let path = signoff_folder.join(format!("held_{corner}/spec/values.csv"));
        let values: Vec<Value> = read_csv(&path, &header)?;
        for case in HELD_CASES {
            let value = rows_of(&values, &format!("ref_held_{case}"))
                .find(|value| value.place == corner)
                .ok_or_else(|| Error::Parse(format!("{} has no ref_held_{case} at {corner}", path.display())))?;
            held.push(vec![corner.to_string(), case.to_string(), format!("{:.4}", value.value)]);
        }
    }
    if mismatch.len() < 2 {
        return Err(Error::Parse(format!("{} holds {} mismatch samples", signoff_folder.join("fullscale_tt").display(), mismatch.len())));
    }

    let made = format!("the string of {source}, {string_kohm:.4} kohm below tap {UNTRIMMED_CODE}");
    let files = [
        ("spread_process.csv", format!("written by bigsteer spread from make spread: ngspice on the schematic netlists, the combined library's mc section with MC_MM_SWITCH=1 and res_high_po's sheet drawn by the tool with 3.5 % sigma, seeds 1 to {count}, {made}"), &PROCESS_HEADER[..], process),
        ("spread_mismatch.csv", format!("written by bigsteer spread from make spread: signoff sim signoff/dac6.toml fullscale --corner tt, its fixed-seed mismatch samples, {made}"), &MISMATCH_HEADER[..], mismatch),
        ("spread_corners.csv", format!("written by bigsteer spread from make spread: signoff sim signoff/dac6.toml fullscale at tt, ss and ff, {made}"), &CORNER_HEADER[..], corners),
        ("held.csv", "written by bigsteer spread from make spread: signoff sim signoff/dac6.toml held at tt, ss and ff".to_string(), &HELD_HEADER[..], held),
    ];
    for (name, comment, header, rows) in files {
        write_text(&out.join(name), &crate::files::csv_text(&comment, header, &rows)?)?;
    }
    println!("{count} process samples, string {string_kohm:.4} kohm below tap {UNTRIMMED_CODE}");
    Ok(())
}

pub fn read_inputs(paths: &[PathBuf]) -> Result<Inputs> {
    Ok(Inputs {
        process: read_csv(&paths[0], &PROCESS_HEADER)?,
        mismatch: read_csv(&paths[1], &MISMATCH_HEADER)?,
        corners: read_csv(&paths[2], &CORNER_HEADER)?,
        held: read_csv(&paths[3], &HELD_HEADER)?,
    })
}

/// `bigsteer trim [--process F] [--mismatch F] [--corners F] [--held F] [--out design/trim.toml]`
pub fn run(args: &[String]) -> Result<()> {
    let paths = path_options(
        args,
        &[
            ("--process", "design/spread_process.csv"),
            ("--mismatch", "design/spread_mismatch.csv"),
            ("--corners", "design/spread_corners.csv"),
            ("--held", "design/held.csv"),
            ("--out", "design/trim.toml"),
        ],
    )?;
    let inputs = read_inputs(&paths)?;
    let trim = design(&inputs)?;
    for corner in &inputs.corners {
        println!(
            "{}: untrimmed {:+.2} %, trimmed {:+.3} % against the aim",
            corner.corner,
            error_of(corner.full_scale_ma) * 100.0,
            residual(&trim, error_of(corner.full_scale_ma)) * 100.0
        );
    }
    let fit = crate::size::resistor_fit(STRING_DEVICE, Path::new(RUN_BASE))?;
    let names: Vec<String> = paths[..4].iter().map(|path| path.display().to_string()).collect();
    let notes = vec![
        format!("written by bigsteer trim from {}", names.join(", ")),
        format!(
            "the search aims at the middle of the held code's drift band, from {} to {} (aim_pct), so the drift is half the band",
            trim.band.0, trim.band.1
        ),
    ];
    write_text(&paths[4], &toml_text(&trim, &fit, &notes)?)?;
    println!(
        "step {:.2} %, range {:+.2} to {:+.2} %, aim {:+.3} %, drift {:.3} %, coverage {:.3} ({:.3} if normal)",
        trim.step * 100.0,
        trim.range().0 * 100.0,
        trim.range().1 * 100.0,
        trim.aim * 100.0,
        trim.drift * 100.0,
        trim.coverage,
        trim.coverage_normal
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::size::Random;

    // the sizing default: base 17.143 kohm and seven segments of 338.6 ohm below tap 8
    const USED_KOHM: f64 = 17.143 + 7.0 * 0.3386;
    const FIT: ResistorFit = ResistorFit { short_ohm: 590.0, per_um: 118.0 };

    fn inputs(errors: &[f64], mismatch_sigma: f64, held: &[f64]) -> Inputs {
        let mut random = Random::new(7);
        let process = errors
            .iter()
            .enumerate()
            .map(|(index, error)| ProcessSample {
                sample: index as u32 + 1,
                seed: index as u64 + 1,
                full_scale_ma: FULL_SCALE_MA * (1.0 + error),
                ptat_ua: 2.25 * (1.0 + 0.01 * random.normal()),
                resistor_kohm: 10.0 * (1.0 - error),
                string_kohm: USED_KOHM,
            })
            .collect();
        let mismatch = (0..40)
            .map(|index| MismatchSample {
                sample: index + 1,
                full_scale_ma: FULL_SCALE_MA * (1.0 + mismatch_sigma * random.normal()),
                string_kohm: USED_KOHM,
            })
            .collect();
        let corners = [("tt", 0.0), ("ss", -0.03), ("ff", 0.03)]
            .iter()
            .map(|(corner, error)| CornerMean {
                corner: corner.to_string(),
                full_scale_ma: FULL_SCALE_MA * (1.0 + error),
                string_kohm: USED_KOHM,
            })
            .collect();
        let held = held
            .iter()
            .enumerate()
            .map(|(index, pct)| HeldCase { corner: "tt".into(), case: format!("case{index}"), pct: *pct })
            .collect();
        Inputs { process, mismatch, corners, held }
    }

    fn normal_errors(count: usize, mean: f64, sigma: f64) -> Vec<f64> {
        let mut random = Random::new(11);
        (0..count).map(|_| mean + sigma * random.normal()).collect()
    }

    #[test]
    fn normal_cdf_matches_tabulated_values() {
        for (x, expected) in [(0.0, 0.5), (1.0, 0.841_345), (-1.0, 0.158_655), (2.5, 0.993_790)] {
            assert!((normal_cdf(x) - expected).abs() < 1e-6, "{x}: {}", normal_cdf(x));
        }
    }

    #[test]
    fn extent_finds_least_and_greatest_in_either_order() {
        assert_eq!(extent(&[0.06, -0.48, 0.01]), (-0.48, 0.06));
        assert_eq!(extent(&[-0.48, 0.01, 0.06]), (-0.48, 0.06));
    }

    #[test]
    fn the_band_aims_at_its_middle_in_either_order() {
        let errors = normal_errors(200, 0.0, 0.03);
        let forward = design(&inputs(&errors, 0.002, &[-0.48, 0.06])).unwrap();
        let backward = design(&inputs(&errors, 0.002, &[0.06, -0.48])).unwrap();
        assert!((forward.aim - 0.0021).abs() < 1e-12 && (forward.drift - 0.0027).abs() < 1e-12);
        assert_eq!(forward.step, backward.step);
        assert!((forward.aim - backward.aim).abs() < 1e-15);
    }

    #[test]
    fn the_largest_step_of_the_string_stays_within_its_bound() {
        let errors = normal_errors(200, 0.01, 0.04);
        for held in [[-0.48, 0.06], [0.06, -0.48], [-0.2, 0.2]] {
            let trim = design(&inputs(&errors, 0.002, &held)).unwrap();
            // the currents that the string's own resistances give, with the PTAT current
            let ptat = PTAT_COPIES * PTAT_A;
            let currents: Vec<f64> = trim.below.iter().map(|below| VREF_V / below + ptat).collect();
            let steps: Vec<f64> = currents.windows(2).map(|pair| pair[1] / pair[0] - 1.0).collect();
            let largest = steps.iter().fold(0.0_f64, |most, step| most.max(*step));
            assert!(largest <= 2.0 * trim.budget() + 1e-12, "{largest} against {}", 2.0 * trim.budget());
            assert!(largest > 2.0 * trim.budget() - 1e-4 - 1e-12, "the step is further below its bound than the rounding");
            assert!(steps.iter().all(|step| (step - trim.step).abs() < 1e-12), "the taps are not geometric");
        }
    }

    #[test]
    fn a_drift_just_past_the_budget_is_refused() {
        let errors = normal_errors(200, 0.0, 0.03);
        // just inside, the step is tiny and the range may fail, but not for want of a step
        if let Err(Error::Design(text)) = design(&inputs(&errors, 0.002, &[-0.899, 0.899])) {
            assert!(!text.contains("no step"), "{text}");
        }
        let refused = design(&inputs(&errors, 0.002, &[-0.901, 0.901]));
        assert!(matches!(refused, Err(Error::Design(ref text)) if text.contains("no step")), "{:?}", refused.err());
    }

    #[test]
    fn a_mismatch_spread_just_wider_than_the_range_is_refused() {
        let errors = normal_errors(200, 0.0, 0.03);
        let trim = design(&inputs(&errors, 0.002, &[-0.48, 0.06])).unwrap();
        let reach = trim.range().1.min(-trim.range().0);
        let sigma_of = |given: &Inputs| spread(&given.mismatch.iter().map(|s| error_of(s.full_scale_ma)).collect::<Vec<_>>(), "m").unwrap().sigma;
        // scale the same draws so that four sigma lands just inside and just outside the range
        let unit = sigma_of(&inputs(&errors, 0.01, &[-0.48, 0.06])) / 0.01;
        let inside = inputs(&errors, reach / 4.0 / unit * 0.999, &[-0.48, 0.06]);
        let outside = inputs(&errors, reach / 4.0 / unit * 1.001, &[-0.48, 0.06]);
        assert!(design(&inside).is_ok());
        assert!(matches!(design(&outside), Err(Error::Design(ref text)) if text.contains("mismatch")));
    }

    #[test]
    fn a_corner_beyond_the_range_is_refused() {
        let errors = normal_errors(200, 0.0, 0.03);
        let mut given = inputs(&errors, 0.002, &[-0.48, 0.06]);
        let trim = design(&given).unwrap();
        assert_eq!(trim.used_ohm, USED_KOHM * 1e3);
        let corrections = trim.corrections();
        // the error that code 15 just corrects onto the aim, and just beyond it
        let edge = (1.0 + trim.aim) / corrections[CODES - 1] - 1.0;
        given.corners[1].full_scale_ma = FULL_SCALE_MA * (1.0 + edge + 1e-4);
        assert!(design(&given).is_ok());
        given.corners[1].full_scale_ma = FULL_SCALE_MA * (1.0 + edge - 1e-4);
        assert!(matches!(design(&given), Err(Error::Design(ref text)) if text.contains("at ss")));
    }

    #[test]
    fn spreads_made_with_different_strings_are_refused() {
        let errors = normal_errors(20, 0.0, 0.03);
        let mut given = inputs(&errors, 0.002, &[-0.48, 0.06]);
        given.mismatch[3].string_kohm *= 1.01;
        assert!(design(&given).is_err());
    }

    #[test]
    fn a_sample_given_twice_is_refused() {
        let errors = normal_errors(20, 0.0, 0.03);
        let mut given = inputs(&errors, 0.002, &[-0.48, 0.06]);
        given.process[5].sample = 3;
        assert!(matches!(design(&given), Err(Error::Parse(ref text)) if text.contains("twice")));
    }

    #[test]
    fn coverage_agrees_with_the_normal_estimate() {
        // 2000 draws of mean +1 % and sigma 3.8 %: counted and normal coverage within 0.02
        let errors = normal_errors(2000, 0.01, 0.038);
        let trim = design(&inputs(&errors, 0.002, &[-0.48, 0.06])).unwrap();
        assert!((trim.coverage - trim.coverage_normal).abs() < 0.02, "{} against {}", trim.coverage, trim.coverage_normal);
        // by hand: the covered band about the mean, over sigma, through the tabulated function
        let (low, high) = trim.covered;
        let hand = normal_cdf((high - 0.01) / 0.038) - normal_cdf((low - 0.01) / 0.038);
        assert!((trim.coverage - hand).abs() < 0.03, "{} against {hand}", trim.coverage);
        assert!(trim.coverage > 0.5 && trim.coverage < 1.0);
    }

    #[test]
    fn every_covered_part_trims_within_the_budget() {
        let errors = normal_errors(500, 0.0, 0.04);
        let trim = design(&inputs(&errors, 0.002, &[-0.48, 0.06])).unwrap();
        for error in &errors {
            let inside = (trim.covered.0..=trim.covered.1).contains(error);
            let left = residual(&trim, *error).abs();
            assert_eq!(inside, left <= trim.budget() + 1e-12, "error {error}: residual {left}");
        }
        // the process mean lands within half a step of the aim
        assert!(residual(&trim, trim.process.mean).abs() <= trim.step / 2.0 + 1e-12);
    }

    #[test]
    fn the_string_falls_from_t0_to_the_base() {
        let errors = normal_errors(200, 0.0, 0.03);
        let trim = design(&inputs(&errors, 0.002, &[-0.48, 0.06])).unwrap();
        assert!(trim.segments().iter().all(|segment| *segment > 0.0));
        assert!((trim.segments().iter().sum::<f64>() + trim.base() - trim.below[0]).abs() < 1e-6);
        let text = toml_text(&trim, &FIT, &["test".into()]).unwrap();
        assert!(text.contains("segment14_l = ") && text.contains("base_l = "));
    }

    #[test]
    fn printed_figures_must_be_there_and_be_numbers() {
        let folder = std::env::temp_dir().join(format!("bigsteer_printed_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("run.log"), "Circuit: x\nfull_scale_ma = 1.254087e+00\nptat_ua = nan\n").unwrap();
        assert_eq!(printed(&folder, "full_scale_ma").unwrap(), 1.254087);
        assert!(printed(&folder, "ptat_ua").is_err(), "a value that is not a number was taken");
        assert!(printed(&folder, "resistor_kohm").is_err(), "a figure that was not printed was taken");
        assert!(printed(&folder.join("none"), "full_scale_ma").is_err(), "a missing log was read");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn missing_empty_and_garbled_spread_files_fail() {
        let folder = std::env::temp_dir().join(format!("bigsteer_trim_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let good = [
            ("process.csv", "sample,seed,full_scale_ma,ptat_ua,resistor_kohm,string_kohm\n1,1,1.26,2.25,10,19.5\n2,2,1.27,2.25,10,19.5\n"),
            ("mismatch.csv", "sample,full_scale_ma,string_kohm\n1,1.26,19.5\n2,1.261,19.5\n"),
            ("corners.csv", "corner,full_scale_ma,string_kohm\ntt,1.26,19.5\n"),
            ("held.csv", "corner,case,pct\ntt,cold,-0.2\n"),
        ];
        let paths: Vec<PathBuf> = good.iter().map(|(name, _)| folder.join(name)).collect();
        let write_all = || {
            for ((_, text), path) in good.iter().zip(&paths) {
                std::fs::write(path, text).unwrap();
            }
        };
        write_all();
        assert!(read_inputs(&paths).is_ok());
        let broken = [
            None,
            Some(""),
            Some("sample,seed,full_scale_ma,ptat_ua,resistor_kohm,string_kohm\n"),
            Some("sample,seed,full_scale,ptat_ua,resistor_kohm,string_kohm\n1,1,1.26,2.25,10,19.5\n"),
            Some("sample,seed,full_scale_ma,ptat_ua,resistor_kohm,string_kohm\n1,1,high,2.25,10,19.5\n"),
            Some("sample,seed,full_scale_ma,ptat_ua,resistor_kohm,string_kohm\n1,1,1.26,2.25\n"),
        ];
        for (index, text) in broken.iter().enumerate() {
            write_all();
            match text {
                None => std::fs::remove_file(&paths[0]).unwrap(),
                Some(text) => std::fs::write(&paths[0], text).unwrap(),
            }
            assert!(read_inputs(&paths).is_err(), "broken process file {index} was read");
        }
        write_all();
        std::fs::write(&paths[3], "corner,case,pct\ntt,cold,nan\n").unwrap();
        let inputs = read_inputs(&paths).unwrap();
        assert!(design(&inputs).is_err(), "a held value that is not a number was used");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
