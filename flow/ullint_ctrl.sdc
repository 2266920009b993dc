# ullint_ctrl: timing constraints
# Load the sign-off tool's constraint helpers (at_mean_arrival)
source /opt/signoff/sdc.tcl

# Define the 2 MHz clock; the event and search clocks are this clock through the kit clock gates
# (sky130_fd_sc_hd__dlclkp_1), which the timer follows, so they need no clocks of their own
set period 500.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Set the surroundings: a kit buffer drives each input, a kit inverter of the analog level and
# its wire load each output
set inputs [get_ports {rst_n cal_en clr cmp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports clk] $inputs]
set_load 0.01 [all_outputs]

# Budget the ports from the clock's mean arrival at the registers: a fifth of the period outside
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Drop the hold (removal) check on rst_n's paths, keeping their input budget: rst_n asserts
# asynchronously and its release passes a two-register synchroniser
set_false_path -hold -from [get_ports rst_n]

# Derate 5%: late paths slower, early paths faster, on cells and nets
set_timing_derate -late 1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay
