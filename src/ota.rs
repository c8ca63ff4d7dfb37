use crate::cells::{expand_units, fill, option_pairs, parse_number, parse_steps};
use crate::error::{Error, Result};
use crate::files::{self, TomlChunk};
use crate::gmid::{
    at_least, by_gm_id, in_saturation, least, load_tables, lookup, loop_figures, scaled, Corner, Device, Figures, Tables,
    CORNERS,
};
use crate::opamp::mim_side_um;
use crate::size::{resistor_fit, ResistorFit};
use crate::spice;
use std::collections::HashMap;
use std::f64::consts::PI;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

pub const OTA_TEMPLATE: &str = "netlist/ota.template";
pub const FEEDBACK_TEMPLATE: &str = "netlist/tia_fb.template";
const RUN_BASE: &str = "build/ota";

// currents
const BIAS_A: f64 = 20e-6;
const TAIL_A: f64 = 300e-6;
const QUIESCENT_A: f64 = 1.2e-3;
pub const FULL_SCALE_A: f64 = 1.26e-3;

// the share of each first-stage load on the common-mode line, and the line's diode as a fraction
// of that load
const CM_SHARE: f64 = 0.75;
const CM_DIODE_SHARE: f64 = 1.0;

// lengths and gm/ID of each role
const BIAS_L_UM: f64 = 2.0;
const INPUT_L_UM: f64 = 0.5;
const LOAD_L_UM: f64 = 1.0;
const DRIVER_L_UM: f64 = 0.35;
const SINK_L_UM: f64 = 0.5;
const CM_INPUT_L_UM: f64 = 1.0;
const SOURCE_L_UM: f64 = 1.0;
const BIAS_GM_ID: f64 = 10.0;
const INPUT_GM_ID: f64 = 14.0;
const LOAD_GM_ID: f64 = 6.0;
const DRIVER_GM_ID: f64 = 8.0;
const CM_INPUT_GM_ID: f64 = 12.0;
const SINK_GM_ID: f64 = 10.0;
const SOURCE_GM_ID: f64 = 6.0;

// operating points the tables are read at
const INPUT_CM_V: f64 = 0.9;
const TAIL_V: f64 = 0.25;
const TAIL_MIN_V: f64 = 0.2;
const SINK_VDS_V: f64 = 0.9;
const TABLE_VDS_V: f64 = 0.6;

// start-up: a pull-up of about 1 uA against a long sense device on the outputs' mid-point, which
// takes over above about 0.57 V there, so that the clamps hold the drivers on until the input pair
// conducts and let go well below the 0.9 V of normal operation
const START_PULL: (f64, f64) = (0.42, 1.25);
const START_SENSE: (f64, f64) = (1.0, 2.0);
const START_CLAMP: (f64, f64) = (10.0, 0.5);

// passives
const FEEDBACK_OHM: f64 = 150.0;
const FEEDBACK_TAU_S: f64 = 3e-9;
const SENSE_OHM: f64 = 20e3;
const SENSE_SIDE_UM: f64 = 10.0;
const MID_OHM: f64 = 50e3;
const MIM_UNIT_UM: f64 = 30.0;
const MIM_AREA_F_UM2: f64 = 2e-15;
const MIM_EDGE_F_UM: f64 = 0.19e-15;
const ZERO_OVER_GM: f64 = 2.0;

// the bench around the schematic: the DAC's largest output capacitance and the load
const DAC_CAP_F: f64 = 0.83e-12;
const LOAD_CAP_F: f64 = 1e-12;
const CAP_GROWTH: f64 = 1.25;

pub struct Options {
    pub tables: PathBuf,
    pub out: PathBuf,
    pub gain_db: f64,
    pub phase_margin_deg: f64,
    pub cm_phase_margin_deg: f64,
    pub ugf_mhz: f64,
    pub steps: usize,
}

impl Default for Options {
    fn default() -> Self {
        Options {
            tables: PathBuf::from("design/tables"),
            out: PathBuf::from("design/sizes.toml"),
            gain_db: 60.0,
            phase_margin_deg: 60.0,
            cm_phase_margin_deg: 45.0,
            ugf_mhz: 250.0,
            steps: 6,
        }
    }
}

