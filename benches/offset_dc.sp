* offset_dc: the integrator's input-referred offset and the trim DAC's level at every code, in DC.
* The integrator sits in its reset loop with the input shorted, every control held static through
* 1 kohm: rst_int = 1 (the reset T-switch closes sum to vout: unity feedback), p2_cm = 1 and p1 = 1
* (both plates of Cs on vcm), p2 = 0, p1_in = 0, bp_en = bn_en = 1 (bias on; the DAC's held gate line
* follows its diode while bn_en is high). vin and vcm on 0.8 V through 1 kohm each, the 1 uA bench
* reference into iref, vout loaded by its next stage (2 pF, two 1 pF MIM units).
* With unity feedback, vout - vcm is the op-amp's input-referred offset plus the DAC's level (the
* op-amp's 70 dB of gain leaves 0.03% of it out). For each code 0..63 the trim bits' sources are
* altered, an operating point is taken and vout - vcm recorded.
* Sign convention: a higher code moves vout up (the DAC sinks more from fold_a, as a higher inp
* would), so os(63) > os(0) and step_mv > 0. signoff sim at tt on the schematic, no mismatch:
* os(0) = -15.56 mV, os(63) = +15.44 mV, step_mv = 0.492 mV, step_mid_mv = 0.470 mV.
* Prints (names fixed):
*   os_code_NN_mv = vout - vcm at code NN (00..63), in mV, one line a code, in code order;
*   os_points = 64, the number of operating points taken.
* Figures, from these lines by the post script meas.offset_dc (its docstring gives the formulas),
* offsets os(c) in mV, steps in LSB of the sample's own mean step:
*   offset_pre_mv  os at the DAC's zero level: the mean of codes 31 and 32
*   step_mv        mean step (os(63) - os(0)) / 63, signed as measured
*   step_mid_mv    os(32) - os(31), the step at mid-scale
*   dnl_max_lsb    largest |DNL| over the 63 transitions; dnl_code: the code entered by the worst
*   inl_max_lsb    largest |INL| against the line through codes 0 and 63
*   range_lo_mv, range_hi_mv   os(0) and os(63) less offset_pre_mv
*   reach_mv       distance from zero offset to the nearer end of the range (codes 0, 63); negative
*                  when no code can cancel the offset
* Cost: 64 operating points, each by gmin stepping (direct Newton does not converge from the
* initial state, nor from the last code's solution in a dc sweep); a sample took 14.4 / 14.6 /
* 10.8 s of one core at tt / ss / ff (signoff sim, 20 samples, two at a time) before the op-amp and
* its bias were drawn; with both extracted, 21 s at tt alone, 18 s with noopiter.
* A failed operating point voids the run: before each op every earlier plot is destroyed, so a failed
* op leaves no vout to read, and the deck quits with exit code 1; so does an op whose vout - vcm lies
* outside +-100 mV (no loop at rest is there: the trim range is +-20 mV at ff). ngspice's transient
* fallback for a hard op ("Transient op started": the state after 10 us, not a DC solution) is
* refused by the post script, which reads this deck's log.
* The deck reaches no node inside the trim DAC or the op-amp: only the integrator's ports.
.include ../spice/integrator.spice

vsup  vdd 0 {vdd}
vhi   hi 0 {vdd}
vlo   lo 0 0
vcm   vcm_s 0 0.8
rcm   vcm_s vcm 1k
* input shorted: vin on the same 0.8 V (S1 is open anyway, p1_in = 0)
rin   vcm_s vin 1k
vref  vref 0 {vdd}
iref  vref iref 1u
* static controls, each through 1 kohm
rrst  hi rst_int 1k
rp2c  hi p2_cm 1k
rp1   hi p1 1k
rbp   hi bp_en 1k
rbn   hi bn_en 1k
rp2   lo p2 1k
rp1i  lo p1_in 1k
* trim bits: one source each, set by the .control loop (start at code 0), each through 1 kohm
vt5   t5_s 0 0
vt4   t4_s 0 0
vt3   t3_s 0 0
vt2   t2_s 0 0
vt1   t1_s 0 0
vt0   t0_s 0 0
rt5   t5_s t5 1k
rt4   t4_s t4 1k
rt3   t3_s t3 1k
rt2   t2_s t2 1k
rt1   t1_s t1 1k
rt0   t0_s t0 1k

xint  vin vcm vout iref p1 p1_in p2 p2_cm rst_int bp_en bn_en t5 t4 t3 t2 t1 t0 vdd 0 integrator
xcl1  vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcl2  vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.csparam vsup={vdd}
* go straight to gmin stepping: direct Newton never converges here (above), and its failed
* iterations cost a fifth of the run; the 64 offsets at tt are the same to the last printed digit
.option noopiter

.control
save v(vout) v(vcm)
* results live in the const plot: each op opens a new plot, and const.NAME reaches only a vector
* that exists, so all are made here
let os = vector(64)
let osv = 0
let code = 0
let nop = 0
while code < 64
  * bits of the code, MSB t5
  let r = code
  let b5 = floor(r/32)
  let r = r - 32*b5
  let b4 = floor(r/16)
  let r = r - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  let v5 = b5*vsup
  let v4 = b4*vsup
  let v3 = b3*vsup
  let v2 = b2*vsup
  let v1 = b1*vsup
  let v0 = b0*vsup
  alter vt5 dc = $&v5
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0
  * no earlier plot may answer for a failed op: a failed op leaves no v(vout), so osv keeps its
  * sentinel and the deck stops
  destroy all
  let const.osv = 1e6
  op
  let const.osv = 1000*(v(vout) - v(vcm))
  let aosv = abs(const.osv)
  if aosv gt 100
    echo "offset_dc: code $&const.code: no operating point at rest (vout - vcm = $&const.osv mV)"
    quit 1
  end
  let const.os[const.code] = const.osv
  let const.nop = const.nop + 1
  let const.code = const.code + 1
  setplot const
end
setplot const
let code = 0
while code < 64
  let d1 = floor(code/10)
  let d0 = code - 10*d1
  set sd1 = "$&d1"
  set sd0 = "$&d0"
  let x = os[code]
  echo "os_code_{$sd1}{$sd0}_mv = $&x"
  let code = code + 1
end
echo "os_points = $&nop"
.endc
.end
