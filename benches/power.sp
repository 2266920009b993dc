* power: average supply power of the whole channel at 50 kS/s, bench reference excluded.
* The controller is its synthesised netlist as the kit's cells (build/ctrl/ullint_ctrl_gates.spice,
* made by `make rtl`) on the same supply, measured apart by its own ammeter (DR-3).
* Normal mode (cal_en = 0), vin = vcm + 10 mV. rst_n rises at 5.1 us; cycle 0 (bias start) begins at
* the third clock edge after it (6.5 us), cycle 1 is the biased reset, normal cycles follow. The
* average is taken over two whole samples, cycles 3 and 4 (66.5 to 106.5 us), not the ten of the
* architecture's bench table: in normal mode every sample runs the same switching sequence (only vout
* moves, 2.5 mV a sample), and a sample with the controller as kit cells costs about 2 minutes of
* simulation (docs/notes.md). A ten-sample run was not made.
*   power_uw = vdd x (I_analog + I_logic), power_logic_uw = vdd x I_logic, power_analog_uw likewise;
* an ammeter's current is positive from its + node (vsup) into the circuit.
* The kit cells run at ngspice's default time-step control, under which a gate-level check of this
* netlist (make rtl-gates-check) saw flip-flops take wrong states; the tighter options that it needs
* cost about 5.5 minutes a sample. So the bench checks the sequence that it averaged over: the time
* that p2, the bias pulse, rst_int and p1 are high in each 20 us of the window (p2_us 1.5, bias_us 2.5,
* rst_us 0, p1_us 16 in normal cycles).
.include ../spice/ullint_analog.spice
.include ../build/ctrl/ullint_ctrl_gates.spice
.param vcmv=0.8
.param t0=66.5u t1=106.5u

vsup  vsup 0 {vdd}
* ammeters: analog level (with its switch drivers) and logic (controller and input buffers)
vama  vsup vdda 0
vaml  vsup vddl 0
vcm   vcm_s 0 {vcmv}
rcm   vcm_s vcm 1k
vin   vin_s 0 {vcmv+0.01}
rin   vin_s vin 1k
vref  vref 0 {vdd}
iref  vref iref 1u
vclk  clk_s 0 pulse(0 {vdd} 2u 2n 2n 248n 500n)
rclk  clk_s clk 1k
vrst  rst_s 0 pwl(0 0 5.1u 0 5.102u {vdd})
rrst  rst_s rst_n 1k
vcal  cal_s 0 0
rcal  cal_s cal_en 1k
vclr  clr_s 0 0
rclr  clr_s clr 1k

* input buffers as in ullint.spice, on the logic supply
xica  clk    0 0 vddl vddl clk_b  sky130_fd_sc_hd__inv_1
xicb  clk_b  0 0 vddl vddl clk_i  sky130_fd_sc_hd__inv_1
xira  rst_n  0 0 vddl vddl rstn_b sky130_fd_sc_hd__inv_1
xirb  rstn_b 0 0 vddl vddl rstn_i sky130_fd_sc_hd__inv_1
xiea  cal_en 0 0 vddl vddl cal_b  sky130_fd_sc_hd__inv_1
xieb  cal_b  0 0 vddl vddl cal_i  sky130_fd_sc_hd__inv_1
xila  clr    0 0 vddl vddl clr_b  sky130_fd_sc_hd__inv_1
xilb  clr_b  0 0 vddl vddl clr_i  sky130_fd_sc_hd__inv_1
xctrl clk_i rstn_i cal_i clr_i cmp p1 p1_in p2 p2_cm rst_int hold samp bp_en bn_en strobe
+ t5 t4 t3 t2 t1 t0 done vout_valid vddl 0 ullint_ctrl_gates
xana  vin vcm vout iref p1 p1_in p2 p2_cm rst_int hold samp bp_en bn_en strobe
+ t5 t4 t3 t2 t1 t0 cmp vdda 0 ullint_analog
* next stage: 2 pF
xcl1  vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcl2  vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.meas tran ia avg i(vama) from={t0} to={t1}
.meas tran il avg i(vaml) from={t0} to={t1}
.meas tran power_analog_uw param='1e6*vdd*ia'
.meas tran power_logic_uw param='1e6*vdd*il'
.meas tran power_uw param='1e6*vdd*(ia+il)'
.meas tran ap2 avg v(p2) from={t0} to={t1}
.meas tran abias avg v(bp_en) from={t0} to={t1}
.meas tran arst avg v(rst_int) from={t0} to={t1}
.meas tran ap1 avg v(p1) from={t0} to={t1}
.meas tran p2_us param='20*ap2/vdd'
.meas tran bias_us param='20*abias/vdd'
.meas tran rst_us param='20*arst/vdd'
.meas tran p1_us param='20*ap1/vdd'
.tran 200n 107u
.end
