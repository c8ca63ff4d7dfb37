use crate::cells::{option_pairs, parse_number, parse_steps};
use crate::error::{Error, Result};
use crate::files::TomlChunk;
use crate::spice;
use crate::gmid::{
    at_least, by_gm_id, diode_at, in_saturation, least, least_named, load_tables, loop_figures, lookup, rebias,
    scaled, Corner, Device, Figures, Tables, CORNERS,
};
use std::f64::consts::PI;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

pub const VREF_V: f64 = 0.3;
const IREF_A: f64 = 20e-6;
const BIAS_A: f64 = 10e-6;
const LENGTHS_UM: [f64; 5] = [0.5, 1.0, 2.0, 2.6, 4.0];
const INPUT_L_MAX_UM: f64 = 2.0;
const PASS_L_UM: f64 = 0.9;
const SINK_HEADROOM_V: f64 = 0.12;
const LOAD_HEADROOM_V: f64 = 0.2;

// gm/ID of each role
const INPUT_GM_ID: f64 = 14.0;
const TAIL_GM_ID: f64 = 10.0;
const SINK_GM_ID: f64 = 10.0;
const NCASCODE_GM_ID: f64 = 14.0;
const PCASCODE_GM_ID: f64 = 12.0;
const PLOAD_GM_ID: f64 = 10.0;
const PASS_GM_ID: f64 = 8.0;

// rough parasitics for the phase margin estimate
const COX_LV_F_UM2: f64 = 8.3e-15;
const COX_NATIVE_F_UM2: f64 = 4.4e-15;
const JUNCTION_F_UM: f64 = 0.8e-15;
const MIM_F_UM2: f64 = 2e-15;
const PM_MARGIN_DEG: f64 = 5.0;
const CAP_GROWTH: f64 = 1.4;

const RUN_BASE: &str = "build/opamp";

// the reference block around the op-amp
const I_FULL_A: f64 = 20e-6;
const TRIM_RANGE: f64 = 0.10;
const TRIM_SEGMENTS: f64 = 15.0;
const TRIM_BASE_PARTS: f64 = 4.0;
const CASCODE_SOURCE_V: f64 = 0.68;
const SWITCH_LIFT_V: f64 = 0.1;
const LIMIT_LIFT_V: f64 = 0.15;
const LIMIT_A: f64 = 1e-6;
const LIFT_PARTS: f64 = 4.0;

// PTAT beta multiplier: unit device at L = 4 um against eight units, two units copied into the
// mirror's input. The PTAT share of the full current is set so that its slope (about 1700 ppm/K
// of itself in the held-code runs, n kT/q ln 8 over a res_high_po) cancels the string's 535 ppm/K.
const PTAT_L_UM: f64 = 4.0;
const PTAT_GM_ID: f64 = 16.0;
const PTAT_RATIO: f64 = 8.0;
pub const PTAT_A: f64 = 2.25e-6;
pub const PTAT_COPIES: f64 = 2.0;
const PTAT_VDS_V: f64 = 0.5;
const PTAT_STEPS: usize = 20;
const NFET: &str = "sky130_fd_pr__nfet_01v8_lvt";
const PFET: &str = "sky130_fd_pr__pfet_01v8_lvt";
const NATIVE: &str = "sky130_fd_pr__nfet_03v3_nvt";

pub struct Options {
    pub tables: PathBuf,
    pub out: PathBuf,
    pub gain_db: f64,
    pub phase_margin_deg: f64,
    pub steps: usize,
}

impl Default for Options {
    fn default() -> Self {
        Options {
            tables: PathBuf::from("design/tables"),
            out: PathBuf::from("design/sizes.toml"),
            gain_db: 60.0,
            phase_margin_deg: 60.0,
            steps: 8,
        }
    }
}

