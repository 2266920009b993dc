* settle: the integrator from the bias-off state, output steps of +0.2 V and then -0.2 V.
* Controls follow the controller's timing (tick 500 ns, cycle 20 us): bias on at tick 0, p2 and
* p2_cm at tick 1, p2 off at tick 4, p2_cm and bias off at tick 5, p1 and p1_in in ticks 6..38/39.
* Cycles 0..3 reset Ci (rst_int in ticks 1..4): the trim DAC's held gate line needs about four
* on-phases after power-up, and the steps are measured in steady operation. Cycle 4 transfers
* vin = vcm + 0.8 V, sampled in cycle 3 (+0.2 V), while p1 samples vin = vcm - 0.8 V; cycle 5 transfers
* that (-0.2 V).
* settle_ns: from the bias-on edge to the last time vout lies outside +-0.2 mV (0.1% of 0.2 V) of its
* value 5 ns before p2 opens; the worse of the two steps.
* restore_ns: from the bias-on edge to the last time a switched rail (vbn, vbp) lies outside +-0.5 mV
* of its value 5 ns before p2 opens (about 1% of the current of a device at gm/I = 15-28 /V); the
* worse cycle. vcn and vcp are not switched: they are held by 1 pF each.
* dac_line_ns: the same for the trim DAC's held gate line, which is topped up from the DAC's own
* diode in each on-phase (0.5 mV there is 1.4% of a unit's weak-inversion current).
.include integrator_fixture.spice
.param vcmv=0.8
.csparam vth={vdd/2}

vin   vin_s 0 pwl(0 {vcmv+0.8} 90u {vcmv+0.8} 90.01u {vcmv-0.8})
vrst  rst_s 0 pwl(0 0 0.5u 0 0.502u {vdd} 2.5u {vdd} 2.502u 0
+ 20.5u 0 20.502u {vdd} 22.5u {vdd} 22.502u 0 40.5u 0 40.502u {vdd} 42.5u {vdd} 42.502u 0
+ 60.5u 0 60.502u {vdd} 62.5u {vdd} 62.502u 0)
vp2   p2_s 0 pulse(0 {vdd} 80.5u 2n 2n 1.5u 20u)

.control
save v(vout) v(xint.vbn) v(xint.vbp) v(xint.xdac.gline)
tran 1n 120u 0 10n
let settle_ns = 0
let restore_ns = 0
let dac_line_ns = 0
foreach t0 80e-6 100e-6
  let tend = $t0 + 2e-6 - 5e-9
  meas tran vf find v(vout) at=$&tend
  let win = (time gt $t0) * (time lt tend)
  let out = win * (abs(v(vout) - vf) gt 2e-4)
  let ts = 1e9 * (vecmax(out * time) - $t0)
  if ts gt settle_ns
    let settle_ns = ts
  end
  foreach node xint.vbn xint.vbp
    meas tran bf find v($node) at=$&tend
    let outb = win * (abs(v($node) - bf) gt 5e-4)
    let tr = 1e9 * (vecmax(outb * time) - $t0)
    if tr gt restore_ns
      let restore_ns = tr
    end
  end
  meas tran gf find v(xint.xdac.gline) at=$&tend
  let outg = win * (abs(v(xint.xdac.gline) - gf) gt 5e-4)
  let tg = 1e9 * (vecmax(outg * time) - $t0)
  if tg gt dac_line_ns
    let dac_line_ns = tg
  end
end
print settle_ns
print restore_ns
print dac_line_ns
.endc
.end
