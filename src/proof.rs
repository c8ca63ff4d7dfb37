use crate::cells::read_sizes;
use crate::error::{Error, Result};
use crate::spice;
use std::collections::HashMap;
use std::fmt::Write as _;
use std::path::Path;

const SAMPLES: usize = 200;
const SEED: u64 = 11;

pub struct Spread {
    pub simulated: f64,
    pub predicted: f64,
}

fn size(sizes: &HashMap<String, f64>, key: &str) -> Result<f64> {
    sizes
        .get(key)
        .copied()
        .ok_or_else(|| Error::Parse(format!("design/sizes.toml has no {key}")))
}

fn relative_sigma(currents: &[f64]) -> Result<f64> {
    let sigma = crate::tables::sample_sigma(currents)?;
    Ok(sigma / (currents.iter().sum::<f64>() / currents.len() as f64).abs())
}

/// One operating point of SAMPLES unit stacks at tt_mm, each drawing its own mismatch.
/// With `row`, every stack is biased by its own bias cell fed by its own PMOS mirror output.
pub fn monte_carlo(sizes: &HashMap<String, f64>, row: bool) -> Result<Spread> {
    let lib = spice::combined_lib()?;
    let nfet = "sky130_fd_pr__nfet_01v8_lvt";
    let source = format!("w={} l={}", size(sizes, "source.w")?, size(sizes, "source.l")?);
    let cascode = format!("w={} l={}", size(sizes, "cascode.w")?, size(sizes, "cascode.l")?);
    let mirror = format!("w={} l={}", size(sizes, "mirror_output.w")?, size(sizes, "mirror_output.l")?);
    let resistor = size(sizes, "bias_resistor.l")?;
    let vbn = size(sizes, "source.vgs")?;

    let mut deck = String::new();
    let _ = writeln!(deck, "pelgrom proof\n.lib {} tt_mm\n.option seed={SEED}\n.temp 27", lib.display());
    let _ = writeln!(deck, "vdd vdd 0 1.5\nvbn vbn 0 {vbn}\nvbc vbc 0 {}", vbn + 0.24);
    let _ = writeln!(deck, "xpr gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt {mirror}\niref gp 0 20u");
    for index in 0..SAMPLES {
        let (gate, cascode_gate) = if row {
            let _ = writeln!(deck, "xp{index} b{index} gp vdd vdd sky130_fd_pr__pfet_01v8_lvt {mirror}");
            let _ = writeln!(deck, "xr{index} b{index} n{index} 0 sky130_fd_pr__res_high_po_0p35 l={resistor}");
            let _ = writeln!(deck, "xbc{index} n{index} b{index} bs{index} 0 {nfet} {cascode}");
            let _ = writeln!(deck, "xbs{index} bs{index} n{index} 0 0 {nfet} {source}");
            (format!("n{index}"), format!("b{index}"))
        } else {
            ("vbn".to_string(), "vbc".to_string())
        };
        let _ = writeln!(deck, "xs{index} s{index} {gate} 0 0 {nfet} {source}");
        let _ = writeln!(deck, "xc{index} d{index} {cascode_gate} s{index} 0 {nfet} {cascode}");
        let _ = writeln!(deck, "vd{index} d{index} 0 0.9");
    }
    let _ = writeln!(deck, ".control\nop");
    for index in 0..SAMPLES {
        let _ = writeln!(deck, "let current{index} = -i(vd{index})\nprint current{index}");
    }
    let _ = writeln!(deck, ".endc\n.end");

    let folder = spice::run_folder(Path::new("build/proof"), if row { "row" } else { "unit" })?;
    let found = spice::values(&spice::run(&folder, &deck)?);
    let currents: Vec<f64> = (0..SAMPLES)
        .map(|index| {
            found
                .get(&format!("current{index}"))
                .copied()
                .ok_or_else(|| Error::Parse(format!("no current{index} in {}", folder.display())))
        })
        .collect::<Result<_>>()?;

    let sigma_unit = size(sizes, "mismatch.sigma_unit")?;
    let sigma_row = size(sizes, "mismatch.sigma_row")?;
    let predicted = if row { (sigma_unit.powi(2) + sigma_row.powi(2)).sqrt() } else { sigma_unit };
    Ok(Spread { simulated: relative_sigma(&currents)?, predicted })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn within_factor(spread: &Spread, factor: f64) -> bool {
        let ratio = spread.simulated / spread.predicted;
        ratio <= factor && ratio >= 1.0 / factor
    }

    #[test]
    fn factor_check_holds_in_both_directions() {
        assert!(within_factor(&Spread { simulated: 0.0149, predicted: 0.01 }, 1.5));
        assert!(!within_factor(&Spread { simulated: 0.0151, predicted: 0.01 }, 1.5));
        assert!(within_factor(&Spread { simulated: 0.01, predicted: 0.0149 }, 1.5));
        assert!(!within_factor(&Spread { simulated: 0.01, predicted: 0.0151 }, 1.5));
    }

    #[test]
    fn sigma_of_currents_refuses_too_few() {
        assert!(relative_sigma(&[1.0]).is_err());
        assert!(relative_sigma(&[1.0, f64::NAN]).is_err());
        assert!((relative_sigma(&[0.9, 1.1]).unwrap() - 0.1414214).abs() < 1e-6);
    }

    #[test]
    fn pelgrom_predicts_unit_and_row_spread() {
        let sizes = read_sizes(Path::new("design/sizes.toml")).unwrap();
        for row in [false, true] {
            let spread = monte_carlo(&sizes, row).unwrap();
            eprintln!(
                "{} current: simulated sigma {:.3} %, predicted {:.3} %",
                if row { "row" } else { "unit" },
                100.0 * spread.simulated,
                100.0 * spread.predicted
            );
            assert!(within_factor(&spread, 1.5), "{row}: {} against {}", spread.simulated, spread.predicted);
        }
    }
}
