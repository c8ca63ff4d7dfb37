use crate::error::{Error, Result};
use crate::files;
use serde::Deserialize;
use std::f64::consts::PI;
use std::path::Path;

pub const HEADER: [&str; 9] =
    ["l_um", "vds_v", "vsb_v", "vgs_v", "id_per_w_a_um", "gm_id_per_v", "gm_gds", "vth_v", "vdsat_v"];

/// The narrowest width a sized device is given.
pub const W_MIN_UM: f64 = 0.42;

/// One row of a device table: a bias point and its figures per unit width.
#[derive(Clone, Debug, PartialEq, Deserialize)]
pub struct Point {
    pub l_um: f64,
    pub vds_v: f64,
    pub vsb_v: f64,
    pub vgs_v: f64,
    pub id_per_w_a_um: f64,
    pub gm_id_per_v: f64,
    pub gm_gds: f64,
    pub vth_v: f64,
    pub vdsat_v: f64,
}

/// A process corner with its supply and temperature. The name is also the section of the model
/// library.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub vdd_v: f64,
    pub temp_c: f64,
}

pub const CORNERS: [Corner; 3] = [
    Corner {
        name: "tt",
        vdd_v: 1.5,
        temp_c: 27.0,
    },
    Corner {
        name: "ss",
        vdd_v: 1.35,
        temp_c: 70.0,
    },
    Corner {
        name: "ff",
        vdd_v: 1.65,
        temp_c: 0.0,
    },
];

/// A sized device at its operating point.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub w_um: f64,
    pub l_um: f64,
    pub current_a: f64,
    pub point: Point,
}

impl Device {
    pub fn gm(&self) -> f64 {
        self.point.gm_id_per_v * self.current_a
    }

    pub fn gds(&self) -> f64 {
        self.gm() / self.point.gm_gds
    }

    /// Gate capacitance in saturation for an oxide capacitance `cox` in F/um2.
    pub fn gate_cap(&self, cox: f64) -> f64 {
        2.0 / 3.0 * cox * self.w_um * self.l_um
    }
}

/// The device tables of one folder, as `bigsteer tables` writes them.
pub struct Tables {
    pub nfet: Vec<Point>,
    pub pfet: Vec<Point>,
    pub native: Vec<Point>,
}

/// DC gain, phase margin and unity-gain frequency of a loop.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub gain_db: f64,
    pub phase_margin_deg: f64,
    pub ugf_hz: f64,
}

// tables

/// The point a fraction `t` of the way from `a` to `b`.
pub fn mix(a: &Point, b: &Point, t: f64) -> Point {
    let m = |x: f64, y: f64| x + t * (y - x);
    Point {
        l_um: a.l_um,
        vds_v: m(a.vds_v, b.vds_v),
        vsb_v: m(a.vsb_v, b.vsb_v),
        vgs_v: m(a.vgs_v, b.vgs_v),
        id_per_w_a_um: m(a.id_per_w_a_um, b.id_per_w_a_um),
        gm_id_per_v: m(a.gm_id_per_v, b.gm_id_per_v),
        gm_gds: m(a.gm_gds, b.gm_gds),
        vth_v: m(a.vth_v, b.vth_v),
        vdsat_v: m(a.vdsat_v, b.vdsat_v),
    }
}

/// One V_GS curve of the table, in rising V_GS.
pub fn curve(points: &[Point], l_um: f64, vds_v: f64, vsb_v: f64) -> Vec<Point> {
    let mut found: Vec<Point> = points
        .iter()
        .filter(|p| (p.l_um - l_um).abs() < 1e-6 && (p.vds_v - vds_v).abs() < 1e-9 && (p.vsb_v - vsb_v).abs() < 1e-9)
        .cloned()
        .collect();
    found.sort_by(|a, b| a.vgs_v.total_cmp(&b.vgs_v));
    found
}

