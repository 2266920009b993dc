* analog_fixture: the channel's analog level for bench drives
.include ../spice/ullint_analog.spice

vsup  vdd 0 {vdd}
vcm   vcm_s 0 {vcmv}
rcm   vcm_s vcm 1k
rin   vin_s vin 1k
vref  vref 0 {vdd}
iref  vref iref 1u
* trim code 32
vt5   t5_s 0 {vdd}
rt5   t5_s t5 1k
vt40  tlo_s 0 0
rt4   tlo_s t4 1k
rt3   tlo_s t3 1k
rt2   tlo_s t2 1k
rt1   tlo_s t1 1k
rt0   tlo_s t0 1k

xana  vin vcm vout iref p1 p1_in p2 p2_cm rst_int hold samp bp_en bn_en strobe
+ t5 t4 t3 t2 t1 t0 cmp vdd 0 ullint_analog
* the comparator's output drives a kit inverter, as the controller's input cell
xcmpl cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__inv_1
* next stage: 2 pF
xcl1  vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcl2  vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