#[derive(Clone, Debug)]
pub struct Design {
    pub l_um: f64,
    pub input: Device,
    pub tail: Device,
    pub sink: Device,
    pub ncascode: Device,
    pub pcascode: Device,
    pub pload: Device,
    pub pass: Device,
    pub nbias: Device,
    pub pbias: Device,
    pub ncbias: Device,
    pub pcbias: Device,
    pub cap_pf: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Simulated {
    pub figures: Figures,
    pub margins: Vec<(String, f64)>,
    pub pass_margin_v: f64,
    pub out_v: f64,
}

pub fn run(args: &[String]) -> Result<()> {
    if args.first().map(String::as_str) != Some("opamp") {
        return Err(Error::Usage(
            "usage: bigsteer size opamp [--tables DIR] [--out FILE] [--gain-db DB] [--phase-margin DEG] [--steps N]"
                .into(),
        ));
    }
    let options = parse_options(&args[1..])?;
    let text = size_opamp(&options)?;
    crate::cells::write_chunk(&options.out, &text)?;
    print!("{text}");
    Ok(())
}

pub fn parse_options(args: &[String]) -> Result<Options> {
    let mut options = Options::default();
    for (flag, value) in option_pairs(args)? {
        match flag {
            "--tables" => options.tables = PathBuf::from(value),
            "--out" => options.out = PathBuf::from(value),
            "--gain-db" => options.gain_db = parse_number(flag, value)?,
            "--phase-margin" => options.phase_margin_deg = parse_number(flag, value)?,
            "--steps" => options.steps = parse_steps(flag, value)?,
            _ => return Err(Error::Usage(format!("unknown option {flag}"))),
        }
    }
    if options.phase_margin_deg >= 90.0 {
        return Err(Error::Design(format!(
            "a phase margin of {} degrees is beyond what a one-pole loop gives",
            options.phase_margin_deg
        )));
    }
    Ok(options)
}

pub fn size_opamp(options: &Options) -> Result<String> {
    let tables = load_tables(&options.tables)?;

    // shortest length whose predicted gain holds at every corner
    let mut index = None;
    let mut best = f64::NEG_INFINITY;
    for (position, l_um) in LENGTHS_UM.iter().enumerate() {
        let design = design_at(&tables, *l_um)?;
        let gain = least(&CORNERS.map(|corner| {
            (
                corner.name,
                predict(&tables, &design, corner)
                    .map(|f| f.gain_db)
                    .unwrap_or(f64::NEG_INFINITY),
            )
        }))
        .1;
        best = best.max(gain);
        if gain >= options.gain_db && index.is_none() {
            index = Some(position);
        }
    }
    let Some(mut index) = index else {
        return Err(Error::Design(format!(
            "loop gain target {} dB is beyond the {best:.1} dB that the tables give at L up to {} um",
            options.gain_db,
            LENGTHS_UM[LENGTHS_UM.len() - 1]
        )));
    };

    let lib = spice::combined_lib()?;
    let narrow = crate::size::resistor_fit("sky130_fd_pr__res_high_po_0p35", Path::new(RUN_BASE))?;
    let resistor_l = (narrow.length_um(VREF_V / IREF_A) * 10.0).round() / 10.0;
    let mirror = mirror_diode(&tables, &options.out)?;

    let mut design = design_at(&tables, LENGTHS_UM[index])?;
    design.cap_pf = compensation(&tables, &design, options.phase_margin_deg + PM_MARGIN_DEG)?;
    let mut outcome = Vec::new();
    for step in 0..options.steps {
        outcome = CORNERS
            .iter()
            .map(|corner| simulate(&lib, &design, &mirror, resistor_l, *corner).map(|s| (*corner, s)))
            .collect::<Result<Vec<_>>>()?;
        let gains: Vec<(&str, f64)> = outcome.iter().map(|(c, s)| (c.name, s.figures.gain_db)).collect();
        let margins: Vec<(&str, f64)> = outcome
            .iter()
            .map(|(c, s)| (c.name, s.figures.phase_margin_deg))
            .collect();
        let gain_short = least(&gains).1 < options.gain_db;
        let phase_short = least(&margins).1 < options.phase_margin_deg;
        eprintln!(
            "step {step}: L = {} um, C = {:.2} pF, least gain {:.1} dB, least phase margin {:.1} degrees",
            design.l_um,
            design.cap_pf,
            least(&gains).1,
            least(&margins).1
        );
        if gain_short && index + 1 < LENGTHS_UM.len() {
            index += 1;
            let cap_pf = design.cap_pf;
            design = design_at(&tables, LENGTHS_UM[index])?;
            let needed = compensation(&tables, &design, options.phase_margin_deg + PM_MARGIN_DEG)?;
            design.cap_pf = needed.max(cap_pf);
        } else if phase_short {
            design.cap_pf *= CAP_GROWTH;
        } else {
            break;
        }
    }
    judge(&outcome, options)?;

    let predicted = CORNERS
        .iter()
        .map(|corner| predict(&tables, &design, *corner))
        .collect::<Result<Vec<_>>>()?;
    let mut chunk = report(options, &design, &predicted, &outcome);
    reference_chunk(&mut chunk, &tables, &narrow)?;
    chunk.finish()
}

/// Names the first figure and corner that misses its target.
pub fn judge(outcome: &[(Corner, Simulated)], options: &Options) -> Result<()> {
    let by = |key: fn(&Simulated) -> f64| outcome.iter().map(|(c, s)| (c.name, key(s))).collect::<Vec<_>>();
    at_least("loop gain", "dB", &by(|s| s.figures.gain_db), options.gain_db)?;
    at_least("phase margin", "degrees", &by(|s| s.figures.phase_margin_deg), options.phase_margin_deg)?;
    for (corner, simulated) in outcome {
        in_saturation(corner.name, &simulated.margins)?;
    }
    Ok(())
}

/// Sizes at nominal supply for one length of the signal devices.
pub fn design_at(tables: &Tables, l_um: f64) -> Result<Design> {
    let vdd = CORNERS[0].vdd_v;
    let half = IREF_A / 2.0;
    let input_l = l_um.min(INPUT_L_MAX_UM);

    let pass = by_gm_id(&tables.native, PASS_L_UM, 0.4, VREF_V, PASS_GM_ID, IREF_A)?;
    let out_v = VREF_V + pass.point.vgs_v;

    let sink = by_gm_id(&tables.nfet, l_um, 0.2, 0.0, SINK_GM_ID, IREF_A)?;
    let fold_v = sink.point.vdsat_v + SINK_HEADROOM_V;
    let sink = rebias(&tables.nfet, &sink, fold_v, 0.0)?;
    let ncascode = by_gm_id(&tables.nfet, l_um, out_v - fold_v, fold_v, NCASCODE_GM_ID, half)?;

    let pload = by_gm_id(&tables.pfet, l_um, 0.2, 0.0, PLOAD_GM_ID, half)?;
    let load_v = pload.point.vdsat_v + LOAD_HEADROOM_V;
    let pload = rebias(&tables.pfet, &pload, load_v, 0.0)?;
    let pcascode = by_gm_id(&tables.pfet, l_um, vdd - load_v - out_v, load_v, PCASCODE_GM_ID, half)?;

    let input = by_gm_id(&tables.pfet, input_l, 0.4, 0.0, INPUT_GM_ID, half)?;
    let input = rebias(&tables.pfet, &input, VREF_V + input.point.vgs_v - fold_v, 0.0)?;
    let tail = by_gm_id(
        &tables.pfet,
        l_um,
        vdd - VREF_V - input.point.vgs_v,
        0.0,
        TAIL_GM_ID,
        IREF_A,
    )?;

    // bias from the reference current, at half of it
    let nbias = scaled(&sink, BIAS_A);
    let pbias = scaled(&tail, BIAS_A);
    let ncbias = diode_at(&tables.nfet, &LENGTHS_UM, l_um, ncascode.point.vgs_v + fold_v, BIAS_A)?;
    let pcbias = diode_at(&tables.pfet, &LENGTHS_UM, l_um, pcascode.point.vgs_v + load_v, BIAS_A)?;

    Ok(Design {
        l_um,
        input,
        tail,
        sink,
        ncascode,
        pcascode,
        pload,
        pass,
        nbias,
        pbias,
        ncbias,
        pcbias,
        cap_pf: 0.0,
    })
}

/// Small-signal figures of the loop from the tables at one corner's supply. The tables hold tt at
/// 27 C only, so ss and ff differ here by their supply alone.
pub fn predict(tables: &Tables, design: &Design, corner: Corner) -> Result<Figures> {
    let vdd = corner.vdd_v;
    let pass = &design.pass;
    let out_v = VREF_V + pass.point.vgs_v;
    let fold_v = design.sink.point.vds_v;
    let load_v = design.pload.point.vds_v;
    let input = rebias(
        &tables.pfet,
        &design.input,
        VREF_V + design.input.point.vgs_v - fold_v,
        0.0,
    )?;
    let ncascode = rebias(&tables.nfet, &design.ncascode, out_v - fold_v, fold_v)?;
    let pcascode = rebias(&tables.pfet, &design.pcascode, vdd - load_v - out_v, load_v)?;
    let (sink, pload) = (&design.sink, &design.pload);

    // output resistance and gain
    let below = 1.0 / (sink.gds() + input.gds());
    let r_down = (1.0 + ncascode.gm() / ncascode.gds()) * below + 1.0 / ncascode.gds();
    let r_up = (1.0 + pcascode.gm() / pcascode.gds()) / pload.gds() + 1.0 / pcascode.gds();
    let r_out = r_down * r_up / (r_down + r_up);
    let amplifier = input.gm() * r_out;

    // source follower into the resistor, body effect from the table's two bulk biases
    let body = lookup(
        &tables.native,
        PASS_L_UM,
        pass.point.vds_v,
        0.4,
        pass.current_a / pass.w_um,
        |p| p.id_per_w_a_um,
    )?;
    let zero = lookup(
        &tables.native,
        PASS_L_UM,
        pass.point.vds_v,
        0.0,
        pass.current_a / pass.w_um,
        |p| p.id_per_w_a_um,
    )?;
    let eta = ((body.vth_v - zero.vth_v) / 0.4).max(0.0);
    let resistor = VREF_V / IREF_A;
    let follower = pass.gm() * resistor / (1.0 + (pass.gm() * (1.0 + eta) + pass.gds()) * resistor);
    let loop_gain = amplifier * follower;

    // poles
    let c_fold = ncascode.gate_cap(COX_LV_F_UM2) + JUNCTION_F_UM * (sink.w_um + input.w_um + ncascode.w_um);
    let c_mirror = 2.0 * pload.gate_cap(COX_LV_F_UM2) + JUNCTION_F_UM * (pcascode.w_um + ncascode.w_um);
    let c_out = design.cap_pf * 1e-12
        + (1.0 - follower) * pass.gate_cap(COX_NATIVE_F_UM2)
        + JUNCTION_F_UM * (pass.w_um + ncascode.w_um + pcascode.w_um);
    let fold = ncascode.gm() / c_fold;
    let mirror = pload.gm() / c_mirror;
    let dominant = 1.0 / (r_out * c_out);
    let unity = dominant * (loop_gain * loop_gain - 1.0).max(0.0).sqrt();
    let lag =
        (unity / dominant).atan() + (unity / fold).atan() + (unity / mirror).atan() - (unity / (2.0 * mirror)).atan();
    Ok(Figures {
        gain_db: 20.0 * loop_gain.log10(),
        phase_margin_deg: 180.0 - lag.to_degrees(),
        ugf_hz: unity / (2.0 * PI),
    })
}

/// The smallest capacitor, on a fixed geometric grid, whose predicted phase margin at tt reaches `target_deg`.
fn compensation(tables: &Tables, design: &Design, target_deg: f64) -> Result<f64> {
    let mut trial = design.clone();
    for step in 0..60 {
        trial.cap_pf = 0.1 * 1.1f64.powi(step);
        if predict(tables, &trial, CORNERS[0])?.phase_margin_deg >= target_deg {
            return Ok((trial.cap_pf * 100.0).round() / 100.0);
        }
    }
    Err(Error::Design(format!(
        "no capacitor up to {:.0} pF gives {target_deg} degrees",
        trial.cap_pf
    )))
}

pub fn mim_side_um(cap_pf: f64) -> f64 {
    ((cap_pf * 1e-12 / MIM_F_UM2).sqrt() / 0.5).ceil() * 0.5
}

/// The PTAT source from the table: the unit device at the PTAT gm/ID, and the resistor that takes
/// the V_GS difference between one unit and eight units at the same current, with the eight
/// units' source raised by that drop (fixed-point steps, a count).
pub struct Ptat {
    pub unit: Device,
    pub drop_v: f64,
    pub resistor_ohm: f64,
}

pub fn ptat_design(tables: &Tables) -> Result<Ptat> {
    let unit = by_gm_id(&tables.nfet, PTAT_L_UM, PTAT_VDS_V, 0.0, PTAT_GM_ID, PTAT_A)?;
    let density = PTAT_A / (PTAT_RATIO * unit.w_um);
    let mut drop_v = 0.0;
    for _ in 0..PTAT_STEPS {
        let eight = lookup(&tables.nfet, PTAT_L_UM, PTAT_VDS_V, drop_v, density, |p| p.id_per_w_a_um)?;
        drop_v = unit.point.vgs_v - eight.vgs_v;
    }
    if !(drop_v > 0.0) {
        return Err(Error::Design(format!("the PTAT pair gives no V_GS difference ({drop_v:.4} V)")));
    }
    Ok(Ptat {
        unit,
        drop_v,
        resistor_ohm: drop_v / PTAT_A,
    })
}

/// The reference block's resistors and the PTAT source, as tables of the sizes file: the trim
/// string spans full scale +-10 % with the PTAT current added (until the trim step writes
/// design/trim.toml), the level of the switch cascodes' sources for VSC, and the VLIM replica's lifts.
fn reference_chunk(chunk: &mut TomlChunk, tables: &Tables, narrow: &crate::size::ResistorFit) -> Result<()> {
    let ptat = ptat_design(tables)?;
    let ptat_total = PTAT_COPIES * PTAT_A;
    let wide = crate::size::resistor_fit("sky130_fd_pr__res_high_po_2p85", Path::new(RUN_BASE))?;
    let total = VREF_V / ((1.0 - TRIM_RANGE) * I_FULL_A - ptat_total);
    let base = VREF_V / ((1.0 + TRIM_RANGE) * I_FULL_A - ptat_total);
    let segment = (total - base) / TRIM_SEGMENTS;
    let u = &ptat.unit;
    chunk
        .table("ptat")
        .number("w", u.w_um, 2)
        .number("l", u.l_um, 2)
        .number("id_ua", PTAT_A * 1e6, 2)
        .number("gm_id", u.point.gm_id_per_v, 2)
        .number("ratio", PTAT_RATIO, 0)
        .number("copies", PTAT_COPIES, 0)
        .number("drop_mv", ptat.drop_v * 1e3, 1)
        .number("resistor_kohm", ptat.resistor_ohm * 1e-3, 2)
        .number("rp_l", narrow.length_um(ptat.resistor_ohm), 2);
    chunk
        .table("trim")
        .number("range", TRIM_RANGE, 2)
        .number("segments", TRIM_SEGMENTS, 0)
        .number("base_kohm", base * 1e-3, 3)
        .number("segment_ohm", segment, 1)
        .number("base_l", wide.length_um(base / TRIM_BASE_PARTS), 2)
        .number("segment_l", wide.length_um(segment), 2);
    chunk
        .table("reference")
        .number("vsc_l", narrow.length_um(CASCODE_SOURCE_V / (I_FULL_A - ptat_total) / 2.0), 2)
        .number("rl_l", narrow.length_um(SWITCH_LIFT_V / I_FULL_A), 2)
        .number("lift_l", narrow.length_um(LIMIT_LIFT_V / LIMIT_A / LIFT_PARTS), 2);
    Ok(())
}

// kit runs

/// The PMOS mirror diode above the pass device. It matches the mirror outputs of the unit step when
/// those are in the sizes file, and otherwise a gm/ID of 10 at L = 4 um.
fn mirror_diode(tables: &Tables, sizes: &Path) -> Result<(f64, f64)> {
    if let Ok(found) = crate::cells::read_sizes(sizes) {
        if let (Some(w), Some(l)) = (found.get("mirror_output.w"), found.get("mirror_output.l")) {
            return Ok((*w, *l));
        }
    }
    let device = by_gm_id(&tables.pfet, 4.0, 0.6, 0.0, 10.0, IREF_A)?;
    Ok((device.w_um, device.l_um))
}

const MONITORED: [(&str, &str); 11] = [
    ("tail", PFET),
    ("input_p", PFET),
    ("input_n", PFET),
    ("sink_l", NFET),
    ("sink_r", NFET),
    ("ncascode_l", NFET),
    ("ncascode_r", NFET),
    ("pcascode_l", PFET),
    ("pcascode_r", PFET),
    ("pload_l", PFET),
    ("pload_r", PFET),
];

pub fn loop_deck(lib: &Path, design: &Design, mirror: &(f64, f64), resistor_l: f64, corner: Corner) -> String {
    let d = design;
    let size = |device: &Device| format!("w={:.2} l={:.2}", device.w_um, device.l_um);
    let side = mim_side_um(d.cap_pf);
    let mut deck = format!(
        "* reference loop gain, {} corner\n.lib {} {}\n.temp {}\n",
        corner.name,
        lib.display(),
        corner.name,
        corner.temp_c
    );
    let _ = write!(
        deck,
        "vdd vdd 0 {vdd}\nvref ref 0 {VREF_V}\n\
         * bias currents, copies of the reference current\n\
         ibn vdd nbias {BIAS_A}\nibc vdd ncbias {BIAS_A}\nibp pbias 0 {BIAS_A}\nipc pcbias 0 {BIAS_A}\n\
         xnbias nbias nbias 0 0 {NFET} {}\nxncbias ncbias ncbias 0 0 {NFET} {}\n\
         xpbias pbias pbias vdd vdd {PFET} {}\nxpcbias pcbias pcbias vdd vdd {PFET} {}\n\
         * folded cascode\n\
         xtail tail pbias vdd vdd {PFET} {}\n\
         xinput_p fold_l ref tail tail {PFET} {}\nxinput_n fold_r inm tail tail {PFET} {}\n\
         xsink_l fold_l nbias 0 0 {NFET} {}\nxsink_r fold_r nbias 0 0 {NFET} {}\n\
         xncascode_l gate ncbias fold_l 0 {NFET} {}\nxncascode_r out ncbias fold_r 0 {NFET} {}\n\
         xpcascode_l gate pcbias load_l vdd {PFET} {}\nxpcascode_r out pcbias load_r vdd {PFET} {}\n\
         xpload_l load_l gate vdd vdd {PFET} {}\nxpload_r load_r gate vdd vdd {PFET} {}\n\
         xcomp out 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}\n\
         * reference branch\n\
         xdiode diode diode vdd vdd {PFET} w={:.2} l={:.2}\n\
         xpass diode out top 0 {NATIVE} {}\n\
         xtrim top 0 0 sky130_fd_pr__res_high_po_0p35 l={resistor_l}\n\
         * loop break at the inverting input, closed for the operating point\n\
         lbreak top inm 1e9\ncbreak inm drive 1\nvdrive drive 0 dc 0 ac 1\n",
        size(&d.nbias),
        size(&d.ncbias),
        size(&d.pbias),
        size(&d.pcbias),
        size(&d.tail),
        size(&d.input),
        size(&d.input),
        size(&d.sink),
        size(&d.sink),
        size(&d.ncascode),
        size(&d.ncascode),
        size(&d.pcascode),
        size(&d.pcascode),
        size(&d.pload),
        size(&d.pload),
        mirror.0,
        mirror.1,
        size(&d.pass),
        vdd = corner.vdd_v,
    );
    deck += ".control\nop\n";
    for (name, model) in MONITORED.iter().chain([("pass", NATIVE)].iter()) {
        let _ = writeln!(deck, "let vds_{name} = @m.x{name}.m{model}[vds]\nlet vdsat_{name} = @m.x{name}.m{model}[vdsat]\nprint vds_{name} vdsat_{name}");
    }
    deck += "let out_v = v(out)\nprint out_v\n";
    deck += "ac dec 20 0.1 10g\nlet gain = -v(top)/v(inm)\nlet hz = real(frequency)\nlet re = real(gain)\nlet im = imag(gain)\n";
    deck += "wrdata loop.txt hz re im\n.endc\n.end\n";
    deck
}

fn simulate(lib: &Path, design: &Design, mirror: &(f64, f64), resistor_l: f64, corner: Corner) -> Result<Simulated> {
    let folder = spice::run_folder(Path::new(RUN_BASE), &format!("loop_{}", corner.name))?;
    let printed = spice::values(&spice::run(
        &folder,
        &loop_deck(lib, design, mirror, resistor_l, corner),
    )?);
    let value = |name: &str| {
        printed
            .get(name)
            .copied()
            .ok_or_else(|| Error::Spice(format!("the {} loop run printed no {name}", corner.name)))
    };
    let margin = |name: &str| -> Result<f64> {
        Ok(value(&format!("vds_{name}"))?.abs() - value(&format!("vdsat_{name}"))?.abs())
    };
    let margins = MONITORED
        .iter()
        .map(|(name, _)| margin(name).map(|m| (name.to_string(), m)))
        .collect::<Result<Vec<_>>>()?;
    let rows = spice::read_wrdata(&folder.join("loop.txt"), 3)?;
    let response: Vec<(f64, f64, f64)> = rows.iter().map(|row| (row[0], row[1], row[2])).collect();
    let figures = loop_figures(&response).map_err(|reason| Error::Design(format!("{} loop: {reason}", corner.name)))?;
    Ok(Simulated {
        figures,
        margins,
        pass_margin_v: margin("pass")?,
        out_v: value("out_v")?,
    })
}

// sizes file

fn report(options: &Options, design: &Design, predicted: &[Figures], outcome: &[(Corner, Simulated)]) -> TomlChunk {
    let mut chunk = TomlChunk::new(&[
        format!("written by bigsteer size opamp from {}", options.tables.display()),
        "sizes in um, currents in uA, capacitance in pF, frequencies in MHz".to_string(),
    ]);
    let d = design;
    let devices = [
        ("opamp_input", &d.input),
        ("opamp_tail", &d.tail),
        ("opamp_sink", &d.sink),
        ("opamp_ncascode", &d.ncascode),
        ("opamp_pcascode", &d.pcascode),
        ("opamp_pload", &d.pload),
        ("opamp_nbias", &d.nbias),
        ("opamp_pbias", &d.pbias),
        ("opamp_ncbias", &d.ncbias),
        ("opamp_pcbias", &d.pcbias),
        ("opamp_pass", &d.pass),
    ];
    for (name, device) in devices {
        let p = &device.point;
        chunk
            .table(name)
            .number("w", device.w_um, 2)
            .number("l", device.l_um, 2)
            .number("id_ua", device.current_a * 1e6, 1)
            .number("vgs", p.vgs_v, 3)
            .number("vds", p.vds_v, 3)
            .number("vdsat", p.vdsat_v, 3)
            .number("gm_id", p.gm_id_per_v, 2)
            .number("gm_gds", p.gm_gds, 1);
    }
    let side = mim_side_um(d.cap_pf);
    chunk.table("opamp_comp").number("c_pf", d.cap_pf, 2).number("w", side, 1).number("l", side, 1);
    chunk.table("opamp_result");
    for ((corner, simulated), prediction) in outcome.iter().zip(predicted) {
        let n = corner.name;
        let s = &simulated.figures;
        let (_, margin) = least_named(&simulated.margins);
        chunk
            .number(&format!("gain_db_predicted_{n}"), prediction.gain_db, 1)
            .number(&format!("gain_db_{n}"), s.gain_db, 1)
            .number(&format!("phase_margin_deg_predicted_{n}"), prediction.phase_margin_deg, 1)
            .number(&format!("phase_margin_deg_{n}"), s.phase_margin_deg, 1)
            .number(&format!("ugf_mhz_predicted_{n}"), prediction.ugf_hz * 1e-6, 2)
            .number(&format!("ugf_mhz_{n}"), s.ugf_hz * 1e-6, 2)
            .number(&format!("saturation_margin_v_{n}"), margin, 3)
            .number(&format!("pass_margin_v_{n}"), simulated.pass_margin_v, 3)
            .number(&format!("out_v_{n}"), simulated.out_v, 3);
    }
    chunk
}

#[cfg(test)]
mod tests {
    use super::*;

