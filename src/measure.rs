use crate::error::{Error, Result};
use crate::files::{path_options, read_csv, write_text};

mod voltages;
use serde::Deserialize;
use std::fmt::Write;
use std::path::{Path, PathBuf};

pub const CODES: usize = 64;
const BITS: usize = 6;

/// The 20 MS/s staircase: the code inputs change on the falling CLK edges, the decoders capture
/// them on the rising edge and the cells latch them on the next falling edge. One period of code 0
/// leads in, and each code is read in the last `window` seconds before the edge that latches the
/// next one.
#[derive(Debug, Clone, Copy)]
pub struct Staircase {
    pub period: f64,
    pub window: f64,
    pub lead_in: usize,
    pub edge: f64,
}

pub const STAIRCASE: Staircase = Staircase { period: 50e-9, window: 5e-9, lead_in: 1, edge: 0.3e-9 };

impl Staircase {
    /// Falling CLK edge that latches `code` into the cells.
    pub fn latch(&self, code: usize) -> f64 {
        (self.lead_in + code) as f64 * self.period + self.period / 2.0
    }

    pub fn window_of(&self, code: usize) -> (f64, f64) {
        let end = self.latch(code + 1);
        (end - self.window, end)
    }

    pub fn stop(&self) -> f64 {
        self.window_of(CODES - 1).1
    }
}

/// Transient settings of the linearity deck, settled against a run at a 0.2 ns step cap.
pub struct Settings {
    pub step_cap_ns: f64,
    pub options: &'static str,
}

pub const SETTINGS: Settings = Settings { step_cap_ns: 10.0, options: "klu trtol=40 reltol=0.003" };

fn nanoseconds(seconds: f64) -> String {
    format!("{:.1}n", seconds * 1e9)
}

/// Vectors that the linearity deck writes to linearity.raw.
const SAVED: &str = "i(vsense) i(vsenseb) v(outp) v(outn)";
const SENSE_CURRENTS: &str = "i(vsense) i(vsenseb)";

/// The linearity bench: dac6 at trim code 8 through the rising staircase into the tia, its output
/// currents read through 0 V sources and written to linearity.raw with the tia's outputs.
pub fn linearity_deck(staircase: &Staircase, settings: &Settings) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "bigsteer linearity bench: dac6 through the 64-code staircase at 20 MS/s into the tia, trim code 8");
    let _ = writeln!(text, "* written by bigsteer bench linearity");
    let _ = writeln!(text);
    bench_sources(&mut text, staircase, tia_sources);
    for bit in 0..BITS {
        let levels: Vec<bool> = (0..CODES).map(|code| code >> bit & 1 == 1).collect();
        let _ = writeln!(text, "{}", pwl_source(&format!("vd{bit}"), &format!("d{bit}"), &levels, staircase));
    }
    let _ = writeln!(text);
    let _ = writeln!(text, "* a time point at each edge of every window");
    let mut corners = vec!["0 0".to_string()];
    for code in 0..CODES {
        let (start, end) = staircase.window_of(code);
        corners.push(format!("{} 0", nanoseconds(start)));
        corners.push(format!("{} 0", nanoseconds(end)));
    }
    transient(&mut text, &corners, staircase.stop(), settings, SAVED);
    let _ = writeln!(text, "set filetype=ascii");
    let _ = writeln!(text, "write linearity.raw {SAVED}");
    let _ = writeln!(text, ".endc");
    let _ = writeln!(text, ".end");
    text
}

/// The window source, dac6, the saved vectors and the transient up to `stop`, opening the control
/// block with its run.
fn transient(text: &mut String, corners: &[String], stop: f64, settings: &Settings, saved: &str) {
    let _ = write!(
        text,
        "vwindow window 0 pwl({})

xdut vdd 0 d0 d1 d2 d3 d4 d5 clk trim0 trim1 trim2 trim3 vref iout ioutb dac6

.save {saved}
.options {}
.tran 0.1n {} 0 {}n

.control
run
",
        corners.join(" "),
        settings.options,
        nanoseconds(stop),
        settings.step_cap_ns
    );
}

/// The code at which the held-code check reads INL.
pub const CHECK_CODE: usize = 32;
const CHECK_CODES: [usize; 3] = [0, CHECK_CODE, CODES - 1];
const HOLD: usize = 2;

fn pwl_source(name: &str, node: &str, steps: &[bool], staircase: &Staircase) -> String {
    let level = |high: bool| if high { "{vdd}" } else { "0" };
    let mut points = vec![format!("0 {}", level(steps[0]))];
    for step in 1..steps.len() {
        if steps[step] != steps[step - 1] {
            let start = staircase.latch(step - 1);
            points.push(format!("{} {}", nanoseconds(start), level(steps[step - 1])));
            points.push(format!("{} {}", nanoseconds(start + staircase.edge), level(steps[step])));
        }
    }
    format!("{name} {node} 0 pwl({})", points.join(" "))
}

/// Supply, reference and trim code 8, after a .param line of VREF and `params`.
fn supplies(text: &mut String, params: &str) {
    let _ = write!(
        text,
        ".param vref={}{params}

vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {{vdd}}

",
        crate::opamp::VREF_V
    );
}

/// The supplies and the outputs held at VOUT through the 0 V sense sources, after a .param line
/// of VREF, VOUT and `params`: what every bench of the steered current shares.
pub fn held_sources(text: &mut String, params: &str) {
    supplies(text, &format!(" vout=0.9{params}"));
    let _ = write!(
        text,
        "* the figures are the currents through the 0 V sources, whatever holds the outputs
vsense iout hold 0
vsenseb ioutb holdb 0
vhold hold 0 {{vout}}
vholdb holdb 0 {{vout}}

"
    );
}

/// The supplies and the tia on the outputs through the same 0 V sources, each of its outputs
/// loaded with the specification's 1 pF.
fn tia_sources(text: &mut String, params: &str) {
    supplies(text, &format!(" vocm=0.9{params}"));
    let _ = write!(
        text,
        "* the figures are the currents through the 0 V sources, whatever the load
vsense iout inp 0
vsenseb ioutb inn 0
vocm vocm 0 {{vocm}}
xload vdd 0 inp inn outp outn vocm tia
cloadp outp 0 1p
cloadn outn 0 1p

"
    );
}

/// The sources of `load` and the 20 MS/s clock.
fn bench_sources(text: &mut String, staircase: &Staircase, load: fn(&mut String, &str)) {
    load(text, &format!(" tr={}", nanoseconds(staircase.edge)));
    let half = nanoseconds(staircase.period / 2.0);
    let _ = writeln!(
        text,
        "vclk clk 0 pulse({{vdd}} 0 {half} {{tr}} {{tr}} {{{half}-tr}} {})",
        nanoseconds(staircase.period)
    );
}