/// The first point of a V_GS curve where `key` crosses `target`, by linear interpolation.
pub fn crossing(curve: &[Point], target: f64, key: impl Fn(&Point) -> f64) -> Option<Point> {
    curve.windows(2).find_map(|pair| {
        let (ka, kb) = (key(&pair[0]), key(&pair[1]));
        if (ka - target) * (kb - target) > 0.0 || ka == kb {
            return None;
        }
        Some(mix(&pair[0], &pair[1], (target - ka) / (kb - ka)))
    })
}

/// Reads one device table as `bigsteer tables` writes it, refusing a value that is not a number.
pub fn load_table(path: &Path) -> Result<Vec<Point>> {
    let points: Vec<Point> = files::read_csv(path, &HEADER)?;
    for point in &points {
        let values = [
            point.l_um,
            point.vds_v,
            point.vsb_v,
            point.vgs_v,
            point.id_per_w_a_um,
            point.gm_id_per_v,
            point.gm_gds,
            point.vth_v,
            point.vdsat_v,
        ];
        if values.iter().any(|value| !value.is_finite()) {
            return Err(Error::Parse(format!("{}: a value at L = {} um is not a number", path.display(), point.l_um)));
        }
    }
    Ok(points)
}

pub fn load_tables(folder: &Path) -> Result<Tables> {
    Ok(Tables {
        nfet: load_table(&folder.join("nfet_01v8_lvt.csv"))?,
        pfet: load_table(&folder.join("pfet_01v8_lvt.csv"))?,
        native: load_table(&folder.join("nfet_03v3_nvt.csv"))?,
    })
}

// lookup

fn grid(points: &[Point], l_um: f64, key: fn(&Point) -> f64) -> Vec<f64> {
    let mut found: Vec<f64> = Vec::new();
    for point in points.iter().filter(|p| (p.l_um - l_um).abs() < 1e-6) {
        if !found.iter().any(|v| (v - key(point)).abs() < 1e-9) {
            found.push(key(point));
        }
    }
    found.sort_by(f64::total_cmp);
    found
}

fn on_curve(points: &[Point], l_um: f64, vds_v: f64, vsb_v: f64, target: f64, key: fn(&Point) -> f64) -> Option<Point> {
    crossing(&curve(points, l_um, vds_v, vsb_v), target, key)
}

/// The operating point where `key` reaches `target`, interpolated linearly in V_DS and V_SB
/// between the table's bias points and held at the table's edges.
pub fn lookup(
    points: &[Point],
    l_um: f64,
    vds_v: f64,
    vsb_v: f64,
    target: f64,
    key: fn(&Point) -> f64,
) -> Result<Point> {
    let bracket = |values: Vec<f64>, x: f64| -> Option<(f64, f64, f64)> {
        let first = *values.first()?;
        let last = *values.last()?;
        let x = x.clamp(first, last);
        let pair = values
            .windows(2)
            .find(|pair| x <= pair[1])
            .map(|pair| (pair[0], pair[1]));
        Some(match pair {
            Some((a, b)) => (a, b, (x - a) / (b - a)),
            None => (first, first, 0.0),
        })
    };
    let missing = || {
        Error::Design(format!(
            "the table at L = {l_um} um has no point for {target:.4} (V_DS {vds_v:.3} V, V_SB {vsb_v:.3} V)"
        ))
    };
    let (d0, d1, td) = bracket(grid(points, l_um, |p| p.vds_v), vds_v).ok_or_else(missing)?;
    let (s0, s1, ts) = bracket(grid(points, l_um, |p| p.vsb_v), vsb_v).ok_or_else(missing)?;
    let at = |d: f64, s: f64| on_curve(points, l_um, d, s, target, key).ok_or_else(missing);
    let low = mix(&at(d0, s0)?, &at(d1, s0)?, td);
    let high = mix(&at(d0, s1)?, &at(d1, s1)?, td);
    Ok(mix(&low, &high, ts))
}

