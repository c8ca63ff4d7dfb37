mod cells;
mod error;
mod files;
mod gmid;
mod measure;
mod netlist;
mod opamp;
mod order;
mod ota;
#[cfg(test)]
mod proof;
mod size;
mod spice;
mod tables;
mod tile;
mod trim;

use std::process::ExitCode;

const USAGE: &str = "usage: bigsteer tables [--out design/tables] [--device NAME]... [--jobs 1|2]
       bigsteer size unit [--tables design/tables] [--out design/sizes.toml]
       bigsteer size opamp [--tables design/tables] [--out design/sizes.toml]
       bigsteer size ota [--tables design/tables] [--out design/sizes.toml]
       bigsteer cells [--sizes design/sizes.toml] [--out netlist]
       bigsteer netlist [--order design/order.toml] [--out build/netlist]
       bigsteer tile [--order design/order.toml] [--cells build/gds] [--out build/gds/matrix.gds] [--lef build/lef/matrix.lef]
       bigsteer bench linearity [--out benches]
       bigsteer measure linearity [--raw $SIGNOFF_DIR/linearity.raw] [--against FILE]
       bigsteer measure wiring --c spec/values.csv --rc spec/values.csv
       bigsteer measure voltages --cell NAME [--deck $SIGNOFF_DIR/run.sp] [--netlist $SIGNOFF_DIR/cells.spice] [--raw $SIGNOFF_DIR/voltages.raw]
       bigsteer bench fullscale [--out benches]
       bigsteer bench spread [--seeds 200] [--out build/spread/process]
       bigsteer spread [--process build/spread/process] [--signoff build/spread] [--out design]
       bigsteer trim [--process F] [--mismatch F] [--corners F] [--held F] [--out design/trim.toml]";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("tables") => tables::run(&args[1..]),
        Some("size") if args.get(1).map(String::as_str) == Some("opamp") => opamp::run(&args[1..]),
        Some("size") if args.get(1).map(String::as_str) == Some("ota") => ota::run(&args[1..]),
        Some("size") => size::run(&args[1..]),
        Some("cells") => cells::run(&args[1..]),
        Some("netlist") => netlist::run(&args[1..]),
        Some("tile") => tile::run(&args[1..]),
        Some("bench") if matches!(args.get(1).map(String::as_str), Some("fullscale" | "spread")) => trim::bench(&args[1..]),
        Some("bench") => measure::bench(&args[1..]),
        Some("spread") => trim::collect(&args[1..]),
        Some("measure") => measure::run(&args[1..]),
        Some("trim") => trim::run(&args[1..]),
        _ => Err(error::Error::Usage(USAGE.to_string())),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("bigsteer: {error}");
            ExitCode::FAILURE
        }
    }
}