    fn strings(args: &[&str]) -> Vec<String> {
        args.iter().map(|arg| arg.to_string()).collect()
    }

    #[test]
    fn infeasible_gain_is_refused_by_name() {
        let mut options = parse_options(&strings(&["--gain-db", "200"])).unwrap();
        options.out = std::env::temp_dir().join(format!("bigsteer_opamp_{}.toml", std::process::id()));
        let message = size_opamp(&options).unwrap_err().to_string();
        assert!(message.contains("loop gain target 200 dB"), "{message}");
        assert!(!options.out.exists());
    }

    #[test]
    fn missing_table_is_refused() {
        let options = parse_options(&strings(&["--tables", "design/no_tables"])).unwrap();
        assert!(matches!(size_opamp(&options), Err(Error::Io(_))));
    }

    #[test]
    fn garbled_options_are_refused() {
        assert!(matches!(
            parse_options(&strings(&["--gain-db", "sixty"])),
            Err(Error::Parse(_))
        ));
        assert!(matches!(
            parse_options(&strings(&["--phase-margin", "-5"])),
            Err(Error::Parse(_))
        ));
        assert!(matches!(
            parse_options(&strings(&["--steps", "0"])),
            Err(Error::Parse(_))
        ));
        assert!(matches!(
            parse_options(&strings(&["--phase-margin", "95"])),
            Err(Error::Design(_))
        ));
        assert!(parse_options(&strings(&["--gain-db"])).is_err());
    }

