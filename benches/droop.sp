* droop: the integrator holding vout with the bias off
* cycles: reset, normal, integrate cal, store, normal x3, integrate cal, store
* controls: bp_en bn_en rst_int p2_cm p2 p1 p1_in vout_valid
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

* measure the row's droop: vout 5 ns before tick 4 of each cycle with no transfer and the cycle before
.meas tran v_lo_a find v(vout) at=41.995u
.meas tran v_lo_b find v(vout) at=61.995u
.meas tran v_hi_a find v(vout) at=141.995u
.meas tran v_hi_b find v(vout) at=161.995u
.meas tran droop_mv param='1000*max(abs(v_lo_b-v_lo_a), abs(v_hi_b-v_hi_a))'
* measure the same at the next stage's samples (vns 100 ns after vout_valid falls)
.meas tran n_lo_a find v(vns) at=42.6u
.meas tran n_lo_b find v(vns) at=62.6u
.meas tran n_hi_a find v(vns) at=142.6u
.meas tran n_hi_b find v(vns) at=162.6u
.meas tran droop_ch_mv param='1000*max(abs(n_lo_b-n_lo_a), abs(n_hi_b-n_hi_a))'
* measure the channel's vout fall over the off-phase (tick 5 to 5 ns before bias-on)
.meas tran c_lo_a find v(voutc) at=42.5u
.meas tran c_lo_b find v(voutc) at=59.995u
.meas tran c_hi_a find v(voutc) at=142.5u
.meas tran c_hi_b find v(voutc) at=159.995u
.meas tran off_fall_mv param='1000*max(c_lo_a-c_lo_b, c_hi_a-c_hi_b)'
.meas tran vout_lo param='v_lo_b'
.meas tran vout_hi param='v_hi_b'
.tran 1n 164u 0 20n
.end
