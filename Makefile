# ullint: duty-cycled switched-capacitor integrator, sky130.
#   make build   netlists from the xschem leaves, the controller for d_cosim, the controller's gates
#   make demo    the channel at typical: calibrates, integrates a DC input, prints results, writes a PNG
#   make check   the test command: build, pytest, signoff run on each configuration, signoff/pending
#   make crossings  each block's shortest bench at the supply, temperature and passives crossings (outside CI)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
JOBS ?= $(shell nproc)
CELLS := ota_cfc ddsb_bias trim_dac tgate sa_comp
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: build netlists rtl check demo pytest signoff clean crossings
build: netlists rtl

netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

include rtl/rtl.mk

pytest:
	python3 -m pytest -q tests

signoff: build
	signoff run -j $(JOBS) signoff/ullint.toml

check: build pytest signoff
	@echo "== signoff/pending (open items)"; cat signoff/pending

clean:
	rm -rf build

demo: build
	python3 -m meas.demo

crossings: build
	bash benches/crossings.sh $(JOBS)
