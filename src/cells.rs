use crate::error::{Error, Result};
use crate::files::{self, SizeTables};
use std::collections::HashMap;
use std::path::{Path, PathBuf};

const STEP_MARK: &str = "# written by bigsteer ";

/// Numbers of a flat TOML file of tables, keyed "table.key".
pub fn read_sizes(path: &Path) -> Result<HashMap<String, f64>> {
    let tables: SizeTables = files::read_toml(path)?;
    let mut found = HashMap::new();
    for (table, entries) in tables {
        for (key, value) in entries {
            found.insert(format!("{table}.{key}"), value);
        }
    }
    if found.is_empty() {
        return Err(Error::Parse(format!("{} holds no sizes", path.display())));
    }
    Ok(found)
}

/// Replaces every <table.key> of a template with its size. Angle brackets are used because SPICE
/// decks already give braces and square brackets a meaning. Sizes are written to 0.01, the grid
/// of the layout's lengths; percentages (keys ending in _pct) to 0.001, as the trim step gives them.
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
        let scale = if key.ends_with("_pct") { 1000.0 } else { 100.0 };
        out.push_str(&format!("{}", (value * scale).round() / scale));
        rest = &rest[end + 1..];
    }
    out.push_str(rest);
    Ok(out)
}

/// Repeats each template line that holds {k} once for every unit of its device, k from 0, the
/// count being the "count" entry of the first size table that the line reads.
pub fn expand_units(template: &str, sizes: &HashMap<String, f64>) -> Result<String> {
    let mut out = String::new();
    for line in template.split_inclusive('\n') {
        if !line.contains("{k}") {
            out.push_str(line);
            continue;
        }
        let table = line
            .split('<')
            .nth(1)
            .and_then(|rest| rest.split('.').next())
            .ok_or_else(|| Error::Parse(format!("a repeated line reads no size: {}", line.trim_end())))?;
        let count = size_of(sizes, &format!("{table}.count"))?;
        if !(count >= 1.0 && count.fract() == 0.0) {
            return Err(Error::Parse(format!("{table}.count is {count}, not a whole number of units")));
        }
        for unit in 0..count as usize {
            out.push_str(&line.replace("{k}", &unit.to_string()));
        }
    }
    Ok(out)
}

/// The sizing step that wrote a chunk, from its "# written by bigsteer STEP" line.
fn step(chunk: &str) -> Option<String> {
    let rest = chunk.strip_prefix(STEP_MARK)?;
    Some(rest.split_whitespace().take(2).collect::<Vec<_>>().join(" "))
}

