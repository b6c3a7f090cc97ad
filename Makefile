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
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym) cells/xschemrc
	@mkdir -p build/cells build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile cells/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells -N $(notdir $@) $<
	@grep -q '^\.subckt' $@ || { echo "$@: no subcircuit netlisted"; rm -f $@; exit 1; }

clean:
	rm -rf build
