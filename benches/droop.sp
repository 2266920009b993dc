* droop: the integrator holding vout at 0.5 V and at 1.1 V through 17.5 us with the bias off.
* Controls from the controller's timing table (make controls writes build/benches/droop_controls.spice
* from these two lines; tick 500 ns, cycle 20 us, cycle 0 from time 0):
* cycles: reset, normal, integrate cal, store, normal x3, integrate cal, store
* controls: bp_en bn_en rst_int p2_cm p2 p1 p1_in vout_valid
* Cycle 0 resets Ci; cycles 1 and 2 transfer vin - vcm = -0.6 V (vout 0.8 -> 0.65 -> 0.5 V); cycle 3
* turns the bias on with no transfer; cycles 4..7 transfer +0.6 V (0.5 -> 1.1 V); cycle 8 again has
* no transfer.
* A cycle with no transfer is the channel's store cycle (the only one in which the bias comes on and
* the integrator holds): the sample before it is in calibration mode (p1_in off, p2_cm held on), so
* Cs's left plate stays on vcm (the input shorted inside). With the input sampled in that cycle
* instead, p2_cm's edge moved Cs's left plate by 0.6 V while its right plate floated, and the right
* plate's 1.4 V leaked through the open S3 into the summing node (3.4 mV at ff, 1.62 V, 105 C): a
* sequence that the controller never makes. The store cycles here are in normal mode (p2_cm in ticks
* 1..4, p1_in in ticks 6..38), so that the next cycle transfers an input: the controller makes store
* cycles in calibration mode only.
* droop_mv: |vout 5 ns before tick 4 of a cycle with no transfer - vout at the same tick of the cycle
* before|, the worse of 0.5 V and 1.1 V. The row runs it at 105 C.
* The channel's case runs beside it on the same controls: a second integrator (xch, own vin, vcm and
* reference) whose 2 pF next stage (vns) joins vout through a tgate only while vout_valid is high
* (ticks 2..4), as in the channel. droop_ch_mv: the same figure taken at the next stage's samples (vns
* 100 ns after vout_valid falls); off_fall_mv: how far xch's vout falls over the off-phase (tick 5 to
* 5 ns before the next bias-on), the worse of 0.5 V and 1.1 V.
.include integrator_fixture.spice
.include ../build/benches/droop_controls.spice
.param vcmv=0.8

vin   vin_s 0 pwl(0 {vcmv-0.6} 62.5u {vcmv-0.6} 62.51u {vcmv+0.6})

* the channel's case
rinc  vin_s vinc 1k
vcmc  vcmc_s 0 {vcmv}
rcmc  vcmc_s vcmc 1k
vrefc vrefc 0 {vdd}
irefc vrefc irefc 1u
xch   vinc vcmc voutc irefc p1 p1_in p2 p2_cm rst_int bp_en bn_en t5 t4 t3 t2 t1 t0 vdd 0 integrator
xnsa  vout_valid 0 0 vdd vdd vv_b sky130_fd_sc_hd__inv_1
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
