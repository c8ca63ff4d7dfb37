# bigsteer

bigsteer sizes, tiles and trims a 6-bit segmented current-steering DAC on SKY130 (sky130A) at 1.5 V,
and contains the DAC that it builds: leaf cells drawn by Magic Tcl scripts, their schematics, the
benches and the sign-off configuration. The DAC is signed off after extraction at the tt, ss and ff
corners and over mismatch.

The block `dac6` is built: the unit, dummy and bias cells with their sizes from the tool's first two
steps, the current matrix (`matrix`) that the tool netlists and tiles from them in the switching order
of `design/order.toml`, the thermometer decoders (`therm3`) with their own logic cells, and the
reference block (`reference`) that sets full scale and biases the matrix, tiled together by the tool
in a strip floorplan. The linearity bench steps the extracted block through the 64-code staircase at
20 MS/s at every corner and in 40 mismatch samples, and `bigsteer measure linearity` reads DNL and
INL from its raw files. `bigsteer trim` sets the trim step, range and string from the untrimmed
full-scale spreads of `make spread`. The output stage (`tia`: the OTA `ota` sized by `bigsteer size
ota` and its feedback network `tia_fb`) is the linearity bench's load, and its own benches read its
loops, noise, start-up and the virtual-ground dip with the extracted dac6 as its source. The step,
glitch and sine benches, the calibration and the views are not built yet. They, and every row of the
specification not met yet, are listed in `signoff/pending`.

## Set-up

    make          # builds the DAC views (build/gds/unit_cell.gds, dummy_cell.gds, bias_cell.gds, the logic cells, therm3.gds,
                  # reference.gds, matrix.gds and dac6.gds, with build/lef/matrix.lef and dac6.lef) and the tia's
                  # (build/gds/ota.gds, tia_fb.gds and tia.gds)
    make test     # runs the tests and then the sign-off, signoff run signoff/dac6.toml, with the rc check of design review R20 beside it

`make clean` removes the build. The committed design data is rebuilt on request:

| command | writes |
|---|---|
| `make tables` | `design/tables/*.csv`: gm/ID tables and Pelgrom A_VT from ngspice (about 1.5 minutes on one core) |
| `make sizes` | `design/sizes.toml`: the unit-cell stack, bias resistor and mirror output from the tables and the INL and DNL limits, the reference op-amp, its PTAT source, trim string and bias-line resistors, and the tia's OTA and feedback network |
| `make netlists` | `netlist/unit_cell.spice`, `dummy_cell.spice`, `bias_cell.spice`, `reference.spice`, `ota.spice`, `tia_fb.spice` and the benches `unit.sp`, `opamp.sp`, `held.sp`, `refunit.sp`, `ota.sp`, `dip.sp` from their templates and the sizes, `netlist/matrix.spice` and `dac6.spice` from the switching order, `benches/linearity.sp`, `linearity_check.sp` and `fullscale.sp` |
| `make spread` | `design/spread_process.csv`, `spread_mismatch.csv`, `spread_corners.csv` and `held.csv`: the untrimmed full scale of 200 samples of the kit's process-and-mismatch Monte Carlo (seeds 1 to 200, ngspice on the schematic netlists), of signoff's full-scale bench at tt with its 40 mismatch samples and at ss and ff, and the held-code bench's cases at tt, ss and ff; about 6 CPU-hours |
| `make trim` | `design/trim.toml`: the trim step, range, aim and geometric string from the spreads (`bigsteer trim`), then the netlists that follow it |
| `make linearity-rc` | the staircase at tt on dac6 extracted with wire resistance (`signoff/rc.toml`) and with capacitance only, and the largest change of any code between the two; about 50 CPU-minutes |
| `make wiring` | the held-code check deck at tt on dac6 extracted with wire resistance and with capacitance only, and the change of full scale between the two against the 0.5 % of design review R20 (`bigsteer measure wiring`); `make test` runs the rc deck beside the sign-off and compares it with the sign-off's own figure |

`make test` checks that the committed sizes, trim, netlists and generated decks equal freshly built ones.
After the sign-off, `.ci/run` recomputes the staircase figures from the kept raw files with numpy
(`tests/recompute.py`), shows that the recompute fails with one raw file removed, and prints the time
of each bench's runs.

## Tools

| tool | use |
|---|---|
| sky130A under `$PDK_ROOT` (default /opt/pdk) | devices, models, Magic and KLayout rules |
| Magic 8.3 | layout (run headless with the kit's magicrc) and extraction |
| netgen 1.5 | LVS |
| KLayout 0.30 | DRC with the kit's deck |
| ngspice 45 | benches |
| signoff | the sign-off tool |
| Rust (cargo) | the bigsteer tool, with the crates serde, toml, csv, gds21 3.0.0-pre.2 and lef21 3.0.0-pre.2 from crates.io (`Cargo.lock`; CI fetches them with `cargo fetch --locked`) |
| GNU make, bash, python3 | the build and CI |

## Sign-off

`signoff` is the project's sign-off tool. `signoff run signoff/dac6.toml` runs DRC, LVS and extraction
of every listed cell and the benches on the extracted netlists at every corner, against the locked
specification in `signoff/dac6.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

The crossings (slow and cold, fast and hot at low supply, passives against transistors) are run outside
CI with `signoff/crossings.toml`, and their results are kept in `doc/crossings.rst`.

## Documents

| document | contents |
|---|---|
| `doc/design.rst` | the unit, dummy and bias cells, their sizes, headroom and layout, the reference op-amp's sizing, the reference block, the logic cells and the decoder, the matrix and its switching order, dac6 with its floorplan and block bench, and the linearity bench |
| `doc/design_review.rst` | the review findings and the test or run that covers each |
| `doc/crossings.rst` | the unit, decoder, reference and dac6 benches at the crossings |
