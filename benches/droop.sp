* droop: the integrator holding vout at 0.5 V and at 1.1 V through 17.5 us with the bias off.
* Timing as the controller's (tick 500 ns, cycle 20 us). Cycle 0 resets Ci; cycles 1 and 2 transfer
* vin - vcm = -0.6 V (vout 0.8 -> 0.65 -> 0.5 V); cycle 3 turns the bias on with no transfer; cycles
* 4..7 transfer +0.6 V (0.5 -> 1.1 V); cycle 8 again has no transfer.
* droop_mv: |vout 5 ns before tick 4 of a cycle with no transfer - vout at the same tick of the cycle
* before|, the worse of 0.5 V and 1.1 V. The row runs it at 105 C.
.include ../spice/integrator.spice
.param vcmv=0.8

vsup  vdd 0 {vdd}
vcm   vcm_s 0 {vcmv}
rcm   vcm_s vcm 1k
vin   vin_s 0 pwl(0 {vcmv-0.6} 62.5u {vcmv-0.6} 62.51u {vcmv+0.6})
rin   vin_s vin 1k
vref  vref 0 {vdd}
iref  vref iref 1u
vbp   bp_s 0 pulse(0 {vdd} 0 2n 2n 2.5u 20u)
rbp   bp_s bp_en 1k
vbn   bn_s 0 pulse(0 {vdd} 0 2n 2n 2.5u 20u)
rbn   bn_s bn_en 1k
vrst  rst_s 0 pwl(0 0 0.5u 0 0.502u {vdd} 2.5u {vdd} 2.502u 0)
rrst  rst_s rst_int 1k
* p2 in cycles 1, 2, 4, 5, 6, 7 (ticks 1..3)
vp2   p2_s 0 pwl(0 0
+ 20.5u 0 20.502u {vdd} 22u {vdd} 22.002u 0
+ 40.5u 0 40.502u {vdd} 42u {vdd} 42.002u 0
+ 80.5u 0 80.502u {vdd} 82u {vdd} 82.002u 0
+ 100.5u 0 100.502u {vdd} 102u {vdd} 102.002u 0
+ 120.5u 0 120.502u {vdd} 122u {vdd} 122.002u 0
+ 140.5u 0 140.502u {vdd} 142u {vdd} 142.002u 0)
rp2   p2_s p2 1k
vp2c  p2c_s 0 pulse(0 {vdd} 0.5u 2n 2n 2u 20u)
rp2c  p2c_s p2_cm 1k
vp1   p1_s 0 pulse(0 {vdd} 3u 2n 2n 16u 20u)
rp1   p1_s p1 1k
vp1i  p1i_s 0 pulse(0 {vdd} 3u 2n 2n 16.5u 20u)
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

.meas tran v_lo_a find v(vout) at=41.995u
.meas tran v_lo_b find v(vout) at=61.995u
.meas tran v_hi_a find v(vout) at=141.995u
.meas tran v_hi_b find v(vout) at=161.995u
.meas tran droop_mv param='1000*max(abs(v_lo_b-v_lo_a), abs(v_hi_b-v_hi_a))'
.meas tran vout_lo param='v_lo_b'
.meas tran vout_hi param='v_hi_b'
.tran 1n 164u 0 20n
.end
