* integrator_fixture: what the integrator benches (settle, droop) share. The deck that includes it
* gives the sources vin_s (input level), rst_s (rst_int), p2_s (p2), p2c_s (p2_cm) and p1i_s (p1_in),
* and the parameter vcmv.
* - the integrator on a fixed supply, loaded by its next stage (2 pF, two 1 pF MIM units);
* - vcm and vin through 1 kohm; the 1 uA bench reference into iref from its own supply;
* - the controller's timing (tick 500 ns, cycle 20 us), each control through 1 kohm with 2 ns edges:
*   bias on in ticks 0..4, p1 in ticks 6..37 (p2_cm in ticks 1..4 and p1_in in ticks 6..38 in a
*   normal cycle: the deck's sources);
* - trim code 32 (mid-scale).
.include ../spice/integrator.spice

vsup  vdd 0 {vdd}
vcm   vcm_s 0 {vcmv}
rcm   vcm_s vcm 1k
rin   vin_s vin 1k
vref  vref 0 {vdd}
iref  vref iref 1u
vbp   bp_s 0 pulse(0 {vdd} 0 2n 2n 2.5u 20u)
rbp   bp_s bp_en 1k
vbn   bn_s 0 pulse(0 {vdd} 0 2n 2n 2.5u 20u)
rbn   bn_s bn_en 1k
rrst  rst_s rst_int 1k
rp2   p2_s p2 1k
rp2c  p2c_s p2_cm 1k
vp1   p1_s 0 pulse(0 {vdd} 3u 2n 2n 16u 20u)
rp1   p1_s p1 1k
rp1i  p1i_s p1_in 1k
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