/// A second simulation of the same netlist for the staircase's INL: dac6 holds codes 0,
/// CHECK_CODE and 63 for two periods each, and the deck works out the INL itself.
pub fn check_deck(staircase: &Staircase, settings: &Settings) -> String {
    let steps: Vec<usize> = CHECK_CODES.iter().flat_map(|&code| [code; HOLD]).collect();
    let mut text = String::new();
    let _ = writeln!(text, "bigsteer linearity check: dac6 held at codes 0, {CHECK_CODE} and 63 for two periods each, trim code 8");
    let _ = writeln!(text, "* written by bigsteer bench linearity");
    let _ = writeln!(text);
    bench_sources(&mut text, staircase, held_sources);
    for bit in 0..BITS {
        let levels: Vec<bool> = steps.iter().map(|code| code >> bit & 1 == 1).collect();
        let _ = writeln!(text, "{}", pwl_source(&format!("vd{bit}"), &format!("d{bit}"), &levels, staircase));
    }
    let _ = writeln!(text);
    let mut corners = vec!["0 0".to_string()];
    let windows: Vec<(usize, (f64, f64))> =
        CHECK_CODES.iter().enumerate().map(|(index, &code)| (code, staircase.window_of(index * HOLD + HOLD - 1))).collect();
    for (_, (start, end)) in &windows {
        corners.push(format!("{} 0", nanoseconds(*start)));
        corners.push(format!("{} 0", nanoseconds(*end)));
    }
    let _ = writeln!(text, "* a time point at each edge of every window");
    let stop = windows.last().expect("three codes").1 .1;
    transient(&mut text, &corners, stop, settings, SENSE_CURRENTS);
    let _ = writeln!(text, "* currents into IOUT and IOUTB are the negatives of the sense currents");
    for (code, (start, end)) in &windows {
        let _ = writeln!(text, "meas tran out{code} avg i(vsense) from={} to={}", nanoseconds(*start), nanoseconds(*end));
        let _ = writeln!(text, "meas tran outb{code} avg i(vsenseb) from={} to={}", nanoseconds(*start), nanoseconds(*end));
        let _ = writeln!(text, "let diff{code} = outb{code} - out{code}");
    }
    let last = CODES - 1;
    let _ = writeln!(text, "let lsb = (diff{last} - diff0) / {last}");
    let _ = writeln!(text, "let level_code{CHECK_CODE}_lsb = (diff{CHECK_CODE} - diff0) / lsb");
    let _ = writeln!(text, "let inl_code{CHECK_CODE}_lsb = level_code{CHECK_CODE}_lsb - {CHECK_CODE}");
    let _ = writeln!(text, "let full_scale_ma = -out{last} * 1e3");
    let _ = writeln!(text, "print level_code{CHECK_CODE}_lsb");
    let _ = writeln!(text, "print inl_code{CHECK_CODE}_lsb");
    let _ = writeln!(text, "print full_scale_ma");
    let _ = writeln!(text, ".endc");
    let _ = writeln!(text, ".end");
    text
}

/// One real plot of a raw file, ASCII or binary.
pub struct Raw {
    names: Vec<String>,
    columns: Vec<Vec<f64>>,
}

const BINARY: &[u8] = b"\nBinary:\n";

impl Raw {
    pub fn parse(bytes: &[u8], source: &str) -> Result<Raw> {
        let garbled = |what: String| Error::Parse(format!("{source}: {what}"));
        let (header, binary) = match bytes.windows(BINARY.len()).position(|window| window == BINARY) {
            Some(at) => (&bytes[..at + 1], Some(&bytes[at + BINARY.len()..])),
            None => (bytes, None),
        };
        let text = std::str::from_utf8(header).map_err(|_| garbled("the header is not text".into()))?;
        let mut lines = text.lines();
        let mut variables = None;
        let mut points = None;
        let mut real = false;
        for line in lines.by_ref() {
            if line.trim() == "Variables:" {
                break;
            }
            if let Some((key, value)) = line.split_once(':') {
                match key.trim() {
                    "No. Variables" => variables = value.trim().parse::<usize>().ok(),
                    "No. Points" => points = value.trim().parse::<usize>().ok(),
                    "Flags" => real = value.trim() == "real",
                    _ => {}
                }
            }
        }
        let variables = variables.filter(|&count| count >= 2).ok_or_else(|| garbled("no variable count".into()))?;
        let points = points.ok_or_else(|| garbled("no point count".into()))?;
        if !real {
            return Err(garbled("not a real-valued plot".into()));
        }
        let mut names = Vec::new();
        for index in 0..variables {
            let line = lines.next().ok_or_else(|| garbled("the variable list ends early".into()))?;
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() < 3 || fields[0].parse::<usize>() != Ok(index) {
                return Err(garbled(format!("variable line '{line}'")));
            }
            names.push(fields[1].to_lowercase());
        }

        let mut columns = vec![Vec::with_capacity(points); variables];
        if let Some(values) = binary {
            if let Some(line) = lines.find(|line| !line.trim().is_empty()) {
                return Err(garbled(format!("'{line}' before the values")));
            }
            let size = std::mem::size_of::<f64>();
            let whole = points * variables * size;
            if values.len() < whole {
                return Err(garbled(format!("cut short at point {} of {points}", values.len() / (variables * size))));
            }
            if values.len() > whole {
                return Err(garbled(format!("{} bytes after the last point", values.len() - whole)));
            }
            for (index, chunk) in values.chunks_exact(size).enumerate() {
                let value = f64::from_le_bytes(chunk.try_into().expect("eight bytes"));
                if !value.is_finite() {
                    return Err(garbled(format!("{value} at point {}", index / variables)));
                }
                columns[index % variables].push(value);
            }
        } else {
            if lines.next().map(str::trim) != Some("Values:") {
                return Err(garbled("no values".into()));
            }
            let mut tokens = lines.flat_map(str::split_whitespace);
            for point in 0..points {
                let index = tokens.next().ok_or_else(|| garbled(format!("cut short at point {point} of {points}")))?;
                if index.parse::<usize>() != Ok(point) {
                    return Err(garbled(format!("point {point} is numbered '{index}'")));
                }
                for column in columns.iter_mut() {
                    let token = tokens.next().ok_or_else(|| garbled(format!("cut short at point {point} of {points}")))?;
                    let value = token.parse::<f64>().map_err(|_| garbled(format!("'{token}' at point {point}")))?;
                    if !value.is_finite() {
                        return Err(garbled(format!("'{token}' at point {point}")));
                    }
                    column.push(value);
                }
            }
            if let Some(token) = tokens.next() {
                return Err(garbled(format!("'{token}' after the last point")));
            }
        }
        if names[0] != "time" {
            return Err(garbled(format!("the scale is {} and not time", names[0])));
        }
        if columns[0].windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(garbled("time does not rise".into()));
        }
        Ok(Raw { names, columns })
    }

    pub fn read(path: &Path) -> Result<Raw> {
        let bytes = std::fs::read(path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))?;
        Raw::parse(&bytes, &path.display().to_string())
    }

    pub fn time(&self) -> &[f64] {
        &self.columns[0]
    }

    pub fn vector(&self, name: &str) -> Result<&[f64]> {
        self.names
            .iter()
            .position(|found| found == name)
            .map(|index| self.columns[index].as_slice())
            .ok_or_else(|| Error::Parse(format!("the raw file has no vector {name}")))
    }
}

