# ullint_ctrl synthesis to the kit's cells
yosys -import

set lib $::env(CTRL_LIB)
set out $::env(CTRL_OUT)

# read the RTL, with the kit cells as black boxes: the clock gate (sky130_fd_sc_hd__dlclkp_1) is
# instantiated by name
read_liberty -lib $lib
read_slang -D SYNTHESIS --top ullint_ctrl {*}$::env(CTRL_SRC)
hierarchy -check -top ullint_ctrl

# synthesise; -nofsm keeps the 3-bit cycle state as written (FSM recoding would make it 6 flip-flops)
synth -top ullint_ctrl -flatten -nofsm
# map the flip-flops and the logic to the kit's cells
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
# take constants from the kit's tie cell; ports sharing a net (bp_en, bn_en) get a kit buffer
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean
# check, then write the cell count and the netlists
check -assert -noinit
tee -o $out/ullint_ctrl_syn_stat.txt stat -liberty $lib
write_json $out/ullint_ctrl_syn.json
write_verilog -noattr $out/ullint_ctrl_syn.v
