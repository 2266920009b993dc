* integrator_fixture: the integrator for bench drives
.include ../spice/integrator.spice

vsup  vdd 0 {vdd}
vcm   vcm_s 0 {vcmv}
rcm   vcm_s vcm 1k
rin   vin_s vin 1k
vref  vref 0 {vdd}
iref  vref iref 1u
vt5   t5_s 0 {vdd}
rt5   t5_s t5 1k
vt40  tlo_s 0 0
rt4   tlo_s t4 1k
rt3   tlo_s t3 1k
rt2   tlo_s t2 1k
rt1   tlo_s t1 1k
rt0   tlo_s t0 1k

xint  vin vcm vout iref p1 p1_in p2 p2_cm rst_int bp_en bn_en t5 t4 t3 t2 t1 t0 vdd 0 integrator
xcl1  vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcl2  vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