fn interpolate(time: &[f64], values: &[f64], at: f64) -> f64 {
    let next = time.partition_point(|&t| t < at).clamp(1, time.len() - 1);
    let (t0, t1) = (time[next - 1], time[next]);
    values[next - 1] + (values[next] - values[next - 1]) * (at - t0) / (t1 - t0)
}

/// Mean over [start, end] by the trapezoidal rule, with the ends interpolated. The window must lie
/// inside the run and hold at least two time points of its own.
pub fn window_mean(time: &[f64], values: &[f64], start: f64, end: f64) -> Result<f64> {
    let slack = 1e-15;
    let last = *time.last().ok_or_else(|| Error::Parse("an empty run".into()))?;
    if time[0] > start + slack || last < end - slack {
        return Err(Error::Parse(format!(
            "the run covers {:.3} to {:.3} ns, not the window {:.3} to {:.3} ns",
            time[0] * 1e9,
            last * 1e9,
            start * 1e9,
            end * 1e9
        )));
    }
    let inside: Vec<usize> = (0..time.len()).filter(|&i| time[i] >= start - slack && time[i] <= end + slack).collect();
    if inside.len() < 2 {
        return Err(Error::Parse(format!(
            "the window {:.3} to {:.3} ns holds {} time points",
            start * 1e9,
            end * 1e9,
            inside.len()
        )));
    }
    let mut points = vec![(start, interpolate(time, values, start))];
    points.extend(inside.iter().map(|&i| (time[i], values[i])).filter(|&(t, _)| t > start && t < end));
    points.push((end, interpolate(time, values, end)));
    let area: f64 = points.windows(2).map(|pair| (pair[1].0 - pair[0].0) * (pair[0].1 + pair[1].1) / 2.0).sum();
    Ok(area / (end - start))
}

/// The two sides of a differential output at each code: the currents into IOUT and IOUTB, or the
/// voltages of OUTP and OUTN.
#[derive(Debug)]
pub struct Levels {
    pub name: &'static str,
    pub out: Vec<f64>,
    pub outb: Vec<f64>,
}

impl Levels {
    /// Currents into IOUT and IOUTB, read through the 0 V sources, whose own current flows from the
    /// load into the block and so is negative.
    pub fn currents(raw: &Raw, staircase: &Staircase) -> Result<Levels> {
        Levels::means(raw, staircase, "IOUT - IOUTB", ["i(vsense)", "i(vsenseb)"], -1.0)
    }

    pub fn outputs(raw: &Raw, staircase: &Staircase) -> Result<Levels> {
        Levels::means(raw, staircase, "OUTP - OUTN", ["v(outp)", "v(outn)"], 1.0)
    }

    fn means(raw: &Raw, staircase: &Staircase, name: &'static str, vectors: [&str; 2], sign: f64) -> Result<Levels> {
        let time = raw.time();
        let out = raw.vector(vectors[0])?;
        let outb = raw.vector(vectors[1])?;
        let mut levels = Levels { name, out: Vec::new(), outb: Vec::new() };
        for code in 0..CODES {
            let (start, end) = staircase.window_of(code);
            let failed = |e: Error| Error::Parse(format!("{name} at code {code}: {e}"));
            levels.out.push(sign * window_mean(time, out, start, end).map_err(failed)?);
            levels.outb.push(sign * window_mean(time, outb, start, end).map_err(failed)?);
        }
        Ok(levels)
    }
}

/// A figure and the code at which it occurs.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Extremum {
    pub value: f64,
    pub code: usize,
}

#[derive(Debug)]
pub struct Linearity {
    pub lsb: f64,
    pub dnl: Extremum,
    pub inl: Extremum,
}

/// The differential level of each code and its LSB, (level 63 - level 0) / 63.
fn differential(levels: &Levels) -> Result<(Vec<f64>, f64)> {
    let name = levels.name;
    if levels.out.len() != CODES || levels.outb.len() != CODES {
        return Err(Error::Parse(format!("{name}: {} codes where {CODES} were expected", levels.out.len())));
    }
    let differential: Vec<f64> = levels.out.iter().zip(&levels.outb).map(|(out, outb)| out - outb).collect();
    let lsb = (differential[CODES - 1] - differential[0]) / (CODES - 1) as f64;
    if !(lsb > 0.0) {
        return Err(Error::Design(format!("the staircase of {name} does not rise: (level 63 - level 0) / 63 is {lsb:e}")));
    }
    Ok((differential, lsb))
}

fn end_point_errors(differential: &[f64], lsb: f64) -> Vec<f64> {
    differential.iter().enumerate().map(|(code, level)| (level - differential[0]) / lsb - code as f64).collect()
}

/// DNL and end-point INL of a differential output, in LSB of (level 63 - level 0) / 63, each the
/// largest absolute value over the codes.
pub fn linearity(levels: &Levels) -> Result<Linearity> {
    let (differential, lsb) = differential(levels)?;

    let mut dnl = Extremum { value: 0.0, code: 1 };
    for code in 1..CODES {
        let error = (differential[code] - differential[code - 1]) / lsb - 1.0;
        if error.abs() > dnl.value {
            dnl = Extremum { value: error.abs(), code };
        }
    }

    let inl = end_point_errors(&differential, lsb);
    let pick = |better: fn(f64, f64) -> bool| {
        (1..CODES).fold(Extremum { value: inl[0], code: 0 }, |best, code| {
            if better(inl[code], best.value) {
                Extremum { value: inl[code], code }
            } else {
                best
            }
        })
    };
    let largest = pick(|value, best| value > best);
    let smallest = pick(|value, best| value < best);
    let inl = if -smallest.value > largest.value {
        Extremum { value: -smallest.value, code: smallest.code }
    } else {
        largest
    };

    Ok(Linearity { lsb, dnl, inl })
}

