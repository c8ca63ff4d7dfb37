MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BIGSTEER = target/release/bigsteer
PYTHON_EXE ?= /opt/eda/bin/python3
CELLS = unit_cell bias_cell dummy_cell
LOGIC = cell_inv cell_nand2 cell_nor2 cell_dff therm3
GDS = $(CELLS:%=build/gds/%.gds) $(LOGIC:%=build/gds/%.gds) build/gds/reference.gds build/gds/matrix.gds build/gds/dac6.gds \
	build/gds/ota.gds build/gds/tia_fb.gds build/gds/tia.gds

.PHONY: all test check clean tables sizes netlists linearity-rc wiring spread trim

all: $(GDS) build/bench/staircase_probe.sp build/benches/linearity.sp build/benches/fullscale.sp build/design/trim.toml build/design/sizes.toml build/netlist/unit_cell.spice build/netlist/dummy_cell.spice build/netlist/matrix.spice

$(BIGSTEER): Cargo.toml $(wildcard src/*.rs)
	cargo build --release

# committed design data: the tables take minutes, so they are rebuilt only on request
tables: $(BIGSTEER)
	$(BIGSTEER) tables

sizes: $(BIGSTEER)
	$(BIGSTEER) size unit
	$(BIGSTEER) size opamp
	$(BIGSTEER) size ota

netlists: $(BIGSTEER)
	$(BIGSTEER) cells
	$(BIGSTEER) netlist --out netlist
	$(BIGSTEER) bench linearity
	$(BIGSTEER) bench fullscale

# fresh copies for the rebuilt check
build/design/sizes.toml: $(BIGSTEER) design/tables/*.csv signoff/dac6.limits.toml design/sizes.toml
	@mkdir -p build/design
	cp design/sizes.toml $@
	$(BIGSTEER) size unit --out $@ > /dev/null
	$(BIGSTEER) size opamp --out $@ > /dev/null
	$(BIGSTEER) size ota --out $@ > /dev/null

build/netlist/unit_cell.spice build/netlist/dummy_cell.spice &: $(BIGSTEER) build/design/sizes.toml $(wildcard design/trim.toml) netlist/unit_cell.template netlist/bias_cell.template netlist/reference.template netlist/ota.template netlist/tia_fb.template benches/unit.template benches/opamp.template benches/held.template benches/refunit.template benches/ota.template benches/dip.template
	$(BIGSTEER) cells --sizes build/design/sizes.toml --out build/netlist --benches build/benches

build/gds/%.gds: layout/cell.tcl layout/common.tcl netlist/%.spice
	@mkdir -p build/gds build/magic
	CELL=$* $(MAGIC) layout/cell.tcl > build/magic/$*.out 2>&1 || { cat build/magic/$*.out; exit 1; }
	@test -s $@ || { echo "$@ was not written"; cat build/magic/$*.out; exit 1; }

# the logic cells and the decoder strip come from one Magic run
$(LOGIC:%=build/gds/%.gds) &: layout/logic.tcl layout/common.tcl $(LOGIC:%=netlist/%.spice)
	@mkdir -p build/gds build/magic
	$(MAGIC) layout/logic.tcl > build/magic/logic.out 2>&1 || { cat build/magic/logic.out; exit 1; }
	@for cell in $(LOGIC); do test -s build/gds/$$cell.gds || { echo "build/gds/$$cell.gds was not written"; exit 1; }; done

build/gds/reference.gds: layout/reference.tcl layout/common.tcl layout/place.tcl netlist/reference.spice
	@mkdir -p build/gds build/magic
	$(MAGIC) layout/reference.tcl > build/magic/reference.out 2>&1 || { cat build/magic/reference.out; exit 1; }
	@test -s $@ || { echo "$@ was not written"; cat build/magic/reference.out; exit 1; }

build/gds/ota.gds: layout/ota.tcl layout/common.tcl layout/place.tcl netlist/ota.spice
	@mkdir -p build/gds build/magic
	$(MAGIC) layout/ota.tcl > build/magic/ota.out 2>&1 || { cat build/magic/ota.out; exit 1; }
	@test -s $@ || { echo "$@ was not written"; cat build/magic/ota.out; exit 1; }

build/gds/tia_fb.gds: layout/tia_fb.tcl layout/common.tcl layout/place.tcl netlist/tia_fb.spice
	@mkdir -p build/gds build/magic
	$(MAGIC) layout/tia_fb.tcl > build/magic/tia_fb.out 2>&1 || { cat build/magic/tia_fb.out; exit 1; }
	@test -s $@ || { echo "$@ was not written"; cat build/magic/tia_fb.out; exit 1; }

# the tia reads its two blocks' GDS and finds their ports by label
build/gds/tia.gds: layout/tia.tcl layout/common.tcl netlist/tia.spice build/gds/ota.gds build/gds/tia_fb.gds
	@mkdir -p build/gds build/magic
	$(MAGIC) layout/tia.tcl > build/magic/tia.out 2>&1 || { cat build/magic/tia.out; exit 1; }
	@test -s $@ || { echo "$@ was not written"; cat build/magic/tia.out; exit 1; }

build/netlist/matrix.spice build/netlist/dac6.spice &: $(BIGSTEER) design/order.toml
	$(BIGSTEER) netlist --out build/netlist

# the tiler reads the blocks' GDS, never the netlist, so that LVS compares two descriptions
build/gds/matrix.gds build/lef/matrix.lef build/gds/dac6.gds build/lef/dac6.lef &: $(BIGSTEER) design/order.toml $(CELLS:%=build/gds/%.gds) build/gds/reference.gds build/gds/therm3.gds
	$(BIGSTEER) tile

build/benches/linearity.sp build/benches/linearity_check.sp &: $(BIGSTEER)
	$(BIGSTEER) bench linearity --out build/benches

build/benches/fullscale.sp: $(BIGSTEER)
	$(BIGSTEER) bench fullscale --out build/benches

build/design/trim.toml: $(BIGSTEER) design/spread_process.csv design/spread_mismatch.csv design/spread_corners.csv design/held.csv
	$(BIGSTEER) trim --out $@

# the trim step: design/trim.toml from the spreads, then the reference's string from it
trim: $(BIGSTEER)
	$(BIGSTEER) trim
	$(BIGSTEER) cells

# The untrimmed full-scale spreads and the held code's drift that bigsteer trim reads: signoff's
# full-scale runs at tt (with its 40 mismatch samples), ss and ff and its held-code runs, and
# SEEDS samples of the kit's process-and-mismatch Monte Carlo by ngspice on the schematic netlists,
# seeds 1 to SEEDS, one thread a run. About 100 CPU-seconds a process sample.
SEEDS = 200
JOBS ?= $(shell nproc)
spread: $(GDS) build/benches/fullscale.sp
	rm -rf build/spread
	signoff sim signoff/dac6.toml fullscale --corner tt --out build/spread/fullscale_tt
	for corner in ss ff; do signoff sim signoff/dac6.toml fullscale --corner $$corner --samples 0 --out build/spread/fullscale_$$corner || exit 1; done
	for corner in tt ss ff; do signoff sim signoff/dac6.toml held --corner $$corner --samples 0 --out build/spread/held_$$corner || exit 1; done
	$(BIGSTEER) bench spread --seeds $(SEEDS) --out build/spread/process
	ls -d build/spread/process/sample_* | xargs -P $(JOBS) -I{} sh -c 'cd {} && ngspice -b run.sp > run.log 2>&1'
	$(BIGSTEER) spread --process build/spread/process --signoff build/spread --out design

build/bench/staircase_probe.sp: benches/staircase_probe.py
	@mkdir -p build/bench
	python3 benches/staircase_probe.py $@

check: all
	cargo test --release -- --test-threads=2
	$(PYTHON_EXE) tests/guard_ring_test.py
	$(PYTHON_EXE) layout/guard_ring.py build/gds/reference.gds reference
	$(PYTHON_EXE) layout/guard_ring.py build/gds/dac6.gds reference
	$(PYTHON_EXE) tests/order_gradient_test.py
	$(PYTHON_EXE) layout/order_gradient.py build/gds/matrix.gds
	$(PYTHON_EXE) layout/order_gradient.py build/gds/dac6.gds
	python3 tests/logic_layout_test.py
	python3 tests/therm_bench_test.py
	python3 tests/reference_bench_test.py
	python3 tests/dac6_bench_test.py
	$(PYTHON_EXE) tests/recompute_test.py
	python3 tests/run_times_test.py
	signoff validate signoff/dac6.toml

# design review R20: the held-code check deck at tt on dac6 extracted with wire resistance
# (signoff/rc.toml), against the same deck on the capacitance-only extraction. The test target runs
# the rc deck beside the sign-off and compares it with the sign-off's own figure; make wiring runs
# both. signoff sim exits non-zero while rows of other benches have no figure, so each run must
# leave its values; a change beyond the limit, or a figure missing, fails.
RC_CHECK = signoff sim signoff/rc.toml linearity_check --corner tt --samples 0 --out build/rc_check

test: check
	rm -rf build/rc_check
	{ $(RC_CHECK) > build/rc_check.out 2>&1 & }; signoff run signoff/dac6.toml 2>&1 | tee build/signoff.out; wait
	@tail -n 1 build/signoff.out | grep -q '^SIGNOFF \(PASS\|OPEN\)'
	$(BIGSTEER) measure wiring --c build/signoff/dac6/spec/values.csv --rc build/rc_check/spec/values.csv

wiring: all
	rm -rf build/rc_check build/c_check
	$(RC_CHECK) || test -s build/rc_check/spec/values.csv
	signoff sim signoff/dac6.toml linearity_check --corner tt --samples 0 --out build/c_check || test -s build/c_check/spec/values.csv
	$(BIGSTEER) measure wiring --c build/c_check/spec/values.csv --rc build/rc_check/spec/values.csv

# the staircase at tt on dac6 extracted with wire resistance, against the capacitance-only extraction
# that CI uses; outside CI, because the rc netlist costs about ten times as much a run. signoff sim
# exits non-zero while the full-scale rows have no figure, so each run must leave its raw file.
linearity-rc: all
	signoff sim signoff/rc.toml linearity --corner tt --samples 0 --out build/rc || test -s build/rc/spec/linearity/tt/linearity.raw
	signoff sim signoff/dac6.toml linearity --corner tt --samples 0 --out build/c || test -s build/c/spec/linearity/tt/linearity.raw
	$(BIGSTEER) measure linearity --raw build/rc/spec/linearity/tt/linearity.raw --against build/c/spec/linearity/tt/linearity.raw

clean:
	rm -rf build spec
