# ullint_ctrl builds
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