/// The staircase's figures: the DAC's from the currents into IOUT and IOUTB, and the tia's from
/// OUTP and OUTN over the same windows.
#[derive(Debug)]
pub struct Reading {
    pub currents: Levels,
    pub dac: Linearity,
    pub tia: Linearity,
}

impl Reading {
    pub fn read(raw: &Raw, staircase: &Staircase) -> Result<Reading> {
        let currents = Levels::currents(raw, staircase)?;
        let outputs = Levels::outputs(raw, staircase)?;
        Ok(Reading { dac: linearity(&currents)?, tia: linearity(&outputs)?, currents })
    }

    pub fn full_scale(&self) -> f64 {
        self.currents.out[CODES - 1]
    }
}

fn figure_lines(text: &mut String, prefix: &str, result: &Linearity, lsb_name: &str, scale: f64) {
    let _ = write!(
        text,
        "{prefix}dnl_lsb = {:.6}\n{prefix}dnl_code = {}\n{prefix}inl_lsb = {:.6}\n{prefix}inl_code = {}\n{prefix}{lsb_name} = {:.6}\n",
        result.dnl.value,
        result.dnl.code,
        result.inl.value,
        result.inl.code,
        result.lsb * scale
    );
}

pub fn figures(reading: &Reading) -> String {
    let mut text = String::new();
    figure_lines(&mut text, "", &reading.dac, "lsb_ua", 1e6);
    let _ = writeln!(text, "untrimmed_full_scale_ma = {:.6}", reading.full_scale() * 1e3);
    figure_lines(&mut text, "tia_", &reading.tia, "lsb_mv", 1e3);
    text
}

/// How far one run moves from another: the largest change of any code's differential level, in the
/// other run's LSB, and the largest change of any code's end-point error, each run against its own
/// end points, so that a change of gain alone leaves the second at zero.
pub struct Change {
    pub level: Extremum,
    pub error: Extremum,
}

pub fn difference(levels: &Levels, against: &Levels) -> Result<Change> {
    let (moved, lsb) = differential(levels)?;
    let (base, base_lsb) = differential(against)?;
    let errors = end_point_errors(&moved, lsb);
    let base_errors = end_point_errors(&base, base_lsb);
    let largest = |change: &dyn Fn(usize) -> f64| {
        (0..CODES).fold(Extremum { value: 0.0, code: 0 }, |best, code| {
            let value = change(code);
            if value.abs() > best.value.abs() {
                Extremum { value, code }
            } else {
                best
            }
        })
    };
    Ok(Change {
        level: largest(&|code| (moved[code] - base[code]) / base_lsb),
        error: largest(&|code| errors[code] - base_errors[code]),
    })
}

fn run_folder_raw() -> Result<PathBuf> {
    let folder = std::env::var("SIGNOFF_DIR")
        .map_err(|_| Error::Usage("bigsteer measure linearity needs --raw or SIGNOFF_DIR".into()))?;
    Ok(Path::new(&folder).join("linearity.raw"))
}

// the wiring check of design review R20

/// The row, in both runs' spec/values.csv, of dac6's current into IOUT at code 63 in the held-code
/// check deck.
pub const BLOCK_FULL_SCALE: &str = "linearity_check_full_scale";
const BLOCK_INL: &str = "linearity_check_inl";
/// The corner at which the two extractions are compared.
const WIRING_CORNER: &str = "tt";
/// Full scale on the extraction with wire resistance must stay within this fraction of the figure
/// with capacitances only (design review R20).
pub const WIRING_LIMIT: f64 = 0.005;

const VALUES_HEADER: [&str; 5] = ["row", "where", "value", "unit", "netlist"];

/// One line of signoff's spec/values.csv; read_csv holds the whole header, unit and netlist too.
#[derive(Debug, Deserialize)]
struct Value {
    row: String,
    #[serde(rename = "where")]
    place: String,
    value: String,
}

/// The one figure of `row` at `place`; a missing, repeated or unreadable one is an error.
fn value_at(values: &[Value], row: &str, place: &str, source: &str) -> Result<f64> {
    let found: Vec<&Value> = values.iter().filter(|value| value.row == row && value.place == place).collect();
    match found.as_slice() {
        [one] => one
            .value
            .parse::<f64>()
            .ok()
            .filter(|number| number.is_finite())
            .ok_or_else(|| Error::Parse(format!("{source}: {row} at {place} reads '{}', not a number", one.value))),
        [] => Err(Error::Parse(format!("{source} has no figure of {row} at {place}"))),
        _ => Err(Error::Parse(format!("{source} has {row} at {place} {} times", found.len()))),
    }
}

/// The change of full scale from the extraction with capacitances only (`c`) to the one with wire
/// resistance (`rc`), as a fraction of the first.
pub fn wiring_change(c: f64, rc: f64) -> Result<f64> {
    if !(c > 0.0) || !(rc > 0.0) {
        return Err(Error::Design(format!("full scale reads {c} mA and {rc} mA; both must be positive")));
    }
    Ok(rc / c - 1.0)
}

/// Fails when the change is beyond the limit, in either direction.
pub fn wiring_check(change: f64) -> Result<()> {
    if change.abs() > WIRING_LIMIT {
        return Err(Error::Design(format!(
            "full scale on the extraction with wire resistance is {:+.3} % from the figure with capacitances only, beyond {} % (design review R20)",
            change * 100.0,
            WIRING_LIMIT * 100.0
        )));
    }
    Ok(())
}

/// `bigsteer measure wiring --c VALUES --rc VALUES`: the two runs' full scale at tt, their change
/// and the change of the code-32 INL, failing when full scale moves by more than the limit.
fn wiring(args: &[String]) -> Result<()> {
    let paths = path_options(args, &[("--c", ""), ("--rc", "")])?;
    if paths.iter().any(|path| path.as_os_str().is_empty()) {
        return Err(Error::Usage("usage: bigsteer measure wiring --c spec/values.csv --rc spec/values.csv".into()));
    }
    let c: Vec<Value> = read_csv(&paths[0], &VALUES_HEADER)?;
    let rc: Vec<Value> = read_csv(&paths[1], &VALUES_HEADER)?;
    let (c_name, rc_name) = (paths[0].display().to_string(), paths[1].display().to_string());
    let c_full = value_at(&c, BLOCK_FULL_SCALE, WIRING_CORNER, &c_name)?;
    let rc_full = value_at(&rc, BLOCK_FULL_SCALE, WIRING_CORNER, &rc_name)?;
    let c_inl = value_at(&c, BLOCK_INL, WIRING_CORNER, &c_name)?;
    let rc_inl = value_at(&rc, BLOCK_INL, WIRING_CORNER, &rc_name)?;
    let change = wiring_change(c_full, rc_full)?;
    println!("full_scale_c_ma = {c_full:.6}\nfull_scale_rc_ma = {rc_full:.6}\nfull_scale_wiring_change_pct = {:.4}", change * 100.0);
    println!("inl_code32_wiring_change_lsb = {:.6}", rc_inl - c_inl);
    wiring_check(change)
}

