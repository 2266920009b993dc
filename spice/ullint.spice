* ullint: the whole channel
.include ullint_analog.spice
.include ctrl_cosim.spice
.subckt ullint vin vcm vout iref clk rst_n cal_en clr done t5 t4 t3 t2 t1 t0 vout_valid vdd vss
xctrl clk rst_n cal_en clr cmp p1 p1_in p2 p2_cm rst_int hold samp bp_en bn_en strobe
+ t5 t4 t3 t2 t1 t0 done vout_valid vdd vss ullint_ctrl_cosim
xana  vin vcm vout iref p1 p1_in p2 p2_cm rst_int hold samp bp_en bn_en strobe
+ t5 t4 t3 t2 t1 t0 cmp vdd vss ullint_analog
.ends ullint