    fn simulated(gain_db: f64, phase_margin_deg: f64, margin: f64) -> Simulated {
        Simulated {
            figures: Figures {
                gain_db,
                phase_margin_deg,
                ugf_hz: 1e6,
            },
            margins: vec![("tail".into(), 0.2), ("sink_r".into(), margin)],
            pass_margin_v: 0.1,
            out_v: 0.5,
        }
    }

    #[test]
    fn judge_names_the_worst_corner_in_either_order() {
        let options = Options::default();
        let tt = (CORNERS[0], simulated(70.0, 58.0, 0.1));
        let ss = (CORNERS[1], simulated(65.0, 50.0, 0.1));
        for outcome in [vec![tt.clone(), ss.clone()], vec![ss.clone(), tt.clone()]] {
            let message = judge(&outcome, &options).unwrap_err().to_string();
            assert!(message.contains("phase margin 50.0 degrees at ss"), "{message}");
        }
        let tt = (CORNERS[0], simulated(58.0, 65.0, 0.1));
        let ss = (CORNERS[1], simulated(52.0, 70.0, 0.1));
        for outcome in [vec![tt.clone(), ss.clone()], vec![ss.clone(), tt.clone()]] {
            let message = judge(&outcome, &options).unwrap_err().to_string();
            assert!(message.contains("loop gain 52.0 dB at ss"), "{message}");
        }
        let outcome = vec![
            (CORNERS[0], simulated(70.0, 65.0, 0.1)),
            (CORNERS[2], simulated(70.0, 65.0, -0.02)),
        ];
        let message = judge(&outcome, &options).unwrap_err().to_string();
        assert!(message.contains("sink_r leaves saturation at ff"), "{message}");
        assert!(judge(&[(CORNERS[0], simulated(70.0, 65.0, 0.1))], &options).is_ok());
    }