/// `bigsteer measure linearity [--raw FILE] [--against FILE]`, `bigsteer measure wiring` or `bigsteer measure voltages`
pub fn run(args: &[String]) -> Result<()> {
    match args.first().map(String::as_str) {
        Some("linearity") => {}
        Some("wiring") => return wiring(&args[1..]),
        Some("voltages") => return voltages::run(&args[1..]),
        _ => {
            return Err(Error::Usage(
                "usage: bigsteer measure linearity [--raw FILE] [--against FILE] | wiring --c FILE --rc FILE | voltages --cell NAME [--deck FILE] [--netlist FILE] [--raw FILE]".into(),
            ))
        }
    }
    let given = args[1..].iter().any(|arg| arg == "--raw");
    let default = if given { PathBuf::new() } else { run_folder_raw()? };
    let default = default.display().to_string();
    let paths = path_options(&args[1..], &[("--raw", default.as_str()), ("--against", "")])?;
    let reading = Reading::read(&Raw::read(&paths[0])?, &STAIRCASE)?;
    print!("{}", figures(&reading));
    if !paths[1].as_os_str().is_empty() {
        let levels = &reading.currents;
        let against = Levels::currents(&Raw::read(&paths[1])?, &STAIRCASE)?;
        let change = difference(levels, &against)?;
        let full_scale = (levels.out[CODES - 1] / against.out[CODES - 1] - 1.0) * 100.0;
        println!(
            "level_change_lsb = {:.6}\nlevel_change_code = {}\nerror_change_lsb = {:.6}\nerror_change_code = {}\nfull_scale_change_pct = {full_scale:.4}",
            change.level.value, change.level.code, change.error.value, change.error.code
        );
    }
    Ok(())
}

/// `bigsteer bench linearity [--out FOLDER]`
pub fn bench(args: &[String]) -> Result<()> {
    match args.first().map(String::as_str) {
        Some("linearity") => {}
        _ => return Err(Error::Usage("usage: bigsteer bench linearity [--out benches]".into())),
    }
    let paths = path_options(&args[1..], &[("--out", "benches")])?;
    write_text(&paths[0].join("linearity.sp"), &linearity_deck(&STAIRCASE, &SETTINGS))?;
    write_text(&paths[0].join("linearity_check.sp"), &check_deck(&STAIRCASE, &SETTINGS))
}

#[cfg(test)]
mod tests {
    use super::*;

    const UNIT: f64 = 20e-6;

    /// Levels whose differential current is k LSB plus `errors` (in LSB), with I(IOUT) carrying k
    /// units and I(IOUTB) the rest; the ends carry no error, so the LSB stays 2 units.
    fn levels(errors: &[(usize, f64)]) -> Levels {
        let mut levels = Levels { name: "IOUT - IOUTB", out: Vec::new(), outb: Vec::new() };
        for code in 0..CODES {
            let error: f64 = errors.iter().filter(|(at, _)| *at == code).map(|(_, e)| e).sum();
            levels.out.push(code as f64 * UNIT + error * UNIT);
            levels.outb.push((CODES - 1 - code) as f64 * UNIT - error * UNIT);
        }
        levels
    }

    /// An error held from `from` to just before `to`.
    fn plateau(from: usize, to: usize, error: f64) -> Vec<(usize, f64)> {
        (from..to).map(|code| (code, error)).collect()
    }

    /// The outputs of an ideal tia of `ohms` on `currents`: each input's source takes half of full
    /// scale, so each output moves about VOCM by its current's share less that half.
    fn tia(currents: &Levels, ohms: f64) -> Levels {
        let half = (CODES - 1) as f64 * UNIT / 2.0;
        let output = |current: &f64| 0.9 + (current - half) * ohms;
        Levels {
            name: "OUTP - OUTN",
            out: currents.out.iter().map(output).collect(),
            outb: currents.outb.iter().map(output).collect(),
        }
    }

    /// The staircase's vectors as the deck writes them, the sense currents negative.
    fn vectors(currents: &Levels, outputs: &Levels) -> Vec<(&'static str, Vec<f64>)> {
        vec![
            ("i(vsense)", currents.out.iter().map(|current| -current).collect()),
            ("i(vsenseb)", currents.outb.iter().map(|current| -current).collect()),
            ("v(outp)", outputs.out.clone()),
            ("v(outn)", outputs.outb.clone()),
        ]
    }

    /// An ASCII raw file of the staircase as ngspice writes it: a point at each window's edges and
    /// a few between, each vector at its code's level.
    fn raw_file(vectors: &[(&str, Vec<f64>)], stop: f64, skip: Option<usize>) -> String {
        let mut points = vec![(0.0, 0)];
        for code in 0..CODES {
            if Some(code) == skip {
                continue;
            }
            let (start, end) = STAIRCASE.window_of(code);
            for time in [start - 20e-9, start - 3e-9, start, start + 2e-9, end] {
                if time > points.last().unwrap().0 && time <= stop {
                    points.push((time, code));
                }
            }
        }
        let mut text = format!(
            "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {}\nNo. Points: {}\nVariables:\n\t0\ttime\ttime\n",
            vectors.len() + 1,
            points.len()
        );
        for (index, (name, _)) in vectors.iter().enumerate() {
            let kind = if name.starts_with("i(") { "current" } else { "voltage" };
            let _ = writeln!(text, "\t{}\t{name}\t{kind}", index + 1);
        }
        text.push_str("Values:\n");
        for (index, (time, code)) in points.iter().enumerate() {
            let _ = writeln!(text, " {index}\t{time:.15e}");
            for (_, levels) in vectors {
                let _ = writeln!(text, "\t{:.15e}", levels[*code]);
            }
            text.push('\n');
        }
        text
    }

    /// The staircase into an ideal tia of 150 ohm.
    fn raw_text(levels: &Levels, stop: f64, skip: Option<usize>) -> String {
        raw_file(&vectors(levels, &tia(levels, 150.0)), stop, skip)
    }

