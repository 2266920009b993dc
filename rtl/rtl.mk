# ullint_ctrl builds, included by the top Makefile. `make rtl` writes into $(CTRL_DIR):
#   ullint_ctrl.vvp         Icarus build of ullint_ctrl_cosim, run by d_cosim (spice/ctrl_cosim.spice)
#   ullint_ctrl_syn.json/.v Yosys netlist of ullint_ctrl in sky130_fd_sc_hd cells (typical Liberty)
#   ullint_ctrl_syn_stat.txt  cell count and area
#   ullint_ctrl_gates.spice `.subckt ullint_ctrl_gates`, the same netlist as kit cells for ngspice
# `make rtl-gates-check` runs the kit-cell netlist in ngspice against the timing table and prints
# its supply current (about 25 minutes on one core).
CTRL_DIR ?= build/ctrl
CTRL_RTL ?= rtl/ullint_clkbuf.sv rtl/ullint_clkgate.sv rtl/ullint_ctrl.sv
CTRL_COSIM_TOP ?= rtl/ullint_ctrl_cosim.sv
CTRL_LIB ?= $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_CELLS ?= $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: rtl rtl-gates-check
rtl: $(CTRL_DIR)/ullint_ctrl.vvp $(CTRL_DIR)/ullint_ctrl_gates.spice

$(CTRL_DIR)/ullint_ctrl.vvp: $(CTRL_RTL) $(CTRL_COSIM_TOP)
	@mkdir -p $(CTRL_DIR)
	iverilog -g2012 -Wall -s ullint_ctrl_cosim -o $@ $^

$(CTRL_DIR)/ullint_ctrl_syn.json: $(CTRL_RTL) rtl/synth.tcl $(CTRL_LIB)
	@mkdir -p $(CTRL_DIR)
	rm -f $@
	CTRL_LIB="$(CTRL_LIB)" CTRL_SRC="$(CTRL_RTL)" CTRL_OUT="$(CTRL_DIR)" \
	  yosys -q -l $(CTRL_DIR)/synth.log -c rtl/synth.tcl
	@test -s $@ || { echo "yosys wrote no netlist"; exit 1; }

$(CTRL_DIR)/ullint_ctrl_gates.spice: $(CTRL_DIR)/ullint_ctrl_syn.json rtl/gates2spice.py $(CTRL_CELLS)
	python3 rtl/gates2spice.py $< $(CTRL_CELLS) $@

rtl-gates-check: rtl
	python3 rtl/gates_check.py --dir $(CTRL_DIR)
