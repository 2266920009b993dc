# ullint: build, check and runs
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK
JOBS ?= $(shell nproc)
CELLS := ota_cfc ddsb_bias trim_dac tgate sa_comp int_caps
NETLISTS := $(CELLS:%=build/xschem/%.spice)
# the drawn leaves: each has a layout script (layout/) and a configuration of kind analog (signoff/)
DRAWN := ota_cfc ddsb_bias tgate int_caps trim_dac sa_comp

.PHONY: build netlists rtl controls check demo pytest signoff clean crossings power-ff flow plots
build: netlists rtl layout controls

netlists: $(NETLISTS)
# netlist each leaf cell with xschem; an empty netlist fails
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

include rtl/rtl.mk

# write the benches' control sources from the controller's timing table (rtl/ctrl_timing.py) and each
# deck's own cycles (its '* cycles:' and '* controls:' lines)
CONTROLLED := settle droop bias_restore
controls: $(CONTROLLED:%=build/benches/%_controls.spice)
build/benches/%_controls.spice: benches/%.sp benches/controls.py rtl/ctrl_timing.py
	python3 benches/controls.py $< $@

# run the tests of the measurement code, the controller and the model
pytest:
	python3 -m pytest -q tests

# sign off the drawn blocks alone (kind analog), then the whole channel (kind models)
CONFIGS := $(DRAWN:%=signoff/%.toml) signoff/ullint.toml
signoff: build
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run -j $(JOBS) $$c || exit 1; done

# check: build, test, sign off, then print the open items
check: build pytest signoff
	@echo "== signoff/pending (open items)"; cat signoff/pending

clean:
	rm -rf build

# run the channel at typical and plot it
demo: build
	python3 -m meas.demo

# run the shortest benches at the crossings (outside CI)
crossings: build
	bash benches/crossings.sh $(JOBS)

# draw the datasheet's curves: the settle and gain benches at each corner, one bench at one corner a
# signoff sim (three at once, each folder emptied by signoff first), then meas/plots.py draws them
PLOT_RUNS := $(foreach b,settle gain,$(foreach c,tt ss ff,build/plots/$(b)-$(c).run))
plots: build
	$(MAKE) -j 3 $(PLOT_RUNS)
	python3 -m meas.plots build/plots docs
build/plots/%.run: FORCE
	@mkdir -p build/plots
	signoff sim signoff/ullint.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) -j 1 \
	  --out build/plots/$* > build/plots/$*.log 2>&1 || { cat build/plots/$*.log; exit 1; }
	@tail -n 3 build/plots/$*.log
FORCE:

# run the power bench once at the fast corner (outside CI; the power rows are set at tt); it needs
# build/ctrl (make rtl) and the cells' netlists; two ngspice at once
power-ff: build
	signoff sim signoff/ullint.toml power --corner ff -j 1 --out build/power-ff

# route the controller's block: the stock flow (flow/config.mk, $FLOW_HOME) into build/flow, then
# time it at the kit's slow and fast corners (meas/flow.py); NUM_CORES threads for OpenROAD, default 3
flow:
	python3 -m meas.flow build/flow

# draw the layouts of the drawn leaves (layout/LEAF.tcl, with Magic and the kit's device procedures;
# all but int_caps through the shared layout/draw.tcl, all on layout/start.tcl) and their plots. Each
# block deletes only its own .mag and .gds first. Magic exits 0 after a Tcl error, so its log is read
# too.
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
.PHONY: layout layout-png
layout: $(DRAWN:%=build/layout/%.gds)
.PRECIOUS: build/layout/%.gds
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/start.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl < /dev/null > build/layout_$*.log 2>&1 || { cat build/layout_$*.log; exit 1; }
	@grep -i 'error\|$*.tcl:' build/layout_$*.log && exit 1 || true
	@test -s $@ || { cat build/layout_$*.log; echo "magic wrote no $@"; exit 1; }
	@grep '^$*:' build/layout_$*.log

# plot each layout into docs/
layout-png: $(DRAWN:%=docs/%_layout.png)
docs/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@