    fn measured(text: &str) -> Result<Reading> {
        Reading::read(&Raw::parse(text.as_bytes(), "test")?, &STAIRCASE)
    }

    /// The tia's figures of outputs with `errors` (in LSB) beside ideal currents.
    fn tia_measured(errors: &[(usize, f64)]) -> Linearity {
        let text = raw_file(&vectors(&levels(&[]), &tia(&levels(errors), 150.0)), STAIRCASE.stop(), None);
        measured(&text).unwrap().tia
    }

    #[test]
    fn an_ideal_staircase_reads_zero() {
        let result = measured(&raw_text(&levels(&[]), STAIRCASE.stop(), None)).unwrap();
        assert!(result.dac.dnl.value < 1e-9 && result.dac.inl.value < 1e-9);
        assert!(result.tia.dnl.value < 1e-9 && result.tia.inl.value < 1e-9);
        // differential LSB: one unit leaves IOUTB as one joins IOUT
        assert!((result.dac.lsb - 2.0 * UNIT).abs() < 1e-15);
        // by hand, 63 units of 20 uA into IOUT at code 63
        assert!((result.full_scale() - 1.26e-3).abs() < 1e-12);
    }

    /// By hand: two units of 20 uA through 150 ohm make 6 mV a code. The outputs rise by 0.04 LSB a
    /// code from code 10 to 0.44 LSB at code 20 and fall back by 0.04 a code to zero at code 31, and
    /// codes 50 and 51 sit 0.2 and 0.05 LSB low, so the step into code 50 reads a DNL of 0.2 and the
    /// INL is 0.44 at code 20. The currents carry errors of their own at codes 5 and 6, which the
    /// tia's figures must not see.
    #[test]
    fn the_tia_figures_come_from_its_outputs() {
        let mut errors: Vec<(usize, f64)> = (10..=20).map(|code| (code, 0.04 * (code - 9) as f64)).collect();
        errors.extend((21..=30).map(|code| (code, 0.44 - 0.04 * (code - 20) as f64)));
        errors.extend([(50, -0.2), (51, -0.05)]);
        let currents = levels(&[(5, 0.1), (6, 0.03)]);
        let text = raw_file(&vectors(&currents, &tia(&levels(&errors), 150.0)), STAIRCASE.stop(), None);
        let reading = measured(&text).unwrap();
        assert!((reading.tia.lsb - 6e-3).abs() < 1e-12, "{}", reading.tia.lsb);
        assert_eq!((reading.tia.dnl.code, reading.tia.inl.code), (50, 20));
        assert!((reading.tia.dnl.value - 0.2).abs() < 1e-9, "{}", reading.tia.dnl.value);
        assert!((reading.tia.inl.value - 0.44).abs() < 1e-9, "{}", reading.tia.inl.value);
        assert_eq!((reading.dac.dnl.code, reading.dac.inl.code), (5, 5));
        assert!((reading.dac.dnl.value - 0.1).abs() < 1e-9 && (reading.dac.inl.value - 0.1).abs() < 1e-9);

        let printed = figures(&reading);
        for line in [
            "dnl_lsb = 0.100000",
            "dnl_code = 5",
            "tia_dnl_lsb = 0.200000",
            "tia_dnl_code = 50",
            "tia_inl_lsb = 0.440000",
            "tia_inl_code = 20",
            "tia_lsb_mv = 6.000000",
        ] {
            assert!(printed.lines().any(|printed| printed == line), "no line '{line}' in\n{printed}");
        }
    }

    #[test]
    fn a_raw_file_without_the_tia_outputs_fails() {
        let currents = levels(&[]);
        let mut without = vectors(&currents, &tia(&currents, 150.0));
        without.retain(|(name, _)| *name != "v(outp)");
        let error = measured(&raw_file(&without, STAIRCASE.stop(), None)).unwrap_err();
        assert!(error.to_string().contains("v(outp)"), "{error}");
        let renamed = raw_text(&currents, STAIRCASE.stop(), None).replacen("v(outn)", "v(out)", 1);
        assert!(measured(&renamed).unwrap_err().to_string().contains("v(outn)"));
    }

    #[test]
    fn a_garbled_tia_output_fails() {
        let good = raw_text(&levels(&[]), STAIRCASE.stop(), None);
        // the first value of v(outp), 0.9 V less 31.5 units through 150 ohm
        let first = format!("\t{:.15e}\n", 0.9 - 31.5 * UNIT * 150.0);
        assert!(good.find(&first).unwrap() < good.find("\n 1\t").unwrap(), "no v(outp) in the first point");
        for bad in ["nan", "inf", "8.055x-01", "", "0.9.1"] {
            let text = good.replacen(&first, &format!("\t{bad}\n"), 1);
            assert!(measured(&text).is_err(), "'{bad}' was read");
        }
    }

    #[test]
    fn flat_tia_outputs_fail() {
        let currents = levels(&[]);
        let text = raw_file(&vectors(&currents, &tia(&currents, 0.0)), STAIRCASE.stop(), None);
        assert!(measured(&text).unwrap_err().to_string().contains("OUTP - OUTN does not rise"));
        let swapped = tia(&currents, 150.0);
        let swapped = Levels { name: swapped.name, out: swapped.outb, outb: swapped.out };
        assert!(measured(&raw_file(&vectors(&currents, &swapped), STAIRCASE.stop(), None)).is_err());
    }

    #[test]
    fn tia_dnl_just_past_its_limit() {
        let past = tia_measured(&[(29, -0.2501)]);
        assert!(past.dnl.value > 0.25 && (past.dnl.value - 0.2501).abs() < 1e-9, "{}", past.dnl.value);
        assert!(tia_measured(&[(29, -0.2499)]).dnl.value < 0.25);
    }

    #[test]
    fn tia_inl_just_past_its_limit() {
        let past = tia_measured(&plateau(20, 40, 0.5001));
        assert!(past.inl.value > 0.5 && (past.inl.value - 0.5001).abs() < 1e-9, "{}", past.inl.value);
        assert!(tia_measured(&plateau(20, 40, -0.4999)).inl.value < 0.5);
        assert!(tia_measured(&plateau(20, 40, -0.5001)).inl.value > 0.5);
    }

    #[test]
    fn window_mean_weights_by_time() {
        let time = [0.0, 1.0, 2.0, 4.0];
        let values = [0.0, 2.0, 2.0, 6.0];
        // 0.5 to 3: 0.5 x (1 + 2) / 2 + 1 x 2 + 1 x (2 + 4) / 2 = 5.75 over 2.5
        assert!((window_mean(&time, &values, 0.5, 3.0).unwrap() - 2.3).abs() < 1e-12);
    }