/// A device at `gm_id` and `current_a`, its width rounded up to the 0.05 um grid and its operating
/// point taken again at the rounded width.
pub fn by_gm_id(points: &[Point], l_um: f64, vds_v: f64, vsb_v: f64, gm_id: f64, current_a: f64) -> Result<Device> {
    let point = lookup(points, l_um, vds_v, vsb_v, gm_id, |p| p.gm_id_per_v)?;
    let w_um = ((current_a / point.id_per_w_a_um / 0.05).ceil() * 0.05).max(W_MIN_UM);
    let point = lookup(points, l_um, vds_v, vsb_v, current_a / w_um, |p| p.id_per_w_a_um)?;
    Ok(Device {
        w_um,
        l_um,
        current_a,
        point,
    })
}

/// The same device at another V_DS and V_SB, at its own current density.
pub fn rebias(points: &[Point], device: &Device, vds_v: f64, vsb_v: f64) -> Result<Device> {
    let point = lookup(points, device.l_um, vds_v, vsb_v, device.current_a / device.w_um, |p| {
        p.id_per_w_a_um
    })?;
    Ok(Device {
        point,
        ..device.clone()
    })
}

/// A diode-connected bias device whose V_GS is `vgs_v` at `current_a`. Longer lengths of
/// `lengths_um` are tried when the width would fall below the minimum.
pub fn diode_at(points: &[Point], lengths_um: &[f64], l_um: f64, vgs_v: f64, current_a: f64) -> Result<Device> {
    let candidates = lengths_um.iter().filter(|l| **l >= l_um);
    for l in candidates {
        let Ok(point) = lookup(points, *l, vgs_v, 0.0, vgs_v, |p| p.vgs_v) else {
            continue;
        };
        let w_um = (current_a / point.id_per_w_a_um / 0.05).round() * 0.05;
        if w_um >= W_MIN_UM {
            return Ok(Device {
                w_um,
                l_um: *l,
                current_a,
                point,
            });
        }
    }
    Err(Error::Design(format!(
        "no bias diode from L = {l_um} um reaches V_GS = {vgs_v:.3} V at {:.0} uA",
        current_a * 1e6
    )))
}

/// A copy of the device at another current, its width scaled on the 0.05 um grid.
pub fn scaled(device: &Device, current_a: f64) -> Device {
    Device {
        w_um: ((device.w_um * current_a / device.current_a) / 0.05).round() * 0.05,
        current_a,
        ..device.clone()
    }
}

// loop figures and judging

/// DC gain, unity-gain frequency and phase margin of a loop gain given as (hertz, real, imaginary)
/// rows, with the phase unwrapped from the first row.
pub fn loop_figures(response: &[(f64, f64, f64)]) -> std::result::Result<Figures, String> {
    let first = response.first().ok_or("no frequency points")?;
    let magnitude = |row: &(f64, f64, f64)| row.1.hypot(row.2);
    let dc = magnitude(first);
    if !(dc > 1.0) {
        return Err(format!("loop gain {dc:.3} is below one at {} Hz", first.0));
    }
    let mut phase = first.2.atan2(first.1);
    let mut previous = phase;
    for pair in response.windows(2) {
        let (a, b) = (&pair[0], &pair[1]);
        let raw = b.2.atan2(b.1);
        let mut step = raw - previous;
        while step > PI {
            step -= 2.0 * PI;
        }
        while step < -PI {
            step += 2.0 * PI;
        }
        previous = raw;
        let next = phase + step;
        let (ma, mb) = (magnitude(a), magnitude(b));
        if ma >= 1.0 && mb < 1.0 {
            let t = ma.ln() / (ma.ln() - mb.ln());
            let hz = (a.0.ln() + t * (b.0.ln() - a.0.ln())).exp();
            let at = phase + t * (next - phase);
            let start = first.2.atan2(first.1);
            return Ok(Figures {
                gain_db: 20.0 * dc.log10(),
                phase_margin_deg: 180.0 + (at - start).to_degrees(),
                ugf_hz: hz,
            });
        }
        phase = next;
    }
    Err("the loop gain never falls below one".into())
}

/// The smallest value and its label. Ties keep the first, and a value that is not a number counts
/// as the smallest so that a broken run can never pass.
pub fn least<'a>(values: &[(&'a str, f64)]) -> (&'a str, f64) {
    values.iter().copied().fold(("none", f64::INFINITY), |found, next| {
        if next.1 < found.1 || (next.1.is_nan() && !found.1.is_nan()) {
            next
        } else {
            found
        }
    })
}

