export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk

cells := $(patsubst cells/%.sch,build/cells/%.spice,$(wildcard cells/*.sch))

.PHONY: all netlists benches test typical clean
all: netlists benches

-include mk/*.mk

netlists: $(cells)

benches: build/bench/saves.spice

build/bench/saves.spice: scripts/bench_include.py
	python3 scripts/bench_include.py build/bench

# xschem needs a private configuration folder, and runs started together need undo in memory
# a netlist holds the cells below it, so any schematic or symbol can change it
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym) cells/xschemrc
	@mkdir -p build/cells build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile cells/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $(notdir $@) $<
	@grep -q '^\.subckt' $@ || { echo "$@: no subcircuit netlisted"; rm -f $@; exit 1; }

# the typical benches, one corner
typical_benches := rw_pattern rw_mismatch march_func march_test access energy leakage power snm
jobs ?= $(shell nproc)

typical: all
	signoff sim signoff/sram256x1.toml $(typical_benches) --corner tt_1p20V_25C -j $(jobs)

drawn := sram_core col_periphery sense_write

# unit tests, the project's LU.b and wide-metal rules on each drawn block, then the whole sign-off
# run of each drawn block and of the macro; only a last line of SIGNOFF PASS is signed off
test: all
	python3 -m pytest -q tests
	$(MAKE) test-rtl
	for block in $(drawn); do python3 scripts/layout_rules.py build/layout/$$block.gds --top $$block || exit 1; done
	for block in $(drawn); do signoff run signoff/$$block.toml || exit 1; done
	signoff run signoff/sram256x1.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