    #[test]
    fn dnl_just_past_its_limit() {
        // one code low by e: its step is 1 - e LSB and the next 1 + e
        let past = linearity(&levels(&[(29, -0.2501)])).unwrap();
        assert!(past.dnl.value > 0.25 && (past.dnl.value - 0.2501).abs() < 1e-9);
        let within = linearity(&levels(&[(29, -0.2499)])).unwrap();
        assert!(within.dnl.value < 0.25);
    }

    #[test]
    fn inl_just_past_its_limit() {
        let past = linearity(&levels(&plateau(20, 40, 0.5001))).unwrap();
        assert!(past.inl.value > 0.5 && (past.inl.value - 0.5001).abs() < 1e-9);
        let within = linearity(&levels(&plateau(20, 40, -0.4999))).unwrap();
        assert!(within.inl.value < 0.5);
    }

    /// The figures of the currents and of an ideal tia's outputs on the same code errors.
    fn both(errors: &[(usize, f64)]) -> [Linearity; 2] {
        [linearity(&levels(errors)).unwrap(), tia_measured(errors)]
    }

    #[test]
    fn dnl_picks_the_largest_step_error_in_either_order() {
        // steps of +0.1, +0.2 and -0.3 LSB at codes 20, 30 and 40
        let mut errors = plateau(20, 30, 0.1);
        errors.extend(plateau(30, 40, 0.3));
        for late in both(&errors) {
            assert_eq!(late.dnl.code, 40);
            assert!((late.dnl.value - 0.3).abs() < 1e-9);
        }
        // steps of +0.3, -0.2 and -0.1 LSB
        let mut errors = plateau(20, 30, 0.3);
        errors.extend(plateau(30, 40, 0.1));
        for early in both(&errors) {
            assert_eq!(early.dnl.code, 20);
            assert!((early.dnl.value - 0.3).abs() < 1e-9);
        }
    }

    #[test]
    fn inl_extremum_finds_the_larger_peak_of_either_sign_and_order() {
        let cases = [
            ([(10, 0.3), (40, -0.45)], 40),
            ([(10, -0.45), (40, 0.3)], 10),
            ([(10, 0.45), (40, -0.3)], 10),
            ([(10, -0.3), (40, 0.45)], 40),
        ];
        for (errors, code) in cases {
            for result in both(&errors) {
                assert_eq!(result.inl.code, code, "the INL extremum missed the peak of {errors:?}");
                assert!((result.inl.value - 0.45).abs() < 1e-9, "the INL extremum missed the peak of {errors:?}");
            }
        }
    }

    #[test]
    fn difference_keeps_its_sign_and_code_in_either_order() {
        let base = levels(&[]);
        let late = difference(&levels(&[(10, 0.01), (50, -0.03)]), &base).unwrap();
        assert_eq!((late.level.code, (late.level.value + 0.03).abs() < 1e-9), (50, true));
        assert_eq!((late.error.code, (late.error.value + 0.03).abs() < 1e-9), (50, true));
        let early = difference(&levels(&[(10, -0.03), (50, 0.01)]), &base).unwrap();
        assert_eq!((early.level.code, (early.level.value + 0.03).abs() < 1e-9), (10, true));
        assert_eq!((early.error.code, (early.error.value + 0.03).abs() < 1e-9), (10, true));
    }

    #[test]
    fn a_change_of_gain_moves_the_levels_but_not_the_code_errors() {
        let base = levels(&[(20, 0.05)]);
        let mut low = levels(&[(20, 0.05)]);
        for current in low.out.iter_mut().chain(low.outb.iter_mut()) {
            *current *= 0.954;
        }
        // the differential level of code 0 is -31.5 LSB and that of code 63 +31.5 LSB
        let change = difference(&low, &base).unwrap();
        assert_eq!(change.level.code, 0);
        assert!((change.level.value - 0.046 * 31.5).abs() < 1e-6, "{}", change.level.value);
        assert!(change.error.value.abs() < 1e-9, "{}", change.error.value);
    }

    fn values(lines: &[&str]) -> Vec<Value> {
        let text = format!("row,where,value,unit,netlist\n{}\n", lines.join("\n"));
        csv::Reader::from_reader(text.as_bytes()).deserialize().collect::<std::result::Result<_, _>>().unwrap()
    }

    #[test]
    fn wiring_limit_holds_in_both_directions() {
        assert!(wiring_check(0.00499).is_ok());
        assert!(wiring_check(-0.00499).is_ok());
        assert!(wiring_check(0.00501).is_err());
        assert!(wiring_check(-0.00501).is_err());
    }

    /// By hand: 1.208716 mA with wire resistance against 1.267988 mA without is 1.208716 / 1.267988
    /// - 1 = -4.6745 %; the wiring lowers full scale, so the change is negative, and the two figures
    /// swapped give the opposite sign.
    #[test]
    fn wiring_change_keeps_its_sense() {
        let change = wiring_change(1.267988, 1.208716).unwrap();
        assert!((change * 100.0 + 4.6745).abs() < 1e-3, "{change}");
        assert!(wiring_change(1.208716, 1.267988).unwrap() > 0.049);
        assert!(wiring_change(0.0, 1.2).is_err());
        assert!(wiring_change(1.2, f64::NAN).is_err());
    }

    #[test]
    fn a_missing_repeated_or_garbled_figure_fails() {
        let good = values(&["linearity_check_full_scale,tt,1.2679,mA,layout", "linearity_check_full_scale,ss,1.27,mA,layout"]);
        assert_eq!(value_at(&good, BLOCK_FULL_SCALE, "tt", "test").unwrap(), 1.2679);
        assert!(value_at(&good, BLOCK_FULL_SCALE, "ff", "test").is_err());
        let twice = values(&["linearity_check_full_scale,tt,1.2679,mA,layout", "linearity_check_full_scale,tt,1.2,mA,layout"]);
        assert!(value_at(&twice, BLOCK_FULL_SCALE, "tt", "test").is_err());
        for bad in ["nan", "1.2x", ""] {
            let garbled = values(&[&format!("linearity_check_full_scale,tt,{bad},mA,layout")]);
            assert!(value_at(&garbled, BLOCK_FULL_SCALE, "tt", "test").is_err(), "{bad}");
        }
    }

    #[test]
    fn wiring_files_must_exist_and_read() {
        let folder = std::env::temp_dir().join(format!("bigsteer_wiring_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let write = |name: &str, text: &str| {
            let path = folder.join(name);
            std::fs::write(&path, text).unwrap();
            path.display().to_string()
        };
        let rows = "linearity_check_full_scale,tt,{fs},mA,layout\nlinearity_check_inl,tt,0.01,LSB,layout\n";
        let c = write("c.csv", &format!("row,where,value,unit,netlist\n{}", rows.replace("{fs}", "1.26")));
        let near = write("near.csv", &format!("row,where,value,unit,netlist\n{}", rows.replace("{fs}", "1.255")));
        let far = write("far.csv", &format!("row,where,value,unit,netlist\n{}", rows.replace("{fs}", "1.2")));
        let header = write("header.csv", &format!("row,place,value,unit,netlist\n{}", rows.replace("{fs}", "1.26")));
        let run = |c: &str, rc: &str| wiring(&["--c".to_string(), c.to_string(), "--rc".to_string(), rc.to_string()]);
        assert!(run(&c, &near).is_ok());
        assert!(run(&c, &far).is_err());
        assert!(run(&c, &header).is_err());
        assert!(run(&c, &folder.join("none.csv").display().to_string()).is_err());
        assert!(wiring(&["--c".to_string(), c.clone()]).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_falling_staircase_is_refused() {
        let mut swapped = levels(&[]);
        std::mem::swap(&mut swapped.out, &mut swapped.outb);
        assert!(linearity(&swapped).is_err());
    }

    #[test]
    fn a_raw_file_cut_short_fails() {
        let levels = levels(&[]);
        // the run ends inside code 63's window
        let early = raw_text(&levels, STAIRCASE.stop() - 1e-9, None);
        assert!(measured(&early).unwrap_err().to_string().contains("code 63"));
        // the file ends before the points that its header counts
        let whole = raw_text(&levels, STAIRCASE.stop(), None);
        let cut = &whole[..whole[..whole.len() * 2 / 3].rfind('\n').unwrap()];
        assert!(measured(cut).unwrap_err().to_string().contains("cut short"));
    }

    #[test]
    fn an_empty_window_fails() {
        let text = raw_text(&levels(&[]), STAIRCASE.stop(), Some(17));
        assert!(measured(&text).unwrap_err().to_string().contains("code 17"));
    }

    #[test]
    fn garbled_raw_files_fail() {
        let good = raw_text(&levels(&[]), STAIRCASE.stop(), None);
        assert!(measured(&good).is_ok());
        let cases = [
            good.replacen("\t-2.0", "\t-2.x", 1),
            good.replacen("No. Points:", "Points:", 1),
            good.replacen("Values:", "Value:", 1),
            good.replacen("i(vsenseb)", "i(vother)", 1),
            good.replacen("Flags: real", "Flags: complex", 1),
            good.replacen(" 5\t", " 6\t", 1),
            format!("{good} 9999\n"),
            String::new(),
        ];
        for (index, text) in cases.iter().enumerate() {
            assert_ne!(text, &good, "case {index} changed nothing");
            assert!(measured(text).is_err(), "case {index} was read");
        }
        assert!(Raw::read(Path::new("tests/cases/no_such.raw")).is_err());
    }

    #[test]
    fn windows_close_before_the_latching_edges() {
        // code 0 is latched at 75 ns, after one lead-in period, and read from 120 to 125 ns
        assert!((STAIRCASE.latch(0) - 75e-9).abs() < 1e-15);
        let (start, end) = STAIRCASE.window_of(0);
        assert!((start - 120e-9).abs() < 1e-15 && (end - 125e-9).abs() < 1e-15);
        assert!((STAIRCASE.stop() - 3275e-9).abs() < 1e-15);
    }

    /// Level of a PWL source of the deck at `time`.
    fn pwl_at(line: &str, time: f64) -> f64 {
        let inner = &line[line.find("pwl(").unwrap() + 4..line.rfind(')').unwrap()];
        let fields: Vec<&str> = inner.split_whitespace().collect();
        let value = |field: &str| match field {
            "{vdd}" => 1.0,
            field => field.trim_end_matches('n').parse::<f64>().unwrap() * if field.ends_with('n') { 1e-9 } else { 1.0 },
        };
        let points: Vec<(f64, f64)> = fields.chunks(2).map(|pair| (value(pair[0]), value(pair[1]))).collect();
        let next = points.partition_point(|&(t, _)| t <= time);
        if next == points.len() {
            return points[next - 1].1;
        }
        let ((t0, v0), (t1, v1)) = (points[next - 1], points[next]);
        v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    }

    #[test]
    fn the_deck_presents_each_code_before_the_edge_that_captures_it() {
        let deck = linearity_deck(&STAIRCASE, &SETTINGS);
        let sources: Vec<&str> = (0..BITS)
            .map(|bit| deck.lines().find(|line| line.starts_with(&format!("vd{bit} "))).unwrap())
            .collect();
        for code in 0..CODES {
            // the rising edge half a period before the latching edge
            let capture = STAIRCASE.latch(code) - STAIRCASE.period / 2.0;
            let read: usize = (0..BITS).map(|bit| (pwl_at(sources[bit], capture) as usize) << bit).sum();
            assert_eq!(read, code);
        }
        let windows = deck.lines().find(|line| line.starts_with("vwindow ")).unwrap();
        for code in 0..CODES {
            let (start, end) = STAIRCASE.window_of(code);
            assert!(windows.contains(&format!(" {} 0", nanoseconds(start))));
            assert!(windows.contains(&format!(" {} 0", nanoseconds(end))));
        }
        assert!(deck.contains(".tran 0.1n 3275.0n 0 "));
        assert!(deck.contains("write linearity.raw i(vsense) i(vsenseb) v(outp) v(outn)"));
    }

    #[test]
    fn the_tia_is_the_staircase_load_and_the_check_keeps_its_hold_sources() {
        let deck = linearity_deck(&STAIRCASE, &SETTINGS);
        for line in [
            "vsense iout inp 0",
            "vsenseb ioutb inn 0",
            "vocm vocm 0 {vocm}",
            "xload vdd 0 inp inn outp outn vocm tia",
            "cloadp outp 0 1p",
            "cloadn outn 0 1p",
            ".save i(vsense) i(vsenseb) v(outp) v(outn)",
        ] {
            assert!(deck.lines().any(|found| found == line), "no line '{line}'");
        }
        assert!(deck.contains(".param vref=0.3 vocm=0.9 tr=0.3n\n"));
        assert!(!deck.contains("vhold"));
        let check = check_deck(&STAIRCASE, &SETTINGS);
        assert!(check.contains("vsense iout hold 0\nvsenseb ioutb holdb 0\nvhold hold 0 {vout}\nvholdb holdb 0 {vout}\n"));
        assert!(!check.contains("tia") && check.contains(".save i(vsense) i(vsenseb)\n"));
    }
}
