use crate::cells::parse_number;
use crate::error::{Error, Result};
use crate::files::{read_toml, TomlChunk};
use crate::spice;
use crate::gmid::{self, crossing, Point};
use crate::tables;
use serde::Deserialize;
use std::path::{Path, PathBuf};

const CELLS: usize = 63;
const ROW_CELLS: usize = 8;
const ROWS: usize = 8;

pub struct Options {
    pub tables: PathBuf,
    pub limits: PathBuf,
    pub out: PathBuf,
    pub current_a: f64,
    pub source_vov_v: f64,
    pub cascode_vdsat_v: f64,
    pub switch_vdsat_v: f64,
    pub bias_drop_v: f64,
    pub mirror_gm_id: f64,
    pub sigma_unit_max: f64,
    pub sigma_row_max: f64,
    pub min_yield: f64,
    pub switch_w_max_um: f64,
    pub cascode_w_max_um: f64,
    pub sets: usize,
    pub seed: u64,
}

impl Default for Options {
    fn default() -> Self {
        Options {
            tables: PathBuf::from("design/tables"),
            limits: PathBuf::from("signoff/dac6.limits.toml"),
            out: PathBuf::from("design/sizes.toml"),
            current_a: 20e-6,
            source_vov_v: 0.3,
            cascode_vdsat_v: 0.1,
            switch_vdsat_v: 0.1,
            bias_drop_v: 0.24,
            mirror_gm_id: 10.0,
            sigma_unit_max: 0.008,
            sigma_row_max: 0.01,
            min_yield: 0.9,
            switch_w_max_um: 4.0,
            cascode_w_max_um: 8.0,
            sets: 400,
            seed: 1,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limits {
    pub inl_lsb: f64,
    pub dnl_lsb: f64,
    pub samples: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub w_um: f64,
    pub l_um: f64,
    pub vgs_v: f64,
    pub vdsat_v: f64,
    pub gm_id_per_v: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    pub yield_fraction: f64,
    pub sets: usize,
    pub worst_inl_median: f64,
    pub worst_inl_p90: f64,
    pub worst_dnl_median: f64,
}

pub fn run(args: &[String]) -> Result<()> {
    if args.first().map(String::as_str) != Some("unit") {
        return Err(Error::Usage("usage: bigsteer size unit [--tables DIR] [--limits FILE] [--out FILE] [--sets N] [--sigma-row F] [--source-vov V]".into()));
    }
    let mut options = Options::default();
    let mut rest = args[1..].iter();
    while let Some(flag) = rest.next() {
        let value = rest
            .next()
            .ok_or_else(|| Error::Usage(format!("{flag} needs a value")))?;
        match flag.as_str() {
            "--tables" => options.tables = PathBuf::from(value),
            "--limits" => options.limits = PathBuf::from(value),
            "--out" => options.out = PathBuf::from(value),
            "--sets" => options.sets = parse_count(flag, value)?,
            "--sigma-row" => options.sigma_row_max = parse_number(flag, value)?,
            "--source-vov" => options.source_vov_v = parse_number(flag, value)?,
            _ => return Err(Error::Usage(format!("unknown option {flag}"))),
        }
    }
    let text = size_unit(&options)?;
    crate::cells::write_chunk(&options.out, &text)?;
    print!("{text}");
    Ok(())
}

fn parse_count(flag: &str, value: &str) -> Result<usize> {
    value
        .parse()
        .ok()
        .filter(|count| *count > 0)
        .ok_or_else(|| Error::Usage(format!("{flag} wants a positive count, not {value}")))
}

pub fn size_unit(options: &Options) -> Result<String> {
    let limits = read_limits(&options.limits)?;
    let nfet = gmid::load_table(&options.tables.join("nfet_01v8_lvt.csv"))?;
    let pfet = gmid::load_table(&options.tables.join("pfet_01v8_lvt.csv"))?;
    let native = gmid::load_table(&options.tables.join("nfet_03v3_nvt.csv"))?;
    let pelgrom = tables::load_pelgrom(&options.tables.join("pelgrom.csv"))?;
    let avt = |device: &str| {
        pelgrom
            .get(device)
            .copied()
            .ok_or_else(|| Error::Parse(format!("pelgrom.csv has no {device}")))
    };
    let avt_n = avt("nfet_01v8_lvt")?;
    let avt_p = avt("pfet_01v8_lvt")?;

    // current source
    let source = smallest_source(&nfet, options, avt_n)?;
    let sigma_unit = unit_sigma(&source, avt_n);

    // mirror output, from the row budget
    let sigma_mirror_max = (options.sigma_row_max.powi(2) - sigma_unit.powi(2)).max(0.0).sqrt();
    if sigma_mirror_max <= 0.0 {
        return Err(Error::Design(format!(
            "unit sigma {:.3} % leaves nothing of the {:.3} % row budget",
            100.0 * sigma_unit,
            100.0 * options.sigma_row_max
        )));
    }
    let mirror_area = (options.mirror_gm_id * avt_p * 1e-3 / sigma_mirror_max).powi(2) / 2.0;
    let mirror = mirror_output(&pfet, options, mirror_area)?;
    let sigma_mirror = mirror.gm_id_per_v * avt_p * 1e-3 / (2.0 * mirror.w_um * mirror.l_um).sqrt();
    let sigma_row = (sigma_unit.powi(2) + sigma_mirror.powi(2)).sqrt();

    // other stack devices
    let cascode = at_vdsat(&nfet, 0.5, options.cascode_vdsat_v, options.current_a, options.cascode_w_max_um, "source cascode")?;
    let switch = at_vdsat(&nfet, 0.35, options.switch_vdsat_v, options.current_a, options.switch_w_max_um, "switch")?;
    let switch_cascode = at_vdsat(&native, 0.5, options.switch_vdsat_v, options.current_a, options.switch_w_max_um, "switch cascode")?;
    let resistor_l = resistor_length(options.bias_drop_v / options.current_a, Path::new("build/size"))?;

    let prediction = predict(sigma_unit, sigma_row, &limits, options.sets, options.seed);
    judge(&prediction, options.min_yield)?;

    let mut chunk = TomlChunk::new(&[
        format!("written by bigsteer size unit from {} and {}", options.tables.display(), options.limits.display()),
        "sizes in um, sigmas of the current as fractions".to_string(),
    ]);
    for (name, device) in [("source", &source), ("cascode", &cascode), ("switch", &switch), ("switch_cascode", &switch_cascode)] {
        chunk
            .table(name)
            .number("w", device.w_um, 2)
            .number("l", device.l_um, 2)
            .number("vgs", device.vgs_v, 3)
            .number("vdsat", device.vdsat_v, 3)
            .number("gm_id", device.gm_id_per_v, 2);
    }
    chunk.table("bias_resistor").number("w", 0.35, 2).number("l", resistor_l, 1);
    chunk
        .table("mirror_output")
        .number("w", mirror.w_um, 2)
        .number("l", mirror.l_um, 2)
        .number("vgs", mirror.vgs_v, 3)
        .number("vdsat", mirror.vdsat_v, 3)
        .number("gm_id", mirror.gm_id_per_v, 2)
        .number("area", mirror.w_um * mirror.l_um, 1)
        .number("needed_area", mirror_area, 1);
    chunk
        .table("mismatch")
        .number("avt_nfet_mv_um", avt_n, 3)
        .number("avt_pfet_mv_um", avt_p, 3)
        .number("sigma_unit", sigma_unit, 5)
        .number("sigma_mirror", sigma_mirror, 5)
        .number("sigma_row", sigma_row, 5);
    chunk
        .table("prediction")
        .number("samples", limits.samples as f64, 0)
        .number("sets", prediction.sets as f64, 0)
        .number("yield", prediction.yield_fraction, 4)
        .number("worst_inl_median_lsb", prediction.worst_inl_median, 4)
        .number("worst_inl_p90_lsb", prediction.worst_inl_p90, 4)
        .number("worst_dnl_median_lsb", prediction.worst_dnl_median, 4);
    chunk.finish()
}

// specification limits

#[derive(Deserialize)]
struct LimitsFile {
    #[serde(default)]
    spec: Vec<Spec>,
}

#[derive(Deserialize)]
struct Spec {
    name: String,
    max: Option<f64>,
    samples: Option<i64>,
}

pub fn read_limits(path: &Path) -> Result<Limits> {
    let file: LimitsFile = read_toml(path)?;
    let row = |name: &str| {
        file.spec
            .iter()
            .find(|spec| spec.name == name)
            .ok_or_else(|| Error::Parse(format!("{}: no [[spec]] row {name}", path.display())))
    };
    let missing = |name: &str, key: &str| Error::Parse(format!("{}: no number for {key} of row {name}", path.display()));
    let inl = row("inl_mismatch")?;
    let dnl = row("dnl_mismatch")?;
    let samples = inl.samples.ok_or_else(|| missing("inl_mismatch", "samples"))?;
    if samples < 1 {
        return Err(Error::Parse(format!("{}: samples of inl_mismatch is {samples}", path.display())));
    }
    Ok(Limits {
        inl_lsb: inl.max.ok_or_else(|| missing("inl_mismatch", "max"))?,
        dnl_lsb: dnl.max.ok_or_else(|| missing("dnl_mismatch", "max"))?,
        samples: samples as usize,
    })
}

// device choice from the tables

fn saturated(points: &[Point], l_um: f64, vsb_v: f64) -> Vec<Point> {
    let vds = points
        .iter()
        .filter(|p| (p.l_um - l_um).abs() < 1e-6)
        .map(|p| p.vds_v)
        .fold(f64::NEG_INFINITY, f64::max);
    gmid::curve(points, l_um, vds, vsb_v)
}

fn lengths(points: &[Point]) -> Vec<f64> {
    let mut found: Vec<f64> = Vec::new();
    for point in points {
        if !found.iter().any(|l| (l - point.l_um).abs() < 1e-6) {
            found.push(point.l_um);
        }
    }
    found.sort_by(f64::total_cmp);
    found
}

fn width_for(current_a: f64, point: &Point) -> f64 {
    (current_a / point.id_per_w_a_um / 0.05).ceil() * 0.05
}

pub fn unit_sigma(source: &Device, avt_mv_um: f64) -> f64 {
    // A_VT is for the difference of a pair, so one device has 1 / sqrt(2) of it
    source.gm_id_per_v * avt_mv_um * 1e-3 / (2.0 * source.w_um * source.l_um).sqrt()
}

/// Devices at one operating target, at every table length and at 0.1 um steps between them, where
/// ID/W times L and the other figures are interpolated linearly in L.
fn candidates(points: &[Point], current_a: f64, target: f64, key: impl Fn(&Point) -> f64) -> Vec<Device> {
    let mut found: Vec<(f64, Point)> = Vec::new();
    for l_um in lengths(points) {
        if let Some(point) = crossing(&saturated(points, l_um, 0.0), target, &key) {
            found.push((l_um, point));
        }
    }
    let mut candidates = Vec::new();
    for pair in found.windows(2) {
        let ((l1, a), (l2, b)) = (&pair[0], &pair[1]);
        let steps = ((l2 - l1) / 0.1).round().max(1.0) as usize;
        for step in 0..steps {
            let l_um = ((l1 + (l2 - l1) * step as f64 / steps as f64) * 100.0).round() / 100.0;
            let t = (l_um - l1) / (l2 - l1);
            let mix = |x: f64, y: f64| x + t * (y - x);
            let point = Point {
                id_per_w_a_um: mix(a.id_per_w_a_um * l1, b.id_per_w_a_um * l2) / l_um,
                vgs_v: mix(a.vgs_v, b.vgs_v),
                gm_id_per_v: mix(a.gm_id_per_v, b.gm_id_per_v),
                vdsat_v: mix(a.vdsat_v, b.vdsat_v),
                ..a.clone()
            };
            candidates.push(Device {
                w_um: width_for(current_a, &point),
                l_um,
                vgs_v: point.vgs_v,
                vdsat_v: point.vdsat_v,
                gm_id_per_v: point.gm_id_per_v,
            });
        }
    }
    if let Some((l_um, point)) = found.last() {
        candidates.push(Device {
            w_um: width_for(current_a, point),
            l_um: *l_um,
            vgs_v: point.vgs_v,
            vdsat_v: point.vdsat_v,
            gm_id_per_v: point.gm_id_per_v,
        });
    }
    candidates
}

fn smallest_source(points: &[Point], options: &Options, avt_mv_um: f64) -> Result<Device> {
    candidates(points, options.current_a, options.source_vov_v, |p| p.vgs_v - p.vth_v)
        .into_iter()
        .filter(|device| unit_sigma(device, avt_mv_um) <= options.sigma_unit_max)
        .min_by(|a, b| (a.w_um * a.l_um).total_cmp(&(b.w_um * b.l_um)))
        .ok_or_else(|| {
            Error::Design(format!(
                "no source length gives {:.2} % sigma at {:.2} V overdrive",
                100.0 * options.sigma_unit_max,
                options.source_vov_v
            ))
        })
}

fn mirror_output(points: &[Point], options: &Options, area: f64) -> Result<Device> {
    candidates(points, options.current_a, options.mirror_gm_id, |p| p.gm_id_per_v)
        .into_iter()
        .filter(|device| device.w_um * device.l_um >= area)
        .min_by(|a, b| (a.w_um * a.l_um).total_cmp(&(b.w_um * b.l_um)))
        .ok_or_else(|| {
            Error::Design(format!(
                "no length in the pfet table gives a mirror output of {area:.0} um2 at gm/ID {}",
                options.mirror_gm_id
            ))
        })
}

/// A stack device at the V_dsat target, its width rounded up to 0.5 um (the finger grid of the
/// four-finger devices in the cell) and held to the width that the cell's floorplan holds.
fn at_vdsat(points: &[Point], l_um: f64, vdsat_v: f64, current_a: f64, w_max_um: f64, what: &str) -> Result<Device> {
    let vsb = points.iter().map(|p| p.vsb_v).fold(f64::NEG_INFINITY, f64::max);
    let curve = saturated(points, l_um, vsb);
    let point = crossing(&curve, vdsat_v, |p| p.vdsat_v)
        .ok_or_else(|| Error::Design(format!("the {what} table at L = {l_um} um never reaches V_dsat = {vdsat_v} V")))?;
    let w_um = ((current_a / point.id_per_w_a_um / 0.5).ceil() * 0.5).clamp(0.5, w_max_um);
    let point = crossing(&curve, current_a / w_um, |p| p.id_per_w_a_um)
        .ok_or_else(|| Error::Design(format!("the {what} table has no point at {} A/um", current_a / w_um)))?;
    Ok(Device { w_um, l_um, vgs_v: point.vgs_v, vdsat_v: point.vdsat_v, gm_id_per_v: point.gm_id_per_v })
}

/// Length of a res_high_po_0p35 of the given value at tt and 27 C, from two operating points.
pub fn resistor_length(ohms: f64, run_base: &Path) -> Result<f64> {
    Ok((resistor_fit("sky130_fd_pr__res_high_po_0p35", run_base)?.length_um(ohms) * 10.0).round() / 10.0)
}

/// Resistance against length of one res_high_po width at tt and 27 C, from two operating points.
pub struct ResistorFit {
    pub short_ohm: f64,
    pub per_um: f64,
}

impl ResistorFit {
    /// The length that gives `ohms`, from the fit through 5 and 15 um.
    pub fn length_um(&self, ohms: f64) -> f64 {
        5.0 + (ohms - self.short_ohm) / self.per_um
    }
}

pub fn resistor_fit(model: &str, run_base: &Path) -> Result<ResistorFit> {
    let lib = spice::combined_lib()?;
    let folder = spice::run_folder(run_base, &format!("resistor_{}", model.rsplit('_').next().unwrap_or(model)))?;
    let deck = format!(
        "resistor length\n.lib {} tt\n.temp 27\nva a 0 1\nxa a 0 0 {model} l=5\n\
         vb b 0 1\nxb b 0 0 {model} l=15\n.control\nop\n\
         let short_ohm = -1/i(va)\nlet long_ohm = -1/i(vb)\nprint short_ohm long_ohm\n.endc\n.end\n",
        lib.display()
    );
    let found = spice::values(&spice::run(&folder, &deck)?);
    let (Some(short), Some(long)) = (found.get("short_ohm"), found.get("long_ohm")) else {
        return Err(Error::Spice("the resistor run printed no resistance".into()));
    };
    let per_um = (long - short) / 10.0;
    if !(per_um > 0.0) {
        return Err(Error::Spice(format!("resistor of {short} and {long} ohm does not grow with length")));
    }
    Ok(ResistorFit { short_ohm: *short, per_um })
}

// mismatch prediction

pub struct Random(u64);

impl Random {
    pub fn new(seed: u64) -> Self {
        Random(seed.wrapping_mul(0x9E37_79B9_7F4A_7C15) | 1)
    }

    fn next(&mut self) -> u64 {
        self.0 ^= self.0 >> 12;
        self.0 ^= self.0 << 25;
        self.0 ^= self.0 >> 27;
        self.0.wrapping_mul(0x2545_F491_4F6C_DD1D)
    }

    fn uniform(&mut self) -> f64 {
        ((self.next() >> 11) as f64 + 0.5) / (1u64 << 53) as f64
    }

    pub fn normal(&mut self) -> f64 {
        let (a, b) = (self.uniform(), self.uniform());
        (-2.0 * a.ln()).sqrt() * (2.0 * std::f64::consts::PI * b).cos()
    }
}

/// Largest absolute end-point INL and DNL of the staircase that the cell currents build, in code order.
pub fn linearity(currents: &[f64]) -> (f64, f64) {
    let full: f64 = currents.iter().sum();
    let lsb = full / currents.len() as f64;
    let mut level = 0.0;
    let mut inl: f64 = 0.0;
    let mut dnl: f64 = 0.0;
    for (code, current) in currents.iter().enumerate() {
        dnl = dnl.max((current / lsb - 1.0).abs());
        level += current;
        inl = inl.max((level / lsb - (code + 1) as f64).abs());
    }
    (inl, dnl)
}

pub fn sample(random: &mut Random, sigma_unit: f64, sigma_row: f64) -> Vec<f64> {
    let rows: Vec<f64> = (0..ROWS).map(|_| 1.0 + sigma_row * random.normal()).collect();
    (0..CELLS)
        .map(|cell| rows[cell / ROW_CELLS] * (1.0 + sigma_unit * random.normal()))
        .collect()
}

fn percentile(values: &mut [f64], fraction: f64) -> f64 {
    values.sort_by(f64::total_cmp);
    let index = ((values.len() - 1) as f64 * fraction).round() as usize;
    values[index]
}

pub fn predict(sigma_unit: f64, sigma_row: f64, limits: &Limits, sets: usize, seed: u64) -> Prediction {
    let mut random = Random::new(seed);
    let mut passed = 0;
    let mut worst_inl = Vec::with_capacity(sets);
    let mut worst_dnl = Vec::with_capacity(sets);
    for _ in 0..sets {
        let mut set_inl: f64 = 0.0;
        let mut set_dnl: f64 = 0.0;
        for _ in 0..limits.samples {
            let (inl, dnl) = linearity(&sample(&mut random, sigma_unit, sigma_row));
            set_inl = set_inl.max(inl);
            set_dnl = set_dnl.max(dnl);
        }
        if set_inl <= limits.inl_lsb && set_dnl <= limits.dnl_lsb {
            passed += 1;
        }
        worst_inl.push(set_inl);
        worst_dnl.push(set_dnl);
    }
    Prediction {
        yield_fraction: passed as f64 / sets as f64,
        sets,
        worst_inl_median: percentile(&mut worst_inl, 0.5),
        worst_inl_p90: percentile(&mut worst_inl, 0.9),
        worst_dnl_median: percentile(&mut worst_dnl, 0.5),
    }
}

pub fn judge(prediction: &Prediction, min_yield: f64) -> Result<()> {
    if prediction.yield_fraction < min_yield {
        return Err(Error::Design(format!(
            "40-sample yield {:.1} % is below {:.0} % (median worst INL {:.3} LSB)",
            100.0 * prediction.yield_fraction,
            100.0 * min_yield,
            prediction.worst_inl_median
        )));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;

    const LIMITS: Limits = Limits { inl_lsb: 0.5, dnl_lsb: 0.25, samples: 40 };

    fn prediction(yield_fraction: f64) -> Prediction {
        Prediction { yield_fraction, sets: 1000, worst_inl_median: 0.3, worst_inl_p90: 0.4, worst_dnl_median: 0.1 }
    }

    #[test]
    fn yield_just_below_the_limit_is_refused() {
        assert!(judge(&prediction(0.899), 0.9).is_err());
        assert!(judge(&prediction(0.9), 0.9).is_ok());
        let message = judge(&prediction(0.5), 0.9).unwrap_err().to_string();
        assert!(message.contains("40-sample yield"), "{message}");
    }

    #[test]
    fn row_sigma_of_two_percent_is_rejected() {
        let report = predict(0.008, 0.02, &LIMITS, 200, 3);
        assert!(judge(&report, 0.9).is_err(), "yield {}", report.yield_fraction);
        let report = predict(0.008, 0.008, &LIMITS, 200, 3);
        assert!(judge(&report, 0.9).is_ok(), "yield {}", report.yield_fraction);
    }

    #[test]
    fn linearity_takes_the_largest_deviation_of_either_sign() {
        // one cell high early and one low later, in both orders
        let mut currents = vec![1.0; CELLS];
        currents[10] = 1.3;
        currents[40] = 0.9;
        let (inl_a, dnl_a) = linearity(&currents);
        let mut swapped = vec![1.0; CELLS];
        swapped[10] = 0.9;
        swapped[40] = 1.3;
        let (inl_b, dnl_b) = linearity(&swapped);
        // expected values from a separate numpy calculation: LSB = 63.2 / 63, the high cell sets
        // DNL in both orders, INL peaks at code 11 (+0.2642) in the first order and at code 40
        // (-0.2263) in the second
        assert!((dnl_a - 0.295886).abs() < 1e-5 && (dnl_b - 0.295886).abs() < 1e-5);
        assert!((inl_a - 0.264241).abs() < 1e-5, "{inl_a}");
        assert!((inl_b - 0.226266).abs() < 1e-5, "{inl_b}");
    }

    #[test]
    fn ideal_staircase_is_linear() {
        let (inl, dnl) = linearity(&vec![1.0; CELLS]);
        assert!(inl < 1e-12 && dnl < 1e-12);
    }

    #[test]
    fn percentile_is_independent_of_order() {
        assert_eq!(percentile(&mut [3.0, 1.0, 2.0], 0.5), 2.0);
        assert_eq!(percentile(&mut [1.0, 2.0, 3.0], 1.0), 3.0);
        assert_eq!(percentile(&mut [3.0, 2.0, 1.0], 0.0), 1.0);
    }

    #[test]
    fn limits_come_from_the_locked_file_and_fail_when_garbled() {
        let limits = read_limits(Path::new("signoff/dac6.limits.toml")).unwrap();
        assert_eq!(limits, LIMITS);
        let folder = std::env::temp_dir().join(format!("bigsteer_limits_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let rows = "[[spec]]\nname = \"dnl_mismatch\"\nmax = 0.25\n\n[[spec]]\nname = \"inl_mismatch\"\n";
        for (name, text) in [
            ("garbled", format!("{rows}max = half\nsamples = 40\n")),
            ("fractional", format!("{rows}max = 0.5\nsamples = 40.5\n")),
            ("zero", format!("{rows}max = 0.5\nsamples = 0\n")),
            ("unsampled", format!("{rows}max = 0.5\n")),
            ("unbounded", format!("{rows}samples = 40\n")),
            ("rowless", "kind = \"analog\"\n".to_string()),
            ("empty", String::new()),
        ] {
            let path = folder.join(format!("{name}.toml"));
            fs::write(&path, text).unwrap();
            assert!(read_limits(&path).is_err(), "{name} was accepted");
        }
        let good = folder.join("good.toml");
        fs::write(&good, format!("{rows}max = 0.5\nsamples = 40\n")).unwrap();
        assert_eq!(read_limits(&good).unwrap(), LIMITS);
        assert!(read_limits(&folder.join("missing.toml")).is_err());
    }
}
