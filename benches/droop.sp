* droop: the integrator holding vout at 0.5 V and at 1.1 V through 17.5 us with the bias off.
* Timing as the controller's (tick 500 ns, cycle 20 us). Cycle 0 resets Ci; cycles 1 and 2 transfer
* vin - vcm = -0.6 V (vout 0.8 -> 0.65 -> 0.5 V); cycle 3 turns the bias on with no transfer; cycles
* 4..7 transfer +0.6 V (0.5 -> 1.1 V); cycle 8 again has no transfer.
* A cycle with no transfer is the channel's store cycle (the only one in which the bias comes on and
* the integrator holds): the sample before it has p1_in off and p2_cm held on from tick 1, so Cs's
* left plate stays on vcm (the input shorted inside, as in calibration). With the input sampled in
* that cycle instead, p2_cm's edge moved Cs's left plate by 0.6 V while its right plate floated, and
* the right plate's 1.4 V leaked through the open S3 into the summing node (3.4 mV at ff, 1.62 V,
* 105 C): a sequence that the controller never makes.
* droop_mv: |vout 5 ns before tick 4 of a cycle with no transfer - vout at the same tick of the cycle
* before|, the worse of 0.5 V and 1.1 V. The row runs it at 105 C.
* The channel's case runs beside it on the same controls: a second integrator (xch, own vin, vcm and
* reference) whose 2 pF next stage (vns) joins vout through a tgate only while vout_valid is high
* (ticks 2..4), as in the channel. droop_ch_mv: the same figure taken at the next stage's samples (vns
* 100 ns after vout_valid falls); off_fall_mv: how far xch's vout falls over the off-phase (tick 5 to
* 5 ns before the next bias-on), the worse of 0.5 V and 1.1 V.
.include integrator_fixture.spice
.param vcmv=0.8

vin   vin_s 0 pwl(0 {vcmv-0.6} 62.5u {vcmv-0.6} 62.51u {vcmv+0.6})
vrst  rst_s 0 pwl(0 0 0.5u 0 0.502u {vdd} 2.5u {vdd} 2.502u 0)
* p2 in cycles 1, 2, 4, 5, 6, 7 (ticks 1..3)
vp2   p2_s 0 pwl(0 0
+ 20.5u 0 20.502u {vdd} 22u {vdd} 22.002u 0
+ 40.5u 0 40.502u {vdd} 42u {vdd} 42.002u 0
+ 80.5u 0 80.502u {vdd} 82u {vdd} 82.002u 0
+ 100.5u 0 100.502u {vdd} 102u {vdd} 102.002u 0
+ 120.5u 0 120.502u {vdd} 122u {vdd} 122.002u 0
+ 140.5u 0 140.502u {vdd} 142u {vdd} 142.002u 0)
* p2_cm and p1_in: normal cycles, but store-cycle timing around cycles 3 and 8
vp2c  p2c_s 0 pwl(0 0 0.5u 0 0.502u {vdd} 2.5u {vdd} 2.502u 0 20.5u 0 20.502u {vdd} 22.5u {vdd}
+ 22.502u 0 40.5u 0 40.502u {vdd} 62.5u {vdd} 62.502u 0 80.5u 0 80.502u {vdd} 82.5u {vdd} 82.502u 0
+ 100.5u 0 100.502u {vdd} 102.5u {vdd} 102.502u 0 120.5u 0 120.502u {vdd} 122.5u {vdd} 122.502u 0
+ 140.5u 0 140.502u {vdd} 162.5u {vdd} 162.502u 0)
vp1i  p1i_s 0 pwl(0 0 3u 0 3.002u {vdd} 19.5u {vdd} 19.502u 0 23u 0 23.002u {vdd} 39.5u {vdd}
+ 39.502u 0 63u 0 63.002u {vdd} 79.5u {vdd} 79.502u 0 83u 0 83.002u {vdd} 99.5u {vdd} 99.502u 0
+ 103u 0 103.002u {vdd} 119.5u {vdd} 119.502u 0 123u 0 123.002u {vdd} 139.5u {vdd} 139.502u 0
+ 163u 0 163.002u {vdd} 179.5u {vdd} 179.502u 0)

* the channel's case
rinc  vin_s vinc 1k
vcmc  vcmc_s 0 {vcmv}
rcmc  vcmc_s vcmc 1k
vrefc vrefc 0 {vdd}
irefc vrefc irefc 1u
xch   vinc vcmc voutc irefc p1 p1_in p2 p2_cm rst_int bp_en bn_en t5 t4 t3 t2 t1 t0 vdd 0 integrator
vvv   vv_s 0 pulse(0 {vdd} 21u 2n 2n 1.5u 20u)
rvv   vv_s vv 1k
xnsa  vv 0 0 vdd vdd vv_b sky130_fd_sc_hd__inv_1
xnsb  vv_b 0 0 vdd vdd vv_d sky130_fd_sc_hd__inv_1
xns   voutc vns vv_d vv_b vdd 0 tgate
xcn1  vns 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2  vns 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.meas tran v_lo_a find v(vout) at=41.995u
.meas tran v_lo_b find v(vout) at=61.995u
.meas tran v_hi_a find v(vout) at=141.995u
.meas tran v_hi_b find v(vout) at=161.995u
.meas tran droop_mv param='1000*max(abs(v_lo_b-v_lo_a), abs(v_hi_b-v_hi_a))'
.meas tran n_lo_a find v(vns) at=42.6u
.meas tran n_lo_b find v(vns) at=62.6u
.meas tran n_hi_a find v(vns) at=142.6u
.meas tran n_hi_b find v(vns) at=162.6u
.meas tran droop_ch_mv param='1000*max(abs(n_lo_b-n_lo_a), abs(n_hi_b-n_hi_a))'
.meas tran c_lo_a find v(voutc) at=42.5u
.meas tran c_lo_b find v(voutc) at=59.995u
.meas tran c_hi_a find v(voutc) at=142.5u
.meas tran c_hi_b find v(voutc) at=159.995u
.meas tran off_fall_mv param='1000*max(c_lo_a-c_lo_b, c_hi_a-c_hi_b)'
.meas tran vout_lo param='v_lo_b'
.meas tran vout_hi param='v_hi_b'
.tran 1n 164u 0 20n
.end
