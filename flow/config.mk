# ullint_ctrl: the stock flow's configuration on sky130hd
# Find this folder, the project's root and the kit's Liberty
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Name the design and the platform
export DESIGN_NAME = ullint_ctrl
export PLATFORM = sky130hd

# Read the RTL with slang (SystemVerilog); -D SYNTHESIS maps the clock root and gates to kit cells
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT_DIR)/rtl/ullint_clkbuf.sv $(ROOT_DIR)/rtl/ullint_clkgate.sv \
                       $(ROOT_DIR)/rtl/ullint_ctrl.sv
# Keep the 3-bit cycle state as written, as rtl/synth.tcl does (recoded, it takes 6 registers)
export SYNTH_ARGS = -nofsm
export SDC_FILE = $(FLOW_DIR)/ullint_ctrl.sdc
# Hand the constraints to the post-tree hook: the flow unsets SDC_FILE after synthesis
export ULLINT_SDC = $(SDC_FILE)

# Size the core: the synthesised cells fill 40% of it
export CORE_UTILIZATION = 40

# Repair at the slow and the fast kit corner, both loaded in every OpenROAD run: ss at -40 C and 1.60 V
# (the kit's nearest below the slow corner's 1.62 V), ff at -40 C and 1.95 V (the kit's fastest)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Build the clock tree of the smallest kit clock buffer: at 2 MHz its drive is no limit, its
# power is (docs/notes.md, flow)
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# Repair after the tree with the port delays taken at its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
