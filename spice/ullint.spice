* ullint: the whole channel, analog level plus the controller ullint_ctrl run through d_cosim
* (Icarus). Upper level, hand-written SPICE.
* The logic inputs (clk, rst_n, cal_en, clr) go straight to the controller, whose d_cosim input
* bridges stand for its input cells; the benches drive them through 1 kohm with 2 ns edges. The
* controller's own cells, clock input included, are simulated as transistors in the power bench
* (ullint_ctrl_gates). An analog clock buffer here would cost about half of each period's
* simulation time (docs/notes.md) and add nothing that the power bench does not show.
.include ullint_analog.spice
.include ctrl_cosim.spice
.subckt ullint vin vcm vout iref clk rst_n cal_en clr done t5 t4 t3 t2 t1 t0 vout_valid vdd vss
xctrl clk rst_n cal_en clr cmp p1 p1_in p2 p2_cm rst_int hold samp bp_en bn_en strobe
+ t5 t4 t3 t2 t1 t0 done vout_valid vdd vss ullint_ctrl_cosim
xana  vin vcm vout iref p1 p1_in p2 p2_cm rst_int hold samp bp_en bn_en strobe
+ t5 t4 t3 t2 t1 t0 cmp vdd vss ullint_analog
.ends ullint