#[derive(Clone, Debug)]
pub struct Design {
    pub bias: Device,
    pub tail: Device,
    pub input: Device,
    pub load: Device,
    pub mid_load: Device,
    pub cm_tail: Device,
    pub cm_input: Device,
    pub cm_load: Device,
    pub driver: Device,
    pub sink: Device,
    pub sink_bias: Device,
    pub source_bias: Device,
    pub source: Device,
    pub miller_pf: f64,
    pub zero_ohm: f64,
    pub bias_ohm: f64,
    pub feedback_units: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Simulated {
    pub differential: Figures,
    pub common: Figures,
    pub cm_error_mv: f64,
    pub margins: Vec<(String, f64)>,
    pub supply_ma: f64,
}

pub fn run(args: &[String]) -> Result<()> {
    if args.first().map(String::as_str) != Some("ota") {
        return Err(Error::Usage(
            "usage: bigsteer size ota [--tables DIR] [--out FILE] [--gain-db DB] [--phase-margin DEG] [--cm-phase-margin DEG] [--ugf-mhz MHZ] [--steps N]".into(),
        ));
    }
    let options = parse_options(&args[1..])?;
    let text = size_ota(&options)?;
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
            "--cm-phase-margin" => options.cm_phase_margin_deg = parse_number(flag, value)?,
            "--ugf-mhz" => options.ugf_mhz = parse_number(flag, value)?,
            "--steps" => options.steps = parse_steps(flag, value)?,
            _ => return Err(Error::Usage(format!("unknown option {flag}"))),
        }
    }
    for (what, margin) in [("phase margin", options.phase_margin_deg), ("common-mode phase margin", options.cm_phase_margin_deg)] {
        if margin >= 90.0 {
            return Err(Error::Design(format!(
                "a {what} of {margin} degrees is beyond what a loop with one dominant pole gives"
            )));
        }
    }
    if !(options.ugf_mhz > 0.0) {
        return Err(Error::Parse(format!("--ugf-mhz wants a positive frequency, not {}", options.ugf_mhz)));
    }
    Ok(options)
}

pub fn size_ota(options: &Options) -> Result<String> {
    let tables = load_tables(&options.tables)?;
    let mut design = design(&tables, options.ugf_mhz * 1e6)?;
    let fits = Fits::new()?;
    let lib = spice::combined_lib()?;

    let mut outcome = Vec::new();
    for step in 0..options.steps {
        let sizes = sizes(&design, &fits);
        outcome = CORNERS
            .iter()
            .map(|corner| simulate(&lib, &sizes, *corner).map(|s| (*corner, s)))
            .collect::<Result<Vec<_>>>()?;
        let margins: Vec<(&str, f64)> = outcome
            .iter()
            .map(|(c, s)| (c.name, s.differential.phase_margin_deg))
            .collect();
        let (_, least_margin) = least(&margins);
        eprintln!("step {step}: Miller {:.2} pF, least phase margin {least_margin:.1} degrees", design.miller_pf);
        if least_margin >= options.phase_margin_deg {
            break;
        }
        design.miller_pf = (design.miller_pf * CAP_GROWTH * 100.0).round() / 100.0;
    }
    judge(&outcome, options)?;
    slew_check(&design)?;

    let predicted = predict(&tables, &design)?;
    report(options, &design, &fits, predicted, &outcome)?.finish()
}

/// Refuses a corner whose loop margins or saturation miss; the gain is the specification's stretch
/// row and is reported against its target rather than refused.
pub fn judge(outcome: &[(Corner, Simulated)], options: &Options) -> Result<()> {
    let by = |key: fn(&Simulated) -> f64| outcome.iter().map(|(c, s)| (c.name, key(s))).collect::<Vec<_>>();
    at_least("phase margin", "degrees", &by(|s| s.differential.phase_margin_deg), options.phase_margin_deg)?;
    at_least(
        "common-mode phase margin",
        "degrees",
        &by(|s| s.common.phase_margin_deg),
        options.cm_phase_margin_deg,
    )?;
    for (corner, simulated) in outcome {
        in_saturation(corner.name, &simulated.margins)?;
    }
    Ok(())
}

/// The first stage's slew rate into the Miller capacitor, and the rate at which a full-scale step
/// must move the output across C_f, both in V/us.
pub fn slew_rates(design: &Design) -> (f64, f64) {
    let unit_f = MIM_AREA_F_UM2 * MIM_UNIT_UM * MIM_UNIT_UM + MIM_EDGE_F_UM * 4.0 * MIM_UNIT_UM;
    let stage = TAIL_A / (design.miller_pf * 1e-12) * 1e-6;
    let needed = FULL_SCALE_A / (unit_f * design.feedback_units as f64) * 1e-6;
    (stage, needed)
}

