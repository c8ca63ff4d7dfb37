MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS = unit_cell bias_cell
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all test check clean

all: $(GDS) build/bench/staircase_probe.sp

build/gds/%.gds: layout/cell.tcl netlist/%.spice
	@mkdir -p build/gds build/magic
	CELL=$* $(MAGIC) layout/cell.tcl > build/magic/$*.out 2>&1 || { cat build/magic/$*.out; exit 1; }
	@test -s $@ || { echo "$@ was not written"; cat build/magic/$*.out; exit 1; }

build/bench/staircase_probe.sp: benches/staircase_probe.py
	@mkdir -p build/bench
	python3 benches/staircase_probe.py $@

check: all
	signoff validate signoff/dac6.toml

test: check
	signoff run signoff/dac6.toml 2>&1 | tee build/signoff.out
	@tail -n 1 build/signoff.out | grep -q '^SIGNOFF \(PASS\|OPEN\)'

clean:
	rm -rf build spec