pub fn least_named(values: &[(String, f64)]) -> (String, f64) {
    let borrowed: Vec<(&str, f64)> = values.iter().map(|(name, value)| (name.as_str(), *value)).collect();
    let (name, value) = least(&borrowed);
    (name.to_string(), value)
}

/// Refuses the worst corner of `values` when it falls below `target`, naming the figure and the corner.
pub fn at_least(what: &str, unit: &str, values: &[(&str, f64)], target: f64) -> Result<()> {
    let (corner, value) = least(values);
    if !(value >= target) {
        return Err(Error::Design(format!(
            "{what} {value:.1} {unit} at {corner} is below {target} {unit}"
        )));
    }
    Ok(())
}

/// Refuses a corner where the device with the least V_DS - V_dsat has left saturation.
pub fn in_saturation(corner: &str, margins: &[(String, f64)]) -> Result<()> {
    let (device, margin) = least_named(margins);
    if !(margin > 0.0) {
        return Err(Error::Design(format!(
            "{device} leaves saturation at {corner} (V_DS - V_dsat = {margin:.3} V)"
        )));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::fs;

    #[test]
    fn crossing_finds_the_target_in_either_direction() {
        let point = |vgs: f64, vdsat: f64| Point {
            l_um: 1.0, vds_v: 0.6, vsb_v: 0.0, vgs_v: vgs, id_per_w_a_um: vgs, gm_id_per_v: 1.0,
            gm_gds: 1.0, vth_v: 0.4, vdsat_v: vdsat,
        };
        let rising = vec![point(0.5, 0.1), point(0.7, 0.3)];
        let found = crossing(&rising, 0.2, |p| p.vdsat_v).unwrap();
        assert!((found.vgs_v - 0.6).abs() < 1e-12);
        let falling = vec![point(0.5, 0.3), point(0.7, 0.1)];
        let found = crossing(&falling, 0.2, |p| p.vdsat_v).unwrap();
        assert!((found.vgs_v - 0.6).abs() < 1e-12);
        assert!(crossing(&rising, 0.5, |p| p.vdsat_v).is_none());
    }

    #[test]
    fn load_table_reads_and_refuses() {
        let folder = std::env::temp_dir().join(format!("bigsteer_gmid_load_table_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let header = HEADER.join(",");
        let good = format!("# comment\n{header}\n1,0.6,0,0.5,4.6e-7,20.05,80.3,0.483,0.068\n");
        let path = folder.join("good.csv");
        fs::write(&path, &good).unwrap();
        let points = load_table(&path).unwrap();
        assert_eq!(points.len(), 1);
        assert_eq!(points[0].gm_id_per_v, 20.05);
        assert_eq!(points[0].vdsat_v, 0.068);

        let cases = [
            ("garbled", format!("# comment\n{header}\n1,0.6,0,0.5,x,20.05,80.3,0.483,0.068\n")),
            ("short", format!("# comment\n{header}\n1,0.6,0,0.5,4.6e-7,20.05,80.3,0.483\n")),
            ("long", format!("# comment\n{header}\n1,0.6,0,0.5,4.6e-7,20.05,80.3,0.483,0.068,1\n")),
            ("blank", format!("# comment\n{header}\n1,0.6,0,0.5,,20.05,80.3,0.483,0.068\n")),
            ("infinite", format!("# comment\n{header}\n1,0.6,0,0.5,inf,20.05,80.3,0.483,0.068\n")),
            ("header", good.replace("gm_gds", "gds_gm")),
            ("rows", format!("# comment\n{header}\n")),
            ("comment", "# comment\n".to_string()),
            ("empty", String::new()),
        ];
        for (name, text) in cases {
            let path = folder.join(format!("{name}.csv"));
            fs::write(&path, text).unwrap();
            assert!(load_table(&path).is_err(), "{name} was accepted");
        }
        let message = load_table(&folder.join("garbled.csv")).unwrap_err().to_string();
        assert!(message.contains("garbled.csv") && message.contains("line: 3"), "{message}");
        assert!(load_table(&folder.join("missing.csv")).is_err());
    }

    #[test]
    fn lookup_holds_the_table_edges() {
        let tables = load_tables(Path::new("design/tables")).unwrap();
        let inside = lookup(&tables.nfet, 1.0, 0.3, 0.2, 10.0, |p| p.gm_id_per_v).unwrap();
        assert!((inside.gm_id_per_v - 10.0).abs() < 0.05 && (inside.vds_v - 0.3).abs() < 1e-9);
        let beyond = lookup(&tables.nfet, 1.0, 0.9, 0.0, 10.0, |p| p.gm_id_per_v).unwrap();
        assert!((beyond.vds_v - 0.6).abs() < 1e-9);
        assert!(lookup(&tables.nfet, 1.5, 0.3, 0.0, 10.0, |p| p.gm_id_per_v).is_err());
    }

    #[test]
    fn least_takes_the_smaller_value_in_either_order() {
        assert_eq!(least(&[("tt", 62.0), ("ss", 55.0)]), ("ss", 55.0));
        assert_eq!(least(&[("ss", 55.0), ("tt", 62.0)]), ("ss", 55.0));
        let named = vec![("sink_r".to_string(), 0.05), ("tail".to_string(), 0.3)];
        assert_eq!(least_named(&named).0, "sink_r");
        let reversed: Vec<_> = named.into_iter().rev().collect();
        assert_eq!(least_named(&reversed).0, "sink_r");
        assert!(least(&[("tt", 62.0), ("ff", f64::NAN)]).1.is_nan());
        assert!(least(&[("ff", f64::NAN), ("tt", 62.0)]).1.is_nan());
    }

    #[test]
    fn at_least_names_the_worst_corner_in_either_order() {
        let values = [("tt", 62.0), ("ss", 55.0), ("ff", 64.0)];
        let reversed = [values[2], values[1], values[0]];
        for order in [&values, &reversed] {
            let message = at_least("phase margin", "degrees", order, 60.0).unwrap_err().to_string();
            assert!(message.contains("phase margin 55.0 degrees at ss is below 60 degrees"), "{message}");
            assert!(at_least("phase margin", "degrees", order, 55.0).is_ok());
        }
        assert!(at_least("loop gain", "dB", &[("tt", f64::NAN)], 60.0).is_err());
        let margins = vec![("tail".to_string(), 0.2), ("sink_r".to_string(), -0.02)];
        let message = in_saturation("ff", &margins).unwrap_err().to_string();
        assert!(message.contains("sink_r leaves saturation at ff"), "{message}");
        let reversed: Vec<_> = margins.iter().rev().cloned().collect();
        assert!(in_saturation("ff", &reversed).unwrap_err().to_string().contains("sink_r"));
        assert!(in_saturation("tt", &margins[..1]).is_ok());
    }

    #[test]
    fn loop_figures_of_a_two_pole_loop() {
        // 1000 / ((1 + s/p1)(1 + s/p2)) with p1 = 1 kHz and p2 = 1 MHz: unity near 786 kHz,
        // phase margin 180 - atan(786) - atan(0.786) = 51.9 degrees
        let response: Vec<(f64, f64, f64)> = (0..=200)
            .map(|step| {
                let hz = 10f64.powf(step as f64 / 25.0);
                let (a, b) = (hz / 1e3, hz / 1e6);
                let (re, im) = (1.0 - a * b, a + b);
                let scale = 1000.0 / (re * re + im * im);
                (hz, re * scale, -im * scale)
            })
            .collect();
        let figures = loop_figures(&response).unwrap();
        assert!((figures.gain_db - 60.0).abs() < 0.01, "{figures:?}");
        assert!((figures.ugf_hz / 786e3 - 1.0).abs() < 0.02, "{figures:?}");
        assert!((figures.phase_margin_deg - 51.9).abs() < 0.5, "{figures:?}");
        assert!(loop_figures(&response[..10]).is_err());
        assert!(loop_figures(&[(1.0, 0.5, 0.0), (10.0, 0.1, 0.0)]).is_err());
    }
}