/// Puts one step's chunk of the sizes file in place. A chunk starts at its "# written by bigsteer
/// STEP" line, so each sizing step keeps the chunks of the others. The marks are comments, which
/// toml drops, so the chunks are cut at the marks and the merged text is parsed by the caller.
pub fn merge_chunk(existing: &str, fresh: &str) -> String {
    let own = step(fresh);
    let mut starts = vec![0];
    starts.extend(existing.match_indices(&format!("\n{STEP_MARK}")).map(|(at, _)| at + 1));
    starts.push(existing.len());
    let chunks = starts.windows(2).map(|pair| &existing[pair[0]..pair[1]]);

    let mut placed = false;
    let mut out = String::new();
    for chunk in chunks.filter(|chunk| !chunk.trim().is_empty()) {
        if own.is_some() && step(chunk) == own {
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

/// Writes one sizing step's chunk into the sizes file, keeping the other steps' chunks. The
/// merged file is parsed before it is written, so a garbled chunk of another step, or a table
/// that two steps both write, is refused rather than carried along.
pub fn write_chunk(path: &Path, text: &str) -> Result<()> {
    let existing = if path.exists() { files::read_text(path)? } else { String::new() };
    let merged = merge_chunk(&existing, text);
    files::parse_toml::<SizeTables>(&merged, &path.display().to_string())?;
    files::write_text(path, &merged)
}

pub fn parse_number(flag: &str, value: &str) -> Result<f64> {
    value
        .parse::<f64>()
        .ok()
        .filter(|number| number.is_finite() && *number > 0.0)
        .ok_or_else(|| Error::Parse(format!("{flag} wants a positive number, not {value}")))
}

/// The "--flag value" pairs of a command line, refusing a flag without its value.
pub fn option_pairs(args: &[String]) -> Result<Vec<(&str, &str)>> {
    let mut pairs = Vec::new();
    let mut rest = args.iter();
    while let Some(flag) = rest.next() {
        let value = rest
            .next()
            .ok_or_else(|| Error::Usage(format!("{flag} needs a value")))?;
        pairs.push((flag.as_str(), value.as_str()));
    }
    Ok(pairs)
}

pub fn parse_steps(flag: &str, value: &str) -> Result<usize> {
    value
        .parse()
        .ok()
        .filter(|count| *count > 0)
        .ok_or_else(|| Error::Parse(format!("{flag} wants a positive count, not {value}")))
}

const TRIM_FILE: &str = "design/trim.toml";
const TRIM_MARK: &str = "*@trim";
const TAPS: usize = 16;
const BASE_PARTS: usize = 4;
const NFET: &str = "sky130_fd_pr__nfet_01v8_lvt";
const PFET: &str = "sky130_fd_pr__pfet_01v8_lvt";

fn size_of(sizes: &HashMap<String, f64>, key: &str) -> Result<f64> {
    sizes
        .get(key)
        .copied()
        .ok_or_else(|| Error::Parse(format!("no size {key} in the sizes file")))
}

/// Sizes of the reference that follow from others: the op-amp's bias copies at half the mirror
/// output, the nbias diode split into ten units so that one unit is a tenth of its current, and
/// the upper device of the PTAT cascodes' bias at half the cascodes' width.
pub fn derive_reference_sizes(sizes: &mut HashMap<String, f64>) -> Result<()> {
    let half = size_of(sizes, "mirror_output.w")? / 2.0;
    let unit = size_of(sizes, "opamp_nbias.w")? / 10.0;
    let bias = size_of(sizes, "ptat.w")? / 2.0;
    sizes.insert("reference.mirror_half_w".into(), half);
    sizes.insert("reference.nbias_unit_w".into(), unit);
    sizes.insert("reference.ptat_bias_w".into(), bias);
    Ok(())
}

/// The sizes, with the trim step's string in place of the sizing default once it has written one,
/// and the name of the string's source.
pub fn sizes_with_trim(sizes_path: &Path, trim_path: &Path) -> Result<(HashMap<String, f64>, String)> {
    let mut sizes = read_sizes(sizes_path)?;
    if !trim_path.exists() {
        return Ok((sizes, "the sizes file's default range".into()));
    }
    for (key, value) in read_sizes(trim_path)? {
        sizes.insert(key, value);
    }
    Ok((sizes, trim_path.display().to_string()))
}

/// Lengths of the fifteen segments: the trim step's own, or the sizing default's equal ones.
pub fn segment_lengths(sizes: &HashMap<String, f64>) -> Result<Vec<f64>> {
    if sizes.contains_key("trim.segment0_l") {
        (0..TAPS - 1).map(|k| size_of(sizes, &format!("trim.segment{k}_l"))).collect()
    } else {
        Ok(vec![size_of(sizes, "trim.segment_l")?; TAPS - 1])
    }
}

/// Resistance of the string below tap `code`, in ohms, from the segment values of the trim step or
/// of the sizing default.
pub fn string_below(sizes: &HashMap<String, f64>, code: usize) -> Result<f64> {
    let base = size_of(sizes, "trim.base_kohm")? * 1e3;
    let segments: Vec<f64> = if sizes.contains_key("trim.segment0_ohm") {
        (0..TAPS - 1).map(|k| size_of(sizes, &format!("trim.segment{k}_ohm"))).collect::<Result<_>>()?
    } else {
        vec![size_of(sizes, "trim.segment_ohm")?; TAPS - 1]
    };
    Ok(base + segments[code.min(TAPS - 1)..].iter().sum::<f64>())
}

/// The trim string and its multiplexer, which are regular: fifteen res_high_po_2p85 segments from
/// the pass device's source t0 down to t15, the base below t15 in four parts down to the return
/// VSSR, and a tree of transmission gates that connects tap t(code) to the op-amp's sense input.
/// Code 0 senses the top of the string (the least current), code 15 the top of the base (the most).
pub fn trim_block(segments_l: &[f64], base_l: f64, source: &str) -> String {
    let round = |x: f64| (x * 100.0).round() / 100.0;
    let mut text = String::new();
    text.push_str(&format!("* trim string, segments from {source}\n"));
    for (k, segment_l) in segments_l.iter().enumerate() {
        text.push_str(&format!(
            "xseg{k} t{k} t{} VSS sky130_fd_pr__res_high_po_2p85 l={}\n",
            k + 1,
            round(*segment_l)
        ));
    }
    for k in 0..BASE_PARTS {
        let top = if k == 0 { format!("t{}", TAPS - 1) } else { format!("b{k}") };
        let bottom = if k + 1 == BASE_PARTS { "VSSR".to_string() } else { format!("b{}", k + 1) };
        text.push_str(&format!("xbase{k} {top} {bottom} VSS sky130_fd_pr__res_high_po_2p85 l={}\n", round(base_l)));
    }
    text.push_str("\n* trim bits and their complements\n");
    for bit in 0..4 {
        text.push_str(&format!("xip{bit} trimb{bit} TRIM{bit} VDD VDD {PFET} w=1 l=0.35\n"));
        text.push_str(&format!("xin{bit} trimb{bit} TRIM{bit} VSS VSS {NFET} w=0.65 l=0.35\n"));
    }
    text.push_str("\n* multiplexer: TRIM0 picks between neighbouring taps, TRIM3 makes the last choice\n");
    let mut names: Vec<String> = (0..TAPS).map(|k| format!("t{k}")).collect();
    for bit in 0..4 {
        let mut next = Vec::new();
        for (j, pair) in names.chunks(2).enumerate() {
            let out = if bit == 3 { "sense".to_string() } else { format!("m{bit}_{j}") };
            let (even, odd) = (&pair[0], &pair[1]);
            text.push_str(&format!("xtge{bit}_{j}n {even} trimb{bit} {out} VSS {NFET} w=0.65 l=0.35\n"));
            text.push_str(&format!("xtge{bit}_{j}p {even} TRIM{bit} {out} VDD {PFET} w=1 l=0.35\n"));
            text.push_str(&format!("xtgo{bit}_{j}n {odd} TRIM{bit} {out} VSS {NFET} w=0.65 l=0.35\n"));
            text.push_str(&format!("xtgo{bit}_{j}p {odd} trimb{bit} {out} VDD {PFET} w=1 l=0.35\n"));
            next.push(out);
        }
        names = next;
    }
    text.trim_end().to_string()
}

/// The matrix's dummy cell, which fills the 64th place: the unit cell with its source's gate on VSS,
/// so that it carries no current.
pub fn dummy_cell(unit: &str) -> Result<String> {
    const SOURCE: &str = "\nxms src VBN VSS VSS ";
    const SUBCKT: &str = "\n.subckt unit_cell ";
    if !unit.contains(SOURCE) || !unit.contains(SUBCKT) {
        return Err(Error::Parse("the unit cell's template has no .subckt unit_cell or no xms src VBN VSS VSS".into()));
    }
    let (_, body) = unit.split_once('\n').unwrap_or(("", unit));
    let body = body
        .replacen(SUBCKT, "\n.subckt dummy_cell ", 1)
        .replacen(SOURCE, "\nxms src VSS VSS VSS ", 1);
    Ok(format!("* dummy_cell: the unit cell with its current source's gate on VSS, the matrix's 64th cell\n{body}"))
}

pub fn run(args: &[String]) -> Result<()> {
    let paths = files::path_options(
        args,
        &[("--sizes", "design/sizes.toml"), ("--out", "netlist"), ("--benches", "benches"), ("--trim", TRIM_FILE)],
    )?;
    let (sizes_path, out, benches) = (&paths[0], &paths[1], &paths[2]);
    let (mut sizes, trim_source) = sizes_with_trim(sizes_path, &paths[3])?;
    derive_reference_sizes(&mut sizes)?;
    let outputs: [(&str, PathBuf, Option<fn(&str) -> Result<String>>); 12] = [
        ("netlist/unit_cell.template", out.join("unit_cell.spice"), None),
        ("netlist/unit_cell.template", out.join("dummy_cell.spice"), Some(dummy_cell)),
        ("netlist/bias_cell.template", out.join("bias_cell.spice"), None),
        ("netlist/reference.template", out.join("reference.spice"), None),
        ("netlist/ota.template", out.join("ota.spice"), None),
        ("netlist/tia_fb.template", out.join("tia_fb.spice"), None),
        ("benches/unit.template", benches.join("unit.sp"), None),
        ("benches/opamp.template", benches.join("opamp.sp"), None),
        ("benches/held.template", benches.join("held.sp"), None),
        ("benches/refunit.template", benches.join("refunit.sp"), None),
        ("benches/ota.template", benches.join("ota.sp"), None),
        ("benches/dip.template", benches.join("dip.sp"), None),
    ];
    for (template_path, path, derive) in outputs {
        let mut template = files::read_text(Path::new(template_path))?;
        if let Some(derive) = derive {
            template = derive(&template)?;
        }
        let (title, body) = template.split_once('\n').unwrap_or((&template, ""));
        let mut body = fill(&expand_units(body, &sizes)?, &sizes)?;
        if body.contains(TRIM_MARK) {
            let base_l = size_of(&sizes, "trim.base_l")?;
            body = body.replacen(TRIM_MARK, &trim_block(&segment_lengths(&sizes)?, base_l, &trim_source), 1);
        }
        let text = format!("{title}\n* written by bigsteer cells from the sizes file and {template_path}\n{body}");
        files::write_text(&path, &text)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;

    #[test]
    fn fill_takes_sizes_and_refuses_unknown_ones() {
        let sizes = HashMap::from([("source.w".to_string(), 5.004), ("source.l".to_string(), 2.6)]);
        assert_eq!(fill("x w=<source.w> l=<source.l> v={vdd}", &sizes).unwrap(), "x w=5 l=2.6 v={vdd}");
        let trim = HashMap::from([("trim.aim_pct".to_string(), 0.132), ("trim.base_l".to_string(), 35.644)]);
        assert_eq!(fill("<trim.aim_pct> <trim.base_l>", &trim).unwrap(), "0.132 35.64");
        assert!(fill("x w=<source.x>", &sizes).is_err());
        assert!(fill("x w=<source.w", &sizes).is_err());
    }

    #[test]
    fn dummy_cell_has_its_source_gate_on_vss() {
        let unit = fs::read_to_string("netlist/unit_cell.template").unwrap();
        let dummy = dummy_cell(&unit).unwrap();
        assert!(dummy.starts_with("* dummy_cell: "));
        assert!(dummy.contains("\n.subckt dummy_cell VDD VSS ROW ROWP COL CLK VLIM VSC VBN VBC IOUT IOUTB\n"));
        assert!(dummy.contains("\nxms src VSS VSS VSS "));
        assert!(!dummy.contains("unit_cell") && !dummy.contains(" VBN VSS VSS "));
        let changed: Vec<(&str, &str)> = unit.lines().skip(1).zip(dummy.lines().skip(1)).filter(|(a, b)| a != b).collect();
        assert_eq!(changed.len(), 2);
        assert!(dummy_cell(&unit.replace("xms src VBN", "xms src VBC")).is_err());
    }

    /// Follows the multiplexer from sense back to the tap that conducts for a code, taking only
    /// the gates whose n-device gate is high (its p-device gate is then low).
    fn sensed_tap(block: &str, code: usize) -> Option<String> {
        let high = |net: &str| {
            let (name, bit) = if let Some(b) = net.strip_prefix("trimb") {
                ("b", b)
            } else if let Some(b) = net.strip_prefix("TRIM") {
                ("t", b)
            } else {
                return None;
            };
            let bit: usize = bit.parse().ok()?;
            let set = code >> bit & 1 == 1;
            Some(if name == "t" { set } else { !set })
        };
        let gates: Vec<Vec<&str>> = block
            .lines()
            .filter(|line| line.starts_with("xtg") && line.contains(" VSS "))
            .map(|line| line.split_whitespace().collect())
            .collect();
        let mut node = "sense".to_string();
        for _ in 0..8 {
            if node.starts_with('t') && !node.starts_with("trim") {
                return Some(node);
            }
            let on: Vec<&Vec<&str>> = gates.iter().filter(|g| g[3] == node && high(g[2]) == Some(true)).collect();
            if on.len() != 1 {
                return None;
            }
            node = on[0][1].to_string();
        }
        None
    }

    #[test]
    fn every_code_senses_its_own_tap() {
        let block = trim_block(&[1.72; 15], 36.37, "a test");
        for code in 0..16 {
            assert_eq!(sensed_tap(&block, code), Some(format!("t{code}")), "code {code}");
        }
        let segments = block.lines().filter(|line| line.starts_with("xseg")).count();
        let base = block.lines().filter(|line| line.starts_with("xbase")).count();
        assert_eq!((segments, base), (15, 4));
        assert!(block.contains("xseg0 t0 t1 VSS sky130_fd_pr__res_high_po_2p85 l=1.72"));
        assert!(block.contains("xbase3 b3 VSSR VSS sky130_fd_pr__res_high_po_2p85 l=36.37"));
    }

    #[test]
    fn the_trim_steps_string_stands_in_place_of_the_default() {
        let folder = std::env::temp_dir().join(format!("bigsteer_cells_trim_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let trim = folder.join("trim.toml");
        let mut text = String::from("[trim]\nbase_kohm = 16.5\nbase_l = 35.1\naim_pct = 0.21\nstep_pct = 1.25\n");
        for k in 0..15 {
            text.push_str(&format!("segment{k}_ohm = {}\nsegment{k}_l = {}\n", 300.0 + k as f64, 1.5 + 0.01 * k as f64));
        }
        fs::write(&trim, text).unwrap();
        let out = folder.join("netlist");
        let benches = folder.join("benches");
        let args: Vec<String> = ["--trim", trim.to_str().unwrap(), "--out", out.to_str().unwrap(), "--benches", benches.to_str().unwrap()]
            .iter()
            .map(|arg| arg.to_string())
            .collect();
        run(&args).unwrap();
        let reference = fs::read_to_string(out.join("reference.spice")).unwrap();
        assert!(reference.contains(&format!("segments from {}", trim.display())));
        assert!(reference.contains("xseg0 t0 t1 VSS sky130_fd_pr__res_high_po_2p85 l=1.5\n"));
        assert!(reference.contains("xseg14 t14 t15 VSS sky130_fd_pr__res_high_po_2p85 l=1.64\n"));
        assert!(reference.contains("xbase3 b3 VSSR VSS sky130_fd_pr__res_high_po_2p85 l=35.1\n"));
        let (sizes, _) = sizes_with_trim(Path::new("design/sizes.toml"), &trim).unwrap();
        let below8: f64 = 16500.0 + (8..15).map(|k| 300.0 + k as f64).sum::<f64>();
        assert!((string_below(&sizes, 8).unwrap() - below8).abs() < 1e-9);
        assert_eq!(string_below(&sizes, 15).unwrap(), 16500.0);
        // without the trim step's file, the sizing default's equal segments
        let (default, source) = sizes_with_trim(Path::new("design/sizes.toml"), &folder.join("none.toml")).unwrap();
        assert_eq!(source, "the sizes file's default range");
        assert_eq!(segment_lengths(&default).unwrap(), vec![default["trim.segment_l"]; 15]);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn swapped_select_lines_are_seen_by_the_tap_walk() {
        // the walk itself must tell a tree with TRIM and trimb swapped on one level
        let block = trim_block(&[1.72; 15], 36.37, "a test").replace("xtge0_3n t6 trimb0", "xtge0_3n t6 TRIM0");
        assert_ne!(sensed_tap(&block, 6), Some("t6".to_string()));
    }

    #[test]
    fn reference_sizes_need_the_mirror_and_the_bias() {
        let mut sizes = HashMap::from([
            ("mirror_output.w".to_string(), 94.0),
            ("opamp_nbias.w".to_string(), 6.4),
            ("ptat.w".to_string(), 7.55),
        ]);
        derive_reference_sizes(&mut sizes).unwrap();
        assert_eq!(sizes["reference.mirror_half_w"], 47.0);
        assert!((sizes["reference.nbias_unit_w"] - 0.64).abs() < 1e-9);
        assert!((sizes["reference.ptat_bias_w"] - 3.775).abs() < 1e-9);
        let mut missing = HashMap::from([("mirror_output.w".to_string(), 94.0)]);
        assert!(derive_reference_sizes(&mut missing).is_err());
        let mut missing = HashMap::from([("mirror_output.w".to_string(), 94.0), ("opamp_nbias.w".to_string(), 6.4)]);
        assert!(derive_reference_sizes(&mut missing).is_err());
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
        fs::write(&good, "# note\n[source]\nw = 5.0\nl = 2.6\n\n[prediction]\nsamples = 40\n").unwrap();
        let sizes = read_sizes(&good).unwrap();
        assert_eq!(sizes.get("source.l"), Some(&2.6));
        assert_eq!(sizes.get("prediction.samples"), Some(&40.0));
        for (name, text) in [
            ("garbled", "[source]\nw = five\n"),
            ("loose", "w = 5.0\n"),
            ("empty", "# nothing\n"),
            ("bare", "[source]\n"),
        ] {
            let path = folder.join(format!("{name}.toml"));
            fs::write(&path, text).unwrap();
            assert!(read_sizes(&path).is_err(), "{name} was accepted");
        }
        assert!(read_sizes(&folder.join("missing.toml")).is_err());
    }

    #[test]
    fn committed_sizes_are_read() {
        let sizes = read_sizes(Path::new("design/sizes.toml")).unwrap();
        assert_eq!(sizes["source.l"], 3.2);
        assert_eq!(sizes["ptat.ratio"], 8.0);
        assert_eq!(sizes["reference.lift_l"], 36.72);
    }

    #[test]
    fn chunk_writes_refuse_garbled_files_and_shared_tables() {
        let folder = std::env::temp_dir().join(format!("bigsteer_chunks_{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        let unit = "# written by bigsteer size unit from a\n[source]\nw = 1\n";
        let opamp = "# written by bigsteer size opamp from a\n[opamp_input]\nw = 2\n";
        let path = folder.join("new/sizes.toml");
        write_chunk(&path, unit).unwrap();
        write_chunk(&path, opamp).unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), format!("{unit}\n{opamp}"));

        let garbled = folder.join("garbled.toml");
        fs::write(&garbled, "# written by bigsteer size unit from a\n[source]\nw = one\n").unwrap();
        assert!(write_chunk(&garbled, opamp).is_err());
        let shared = "# written by bigsteer size opamp from a\n[source]\nw = 2\n";
        assert!(write_chunk(&path, shared).is_err());
        assert_eq!(fs::read_to_string(&path).unwrap(), format!("{unit}\n{opamp}"));
    }
}
