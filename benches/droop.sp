* droop: the integrator holding vout at 0.5 V and at 1.1 V through 17.5 us with the bias off.
* Timing as the controller's (tick 500 ns, cycle 20 us). Cycle 0 resets Ci; cycles 1 and 2 transfer
* vin - vcm = -0.6 V (vout 0.8 -> 0.65 -> 0.5 V); cycle 3 turns the bias on with no transfer; cycles
* 4..7 transfer +0.6 V (0.5 -> 1.1 V); cycle 8 again has no transfer.
* droop_mv: |vout 5 ns before tick 4 of a cycle with no transfer - vout at the same tick of the cycle
* before|, the worse of 0.5 V and 1.1 V. The row runs it at 105 C.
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

.meas tran v_lo_a find v(vout) at=41.995u
.meas tran v_lo_b find v(vout) at=61.995u
.meas tran v_hi_a find v(vout) at=141.995u
.meas tran v_hi_b find v(vout) at=161.995u
.meas tran droop_mv param='1000*max(abs(v_lo_b-v_lo_a), abs(v_hi_b-v_hi_a))'
.meas tran vout_lo param='v_lo_b'
.meas tran vout_hi param='v_hi_b'
.tran 1n 164u 0 20n
.end