/// Refuses a first stage that slews slower than a full-scale step needs across C_f.
pub fn slew_check(design: &Design) -> Result<()> {
    let (stage, needed) = slew_rates(design);
    if !(stage >= needed) {
        return Err(Error::Design(format!(
            "the first stage slews at {stage:.0} V/us, below the {needed:.0} V/us of I_FS / C_f"
        )));
    }
    Ok(())
}

/// The sizes from the tables at tt and 27 C: currents by ratio from one bias diode, each signal
/// device at its gm/ID, and the mid-point load a copy of the driver at the same length, so that the
/// output stage's quiescent current follows the first stage's by ratio at every corner.
pub fn design(tables: &Tables, ugf_hz: f64) -> Result<Design> {
    let vdd = CORNERS[0].vdd_v;
    let half = TAIL_A / 2.0;
    let bias = by_gm_id(&tables.nfet, BIAS_L_UM, TABLE_VDS_V, 0.0, BIAS_GM_ID, BIAS_A)?;
    let tail = scaled(&bias, TAIL_A);
    let input = by_gm_id(&tables.nfet, INPUT_L_UM, 0.4, TAIL_V, INPUT_GM_ID, half)?;
    let load = by_gm_id(&tables.pfet, LOAD_L_UM, TABLE_VDS_V, 0.0, LOAD_GM_ID, CM_SHARE * half)?;
    let driver = by_gm_id(&tables.pfet, DRIVER_L_UM, TABLE_VDS_V, 0.0, DRIVER_GM_ID, QUIESCENT_A)?;
    let mid_load = scaled(&driver, (1.0 - CM_SHARE) * half);
    let cm_current = CM_DIODE_SHARE * CM_SHARE * half;
    let cm_load = scaled(&load, cm_current);
    let cm_tail = scaled(&bias, 2.0 * cm_current);
    let cm_input = by_gm_id(&tables.nfet, CM_INPUT_L_UM, 0.4, TAIL_V, CM_INPUT_GM_ID, cm_current)?;
    if !(input.point.vgs_v + TAIL_MIN_V <= INPUT_CM_V) {
        return Err(Error::Design(format!(
            "the input pair needs V_GS {:.3} V, which leaves the tail less than {TAIL_MIN_V} V at {INPUT_CM_V} V",
            input.point.vgs_v
        )));
    }

    // the sinks copy their diode at a higher V_DS, so their width is cut by the table's output
    // conductance over that difference
    let sink_bias = by_gm_id(&tables.nfet, SINK_L_UM, TABLE_VDS_V, 0.0, SINK_GM_ID, BIAS_A)?;
    let rise = (SINK_VDS_V - sink_bias.point.vgs_v) * sink_bias.point.gm_id_per_v / sink_bias.point.gm_gds;
    let sink = grid_width(&sink_bias, QUIESCENT_A / (1.0 + rise.max(0.0)), QUIESCENT_A);

    let source_bias = by_gm_id(&tables.pfet, SOURCE_L_UM, TABLE_VDS_V, 0.0, SOURCE_GM_ID, BIAS_A)?;
    let source = scaled(&source_bias, FULL_SCALE_A / 2.0);

    let miller_pf = (input.gm() / (2.0 * PI * ugf_hz) * 1e12 * 100.0).round() / 100.0;
    let zero_ohm = ZERO_OVER_GM / driver.gm();
    let bias_ohm = (vdd - bias.point.vgs_v) / BIAS_A;
    let unit_f = MIM_AREA_F_UM2 * MIM_UNIT_UM * MIM_UNIT_UM + MIM_EDGE_F_UM * 4.0 * MIM_UNIT_UM;
    let feedback_units = (FEEDBACK_TAU_S / FEEDBACK_OHM / unit_f).round().max(1.0) as usize;
    Ok(Design {
        bias,
        tail,
        input,
        load,
        mid_load,
        cm_tail,
        cm_input,
        cm_load,
        driver,
        sink,
        sink_bias,
        source_bias,
        source,
        miller_pf,
        zero_ohm,
        bias_ohm,
        feedback_units,
    })
}

