* ullint_analog: the channel's analog level
.include integrator.spice
.subckt ullint_analog vin vcm vout iref p1 p1_in p2 p2_cm rst_int hold samp bp_en bn_en strobe
+ t5 t4 t3 t2 t1 t0 cmp vdd vss
xint vin vcm vout iref p1 p1_in p2 p2_cm rst_int bp_en bn_en t5 t4 t3 t2 t1 t0 vdd vss integrator

* drivers (kit inverters, as in the integrator)
xdha  hold  vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1
xdhb  hold_b vss vss vdd vdd hold_d sky130_fd_sc_hd__inv_1
xdsa  samp  vss vss vdd vdd samp_b sky130_fd_sc_hd__inv_1
xdsb  samp_b vss vss vdd vdd samp_d sky130_fd_sc_hd__inv_1
* strobe: the comparator's clock gates load it more than a switch does, so inv_2 last
xdca  strobe vss vss vdd vdd strb_b sky130_fd_sc_hd__inv_1
xdcb  strb_b vss vss vdd vdd strb_d sky130_fd_sc_hd__inv_2

* S5 and S6; their capacitors (one 1 pF MIM unit each, bottom plate on vss) are in sa_comp
xs5   vout vhold hold_d hold_b vdd vss tgate
xs6   vout vsamp samp_d samp_b vdd vss tgate

* comparator with the two hold capacitors: inp = vsamp, inn = vhold
xcmp  vsamp vhold strb_d cmp vdd vss sa_comp

* estimated wiring loads, equal on both decision nodes
cvh_w vhold vss 5f
cvs_w vsamp vss 5f
.ends ullint_analog
