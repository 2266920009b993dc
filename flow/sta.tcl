# ullint_ctrl: timing of the routed block at one corner
# Read the corner's Liberty, the routed netlist and its extracted parasitics
foreach lib $::env(STA_LIB) { read_liberty $lib }
read_verilog $::env(STA_RESULTS)/6_final.v
link_design ullint_ctrl
read_spef $::env(STA_RESULTS)/6_final.spef

# Read the constraints against the built tree
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)

# Derate 5% (as the constraints do): late paths slower, early paths faster, cells and nets
set_timing_derate -late 1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay

# Stop where a register, port or clock is left untimed
if {![check_setup -verbose]} {
  puts "check_setup failed"
  exit 1
}

# Report the worst paths, then the figures
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack_ns = [worst_slack -max]"
puts "hold_slack_ns = [worst_slack -min]"