/// A copy of `device` whose width is scaled to `width_current_a` and which carries `current_a`.
fn grid_width(device: &Device, width_current_a: f64, current_a: f64) -> Device {
    Device {
        current_a,
        ..scaled(device, width_current_a)
    }
}

/// The differential gain from the tables: each stage's transconductance over the conductances at
/// its output. The first stage sees its mid-point resistor, the second the sense resistor and,
/// through the feedback resistor, the input source.
pub fn predict(tables: &Tables, design: &Design) -> Result<f64> {
    let at = |points: &[crate::gmid::Point], device: &Device, vds_v: f64| -> Result<Device> {
        let point = lookup(points, device.l_um, vds_v, 0.0, device.current_a / device.w_um, |p| p.id_per_w_a_um)?;
        Ok(Device {
            point,
            ..device.clone()
        })
    };
    let vdd = CORNERS[0].vdd_v;
    let out_v = INPUT_CM_V;
    let gate_v = vdd - design.mid_load.point.vgs_v;
    let input = at(&tables.nfet, &design.input, gate_v - TAIL_V)?;
    let load = at(&tables.pfet, &design.load, vdd - gate_v)?;
    let mid_load = at(&tables.pfet, &design.mid_load, vdd - gate_v)?;
    let driver = at(&tables.pfet, &design.driver, vdd - out_v)?;
    let sink = at(&tables.nfet, &design.sink, TABLE_VDS_V)?;
    let source = at(&tables.pfet, &design.source, vdd - INPUT_CM_V)?;
    let first = input.gm() / (input.gds() + load.gds() + mid_load.gds() + 1.0 / MID_OHM);
    let second = driver.gm() / (driver.gds() + sink.gds() + 1.0 / SENSE_OHM + 1.0 / (FEEDBACK_OHM + 1.0 / source.gds()));
    Ok(20.0 * (first * second).log10())
}

/// Resistor fits for the lengths, one run of the kit per model.
pub struct Fits {
    narrow: ResistorFit,
    wide: ResistorFit,
}

impl Fits {
    pub fn new() -> Result<Self> {
        Ok(Fits {
            narrow: resistor_fit("sky130_fd_pr__res_high_po_0p35", Path::new(RUN_BASE))?,
            wide: resistor_fit("sky130_fd_pr__res_high_po_5p73", Path::new(RUN_BASE))?,
        })
    }
}

fn length(fit: &ResistorFit, what: &str, ohms: f64) -> Result<f64> {
    let l = fit.length_um(ohms);
    if !(l >= 0.5) {
        return Err(Error::Design(format!("{what} of {ohms:.0} ohm is shorter than 0.5 um of its resistor ({l:.2} um)")));
    }
    Ok(l)
}

/// The sizes as the templates read them, "table.key" to value.
pub fn sizes(design: &Design, fits: &Fits) -> HashMap<String, f64> {
    let mut sizes = HashMap::new();
    let mut put = |table: &str, key: &str, value: f64| {
        sizes.insert(format!("{table}.{key}"), value);
    };
    let d = design;
    for (name, device) in devices(d) {
        put(name, "w", device.w_um);
        put(name, "l", device.l_um);
    }
    for (name, (w, l)) in [("ota_start_pull", START_PULL), ("ota_start_sense", START_SENSE), ("ota_start_clamp", START_CLAMP)] {
        put(name, "w", w);
        put(name, "l", l);
    }
    let miller = mim_side_um(d.miller_pf);
    put("ota_miller", "w", miller);
    put("ota_miller", "l", miller);
    put("tia_feedback_cap", "w", MIM_UNIT_UM);
    put("tia_feedback_cap", "l", MIM_UNIT_UM);
    put("tia_feedback_cap", "count", d.feedback_units as f64);
    put("tia_sense_cap", "w", SENSE_SIDE_UM);
    put("tia_sense_cap", "l", SENSE_SIDE_UM);
    // a resistor too short for its model is caught by the report, which calls length()
    put("ota_bias_resistor", "l", fits.narrow.length_um(d.bias_ohm));
    put("ota_mid_resistor", "l", fits.narrow.length_um(MID_OHM));
    put("ota_zero_resistor", "l", fits.wide.length_um(d.zero_ohm));
    put("tia_feedback", "l", fits.wide.length_um(FEEDBACK_OHM));
    put("tia_sense", "l", fits.narrow.length_um(SENSE_OHM));
    sizes
}

fn devices(d: &Design) -> [(&'static str, &Device); 13] {
    [
        ("ota_bias", &d.bias),
        ("ota_tail", &d.tail),
        ("ota_input", &d.input),
        ("ota_load", &d.load),
        ("ota_mid_load", &d.mid_load),
        ("ota_cm_tail", &d.cm_tail),
        ("ota_cm_input", &d.cm_input),
        ("ota_cm_load", &d.cm_load),
        ("ota_driver", &d.driver),
        ("ota_sink", &d.sink),
        ("ota_sink_bias", &d.sink_bias),
        ("ota_source_bias", &d.source_bias),
        ("ota_source", &d.source),
    ]
}

/// The two cells' subcircuits as `bigsteer cells` writes them, from the templates and `sizes`.
pub fn cells_text(sizes: &HashMap<String, f64>) -> Result<String> {
    let mut text = String::new();
    for path in [OTA_TEMPLATE, FEEDBACK_TEMPLATE] {
        let template = files::read_text(Path::new(path))?;
        text += &fill(&expand_units(&template, sizes)?, sizes)?;
        text.push('\n');
    }
    Ok(text)
}

// kit runs

const MONITORED: [(&str, &str); 6] = [
    ("xm1p", "nfet"),
    ("xm1n", "nfet"),
    ("xmdp", "pfet"),
    ("xmdn", "pfet"),
    ("xmsp", "nfet"),
    ("xmsn", "nfet"),
];

/// The tia on its schematic at one corner and code 0, where one output sources and the other sinks
/// the full 0.63 mA: DAC stand-ins of ideal currents with their capacitance, the load, and breaks
/// for double injection at the OTA's outputs (differential) and at its sense input (common mode).
pub fn loop_deck(lib: &Path, sizes: &HashMap<String, f64>, corner: Corner) -> Result<String> {
    let mut deck = format!(
        "* tia loops, {} corner\n.lib {} {}\n.temp {}\n",
        corner.name,
        lib.display(),
        corner.name,
        corner.temp_c
    );
    deck += &cells_text(sizes)?;
    let _ = write!(
        deck,
        "vdd vdd 0 {vdd}\nvocm vocm 0 {INPUT_CM_V}\n\
         iip inp 0 0\niin inn 0 {FULL_SCALE_A}\ncip inp 0 {DAC_CAP_F}\ncin inn 0 {DAC_CAP_F}\n\
         xota vdd 0 inp inn ap an vocm cg ota\n\
         xfb 0 inp inn bp bn cs tia_fb\n\
         clp bp 0 {LOAD_CAP_F}\ncln bn 0 {LOAD_CAP_F}\n\
         vzp bp jp dc 0 ac 0\nvap jp ap 0\nizp 0 jp dc 0 ac 0\n\
         vzn bn jn dc 0 ac 0\nvan jn an 0\nizn 0 jn dc 0 ac 0\n\
         vzc cg jc dc 0 ac 0\nvac jc cs 0\nizc 0 jc dc 0 ac 0\n\
         .nodeset v(inp)={INPUT_CM_V} v(inn)={INPUT_CM_V} v(bp)={INPUT_CM_V} v(bn)={INPUT_CM_V} v(cs)={INPUT_CM_V}\n\
         .options klu\n.control\nop\n",
        vdd = corner.vdd_v,
    );
    for (name, kind) in MONITORED {
        let model = format!("@m.xota.{name}.msky130_fd_pr__{kind}_01v8_lvt");
        let _ = writeln!(
            deck,
            "let vds_{name} = abs({model}[vds])\nlet vdsat_{name} = abs({model}[vdsat])\nprint vds_{name} vdsat_{name}"
        );
    }
    deck += "let cm_error_mv = ((v(bp) + v(bn)) / 2 - v(vocm)) * 1e3\nlet supply_ma = -i(vdd) * 1e3\nprint cm_error_mv supply_ma\n";
    // each break: voltage injection, then current injection, combined after Middlebrook; the op
    // is plot op1, so the voltage run of break k is plot ac(2k+1)
    let breaks = [
        ("dm", [("vzp", 1), ("vzn", -1)], [("izp", 1), ("izn", -1)], "v(ap)-v(an)", "v(bp)-v(bn)", "i(vap)-i(van)", "i(vzp)-i(vzn)"),
        ("cm", [("vzc", 1), ("vzc", 1)], [("izc", 1), ("izc", 1)], "v(cs)", "v(cg)", "i(vac)", "i(vzc)"),
    ];
    for (index, (tag, voltage, current, a, b, ia, ib)) in breaks.iter().enumerate() {
        for (name, value) in voltage {
            let _ = writeln!(deck, "alter {name} ac = {value}");
        }
        let _ = writeln!(deck, "ac dec 20 1k 3g\nlet tv = -({a})/({b})");
        for (name, _) in voltage {
            let _ = writeln!(deck, "alter {name} ac = 0");
        }
        for (name, value) in current {
            let _ = writeln!(deck, "alter {name} ac = {value}");
        }
        let _ = writeln!(
            deck,
            "ac dec 20 1k 3g\nlet ti = -({ia})/({ib})\nlet tv = ac{}.tv\nlet t = (tv*ti - 1)/(tv + ti + 2)\n\
             let hz = real(frequency)\nlet re = real(t)\nlet im = imag(t)\nwrdata {tag}.txt hz re im",
            2 * index + 1
        );
        for (name, _) in current {
            let _ = writeln!(deck, "alter {name} ac = 0");
        }
    }
    deck += ".endc\n.end\n";
    Ok(deck)
}

pub fn simulate(lib: &Path, sizes: &HashMap<String, f64>, corner: Corner) -> Result<Simulated> {
    let folder = spice::run_folder(Path::new(RUN_BASE), &format!("loop_{}", corner.name))?;
    let printed = spice::values(&spice::run(&folder, &loop_deck(lib, sizes, corner)?)?);
    let value = |name: &str| {
        printed
            .get(name)
            .copied()
            .ok_or_else(|| Error::Spice(format!("the {} tia run printed no {name}", corner.name)))
    };
    let margins = MONITORED
        .iter()
        .map(|(name, _)| Ok((name.to_string(), value(&format!("vds_{name}"))? - value(&format!("vdsat_{name}"))?)))
        .collect::<Result<Vec<_>>>()?;
    let figures = |tag: &str| -> Result<Figures> {
        let rows = spice::read_wrdata(&folder.join(format!("{tag}.txt")), 3)?;
        let response: Vec<(f64, f64, f64)> = rows.iter().map(|row| (row[0], row[1], row[2])).collect();
        // a loop gain that starts negative means a positive loop inside the broken plant, and its
        // margin would mean nothing
        if let Some(first) = response.first() {
            if !(first.1 > 0.0) {
                return Err(Error::Design(format!(
                    "{} {tag} loop starts at {:.0} degrees, so its plant holds a positive loop",
                    corner.name,
                    first.2.atan2(first.1).to_degrees()
                )));
            }
        }
        loop_figures(&response).map_err(|reason| Error::Design(format!("{} {tag} loop: {reason}", corner.name)))
    };
    Ok(Simulated {
        differential: figures("dm")?,
        common: figures("cm")?,
        cm_error_mv: value("cm_error_mv")?,
        margins,
        supply_ma: value("supply_ma")?,
    })
}

// sizes file

fn report(options: &Options, design: &Design, fits: &Fits, predicted_db: f64, outcome: &[(Corner, Simulated)]) -> Result<TomlChunk> {
    let mut chunk = TomlChunk::new(&[
        format!("written by bigsteer size ota from {}", options.tables.display()),
        "sizes in um, currents in uA, resistance in ohm, capacitance in pF, frequencies in MHz".to_string(),
    ]);
    let d = design;
    for (name, device) in devices(d) {
        let p = &device.point;
        chunk
            .table(name)
            .number("w", device.w_um, 2)
            .number("l", device.l_um, 2)
            .number("id_ua", device.current_a * 1e6, 1)
            .number("vgs", p.vgs_v, 3)
            .number("vdsat", p.vdsat_v, 3)
            .number("gm_id", p.gm_id_per_v, 2);
    }
    for (name, (w, l)) in [("ota_start_pull", START_PULL), ("ota_start_sense", START_SENSE), ("ota_start_clamp", START_CLAMP)] {
        chunk.table(name).number("w", w, 2).number("l", l, 2);
    }
    let miller = mim_side_um(d.miller_pf);
    let (stage, needed) = slew_rates(d);
    chunk
        .table("ota_miller")
        .number("c_pf", d.miller_pf, 2)
        .number("w", miller, 1)
        .number("l", miller, 1)
        .number("slew_v_us", stage, 0)
        .number("slew_needed_v_us", needed, 0);
    let resistors = [
        ("ota_bias_resistor", &fits.narrow, d.bias_ohm),
        ("ota_mid_resistor", &fits.narrow, MID_OHM),
        ("ota_zero_resistor", &fits.wide, d.zero_ohm),
        ("tia_feedback", &fits.wide, FEEDBACK_OHM),
        ("tia_sense", &fits.narrow, SENSE_OHM),
    ];
    for (name, fit, ohms) in resistors {
        let l = length(fit, name, ohms)?;
        chunk.table(name).number("ohm", ohms, 0).number("l", l, 2);
    }
    let unit_pf = (MIM_AREA_F_UM2 * MIM_UNIT_UM * MIM_UNIT_UM + MIM_EDGE_F_UM * 4.0 * MIM_UNIT_UM) * 1e12;
    chunk
        .table("tia_feedback_cap")
        .number("c_pf", unit_pf * d.feedback_units as f64, 2)
        .number("count", d.feedback_units as f64, 0)
        .number("w", MIM_UNIT_UM, 1)
        .number("l", MIM_UNIT_UM, 1);
    chunk.table("tia_sense_cap").number("w", SENSE_SIDE_UM, 1).number("l", SENSE_SIDE_UM, 1);
    chunk.table("ota_result").number("gain_db_predicted_tt", predicted_db, 1);
    for (corner, simulated) in outcome {
        let n = corner.name;
        let (_, margin) = crate::gmid::least_named(&simulated.margins);
        chunk
            .number(&format!("gain_db_{n}"), simulated.differential.gain_db, 1)
            .number(&format!("phase_margin_deg_{n}"), simulated.differential.phase_margin_deg, 1)
            .number(&format!("ugf_mhz_{n}"), simulated.differential.ugf_hz * 1e-6, 1)
            .number(&format!("cm_gain_db_{n}"), simulated.common.gain_db, 1)
            .number(&format!("cm_phase_margin_deg_{n}"), simulated.common.phase_margin_deg, 1)
            .number(&format!("cm_error_mv_{n}"), simulated.cm_error_mv, 1)
            .number(&format!("saturation_margin_v_{n}"), margin, 3)
            .number(&format!("supply_ma_{n}"), simulated.supply_ma, 2);
    }
    let gains: Vec<(&str, f64)> = outcome.iter().map(|(c, s)| (c.name, s.differential.gain_db)).collect();
    let (corner, gain) = least(&gains);
    if gain < options.gain_db {
        eprintln!(
            "note: the gain reaches {gain:.1} dB at {corner}, short of the {} dB stretch row",
            options.gain_db
        );
    }
    Ok(chunk)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn strings(args: &[&str]) -> Vec<String> {
        args.iter().map(|arg| arg.to_string()).collect()
    }

    #[test]
    fn missing_tables_are_refused() {
        let options = parse_options(&strings(&["--tables", "design/no_tables"])).unwrap();
        assert!(matches!(size_ota(&options), Err(Error::Io(_))));
    }

    #[test]
    fn garbled_and_infeasible_options_are_refused() {
        assert!(matches!(parse_options(&strings(&["--ugf-mhz", "fast"])), Err(Error::Parse(_))));
        assert!(matches!(parse_options(&strings(&["--ugf-mhz", "-5"])), Err(Error::Parse(_))));
        assert!(matches!(parse_options(&strings(&["--steps", "0"])), Err(Error::Parse(_))));
        assert!(matches!(parse_options(&strings(&["--phase-margin", "95"])), Err(Error::Design(_))));
        assert!(matches!(parse_options(&strings(&["--cm-phase-margin", "90"])), Err(Error::Design(_))));
        assert!(matches!(parse_options(&strings(&["--bandwidth", "1"])), Err(Error::Usage(_))));
        assert!(parse_options(&strings(&["--gain-db"])).is_err());
    }

    fn simulated(margin_deg: f64, cm_margin_deg: f64, sink_margin_v: f64) -> Simulated {
        let figures = |phase_margin_deg| Figures {
            gain_db: 45.0,
            phase_margin_deg,
            ugf_hz: 2e8,
        };
        Simulated {
            differential: figures(margin_deg),
            common: figures(cm_margin_deg),
            cm_error_mv: 1.0,
            margins: vec![("xm1p".into(), 0.2), ("xmsp".into(), sink_margin_v)],
            supply_ma: 4.0,
        }
    }

    #[test]
    fn judge_names_the_worst_corner_in_either_order() {
        let options = Options::default();
        let tt = (CORNERS[0], simulated(70.0, 60.0, 0.1));
        let ss = (CORNERS[1], simulated(55.0, 60.0, 0.1));
        for outcome in [vec![tt.clone(), ss.clone()], vec![ss.clone(), tt.clone()]] {
            let message = judge(&outcome, &options).unwrap_err().to_string();
            assert!(message.contains("phase margin 55.0 degrees at ss"), "{message}");
        }
        let tt = (CORNERS[0], simulated(70.0, 50.0, 0.1));
        let ff = (CORNERS[2], simulated(70.0, 40.0, 0.1));
        for outcome in [vec![tt.clone(), ff.clone()], vec![ff.clone(), tt.clone()]] {
            let message = judge(&outcome, &options).unwrap_err().to_string();
            assert!(message.contains("common-mode phase margin 40.0 degrees at ff"), "{message}");
        }
        let message = judge(&[(CORNERS[1], simulated(70.0, 60.0, -0.01))], &options).unwrap_err().to_string();
        assert!(message.contains("xmsp leaves saturation at ss"), "{message}");
        // just past each limit
        assert!(judge(&[(CORNERS[0], simulated(59.9, 60.0, 0.1))], &options).is_err());
        assert!(judge(&[(CORNERS[0], simulated(60.0, 44.9, 0.1))], &options).is_err());
        assert!(judge(&[(CORNERS[0], simulated(60.0, 45.0, 0.001))], &options).is_ok());
    }

    #[test]
    fn slew_check_refuses_a_slow_first_stage() {
        let tables = load_tables(Path::new("design/tables")).unwrap();
        let mut design = design(&tables, 250e6).unwrap();
        // 300 uA into 1.34 pF against 1.26 mA into 20 pF, by hand: 224 and 63 V/us
        design.miller_pf = 1.34;
        let (stage, needed) = slew_rates(&design);
        assert!((stage - 223.9).abs() < 1.0 && (needed - 62.8).abs() < 1.0, "{stage} {needed}");
        assert!(slew_check(&design).is_ok());
        // just past the limit: a Miller capacitor that brings the stage under the step's rate
        design.miller_pf = TAIL_A / (needed * 1e6) * 1e12 * 1.001;
        assert!(slew_check(&design).unwrap_err().to_string().contains("V/us of I_FS / C_f"));
        design.miller_pf = TAIL_A / (needed * 1e6) * 1e12 * 0.999;
        assert!(slew_check(&design).is_ok());
    }

    #[test]
    fn feedback_units_give_the_time_constant() {
        let tables = load_tables(Path::new("design/tables")).unwrap();
        let design = design(&tables, 250e6).unwrap();
        let unit_f = MIM_AREA_F_UM2 * MIM_UNIT_UM * MIM_UNIT_UM + MIM_EDGE_F_UM * 4.0 * MIM_UNIT_UM;
        let tau = FEEDBACK_OHM * unit_f * design.feedback_units as f64;
        assert!((tau / FEEDBACK_TAU_S - 1.0).abs() < 0.1, "{tau}");
        // the driver copies the mid-point load at its length, so the ratio of widths is the ratio
        // of currents
        assert_eq!(design.driver.l_um, design.mid_load.l_um);
        let ratio = design.driver.w_um / design.mid_load.w_um;
        assert!((ratio / (QUIESCENT_A / design.mid_load.current_a) - 1.0).abs() < 0.05, "{ratio}");
    }

    #[test]
    fn predicted_gain_matches_the_tt_simulation() {
        let tables = load_tables(Path::new("design/tables")).unwrap();
        let design = design(&tables, 250e6).unwrap();
        let fits = Fits::new().unwrap();
        let lib = spice::combined_lib().unwrap();
        let simulated = simulate(&lib, &sizes(&design, &fits), CORNERS[0]).unwrap();
        let predicted = predict(&tables, &design).unwrap();
        // within 3 dB, so that a factor of 2 (6 dB) in either direction fails
        assert!(
            (predicted - simulated.differential.gain_db).abs() < 3.0,
            "predicted {predicted:.1} dB, simulated {:?}",
            simulated.differential
        );
    }
}