    #[test]
    fn ptat_current_matches_a_simulation_of_the_pair() {
        // the unit diode at the design current sets the gate; eight units over the resistor
        // must then carry the same current, within 10 %, which a factor of 2 in the resistor
        // or a swapped pair would break
        let tables = load_tables(Path::new("design/tables")).unwrap();
        let ptat = ptat_design(&tables).unwrap();
        let lib = spice::combined_lib().unwrap();
        let w = ptat.unit.w_um;
        let mut deck = format!(
            "ptat pair\n.lib {} tt\n.temp 27\nib 0 g {PTAT_A}\nxm1 g g 0 0 {NFET} w={w} l={PTAT_L_UM}\n\
             vd d 0 {PTAT_VDS_V}\nrp s 0 {}\n",
            lib.display(),
            ptat.resistor_ohm
        );
        for k in 0..PTAT_RATIO as usize {
            deck += &format!("xm2_{k} d g s 0 {NFET} w={w} l={PTAT_L_UM}\n");
        }
        deck += ".control\nop\nlet eight = -i(vd)\nprint eight\n.endc\n.end\n";
        let folder = spice::run_folder(Path::new("build/tests"), "ptat_pair").unwrap();
        let found = spice::values(&spice::run(&folder, &deck).unwrap());
        let eight = found["eight"];
        assert!((eight / PTAT_A - 1.0).abs() < 0.1, "eight units carry {eight} A against {PTAT_A} A");
        assert!(ptat.resistor_ohm > 20e3 && ptat.resistor_ohm < 80e3, "{}", ptat.resistor_ohm);
    }

    #[test]
    fn predicted_gain_matches_the_tt_simulation() {
        let tables = load_tables(Path::new("design/tables")).unwrap();
        let lib = spice::combined_lib().unwrap();
        let mut design = design_at(&tables, 2.0).unwrap();
        design.cap_pf = compensation(&tables, &design, 65.0).unwrap();
        let predicted = predict(&tables, &design, CORNERS[0]).unwrap();
        let simulated = simulate(&lib, &design, &(126.75, 4.0), 14.0, CORNERS[0]).unwrap();
        let difference = predicted.gain_db - simulated.figures.gain_db;
        // the two agree within about 1 dB, so 3 dB still fails a factor of 2 in either direction
        assert!(
            difference.abs() < 3.0,
            "predicted {predicted:?}, simulated {:?}",
            simulated.figures
        );
    }
}
