* ullint_ctrl_cosim: the controller in ngspice
.subckt ullint_ctrl_cosim clk rst_n cal_en clr cmp p1 p1_in p2 p2_cm rst_int hold samp bp_en bn_en
+ strobe t5 t4 t3 t2 t1 t0 done vout_valid vdd vss

* inputs: threshold at half the supply, 1 ns from the crossing to the digital event
acin [%vd(clk vss) %vd(rst_n vss) %vd(cal_en vss) %vd(clr vss) %vd(cmp vss)]
+ [d_clk d_rst_n d_cal_en d_clr d_cmp] ctrl_in
.model ctrl_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

* the controller: one input vector and one output vector, most significant bit first
* (rtl/ullint_ctrl_cosim.sv)
actrl [d_clk d_rst_n d_cal_en d_clr d_cmp]
+ [d_p1 d_p1_in d_p2 d_p2_cm d_rst_int d_hold d_samp d_bp_en d_bn_en d_strobe
+  d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_vout_valid] ctrl_vvp
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ullint_ctrl.vvp"]

* outputs: 0 and vdd, 2 ns edges; an unknown shows as vdd/2
acout [d_p1 d_p1_in d_p2 d_p2_cm d_rst_int d_hold d_samp d_bp_en d_bn_en d_strobe
+  d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_vout_valid]
+ [%vd(p1 vss) %vd(p1_in vss) %vd(p2 vss) %vd(p2_cm vss) %vd(rst_int vss) %vd(hold vss)
+  %vd(samp vss) %vd(bp_en vss) %vd(bn_en vss) %vd(strobe vss) %vd(t5 vss) %vd(t4 vss)
+  %vd(t3 vss) %vd(t2 vss) %vd(t1 vss) %vd(t0 vss) %vd(done vss) %vd(vout_valid vss)] ctrl_out
.model ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
.ends ullint_ctrl_cosim
