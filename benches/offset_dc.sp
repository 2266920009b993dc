* offset_dc: the integrator's input-referred offset and the trim DAC's level at every code, in DC.
* The integrator sits in its reset loop with the input shorted, every control held static through
* 1 kohm: rst_int = 1 (the reset T-switch closes sum to vout: unity feedback), p2_cm = 1 and p1 = 1
* (both plates of Cs on vcm), p2 = 0, p1_in = 0, bp_en = bn_en = 1 (bias on; the DAC's held gate line
* follows its diode while bn_en is high). vin and vcm on 0.8 V through 1 kohm each, the 1 uA bench
* reference into iref, vout loaded by its next stage (2 pF, two 1 pF MIM units).
* With unity feedback, vout - vcm is the op-amp's input-referred offset plus the DAC's level (the
* op-amp's 70 dB of gain leaves 0.03% of it out). vout - vcm is recorded at every code 0..63.
* Sign convention: a higher code moves vout up (the DAC sinks more from fold_a, as a higher inp
* would), so os(63) > os(0) and step_mv > 0. signoff sim at tt on the schematic, no mismatch:
* os(0) = -15.56 mV, os(63) = +15.44 mV, step_mv = 0.492 mV, step_mid_mv = 0.470 mV.
* Prints (names fixed):
*   os_code_NN_mv = vout - vcm at code NN (00..63), in mV, one line a code, in code order;
*   os_points = 64, the number of codes read.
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
* Method: one DC operating point at code 0 (gmin stepping), then one transient in which the code
* steps 0, 1, .., 63, 5 us a code; vout - vcm is read at the end of each code's dwell. A settled
* state with constant sources solves the DC equations: these are the offsets of 64 separate
* operating points within 0.1 uV, in under a third of the time (docs/notes.md, DR-9).
* Refused (exit code 1, no figures): vout still moving by more than 1 uV over a dwell's last
* microsecond; vout - vcm outside +-100 mV (no loop at rest is there: the trim range is +-20 mV at
* ff); code 63's transient reading more than 1 uV from its own DC operating point; a transient that
* stops short. ngspice's transient fallback for a hard op ("Transient op started": not a DC
* solution) is refused by the post script, which reads this deck's log.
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
* trim bits: one source each, its steps written in the control block (code 0 at time 0), each
* through 1 kohm
vt5   t5_s 0 pwl(0 0 1 0)
vt4   t4_s 0 pwl(0 0 1 0)
vt3   t3_s 0 pwl(0 0 1 0)
vt2   t2_s 0 pwl(0 0 1 0)
vt1   t1_s 0 pwl(0 0 1 0)
vt0   t0_s 0 pwl(0 0 1 0)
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
.param tdw=5u
.csparam tdw={tdw}
* straight to gmin stepping for the first op (direct Newton never converges here); gear, as the
* trapezoidal rule rang on stiff nodes at long steps (readings 1-2 uV off); trtol 20 and KLU: the
* same readings in less time (docs/notes.md, DR-9); noinit: no listing of the first op in the log
.option noopiter method=gear trtol=20 klu noinit
.control
save v(vout) v(vcm)
* keep the results in the const plot, which outlives the analyses' plots (const.NAME reaches only a
* vector that exists, so all are made here)
let os = vector(64)
let nop = 0
let os63dc = 1e6
* write each bit's steps: code k from k*tdw, 100 ns edges
let tr = 100n
let npw = 2 + 4*63
foreach b 5 4 3 2 1 0
  let w = vector(npw)
  let w[0] = 0
  let w[1] = 0
  let k = 1
  while k < 64
    let bold = floor((k - 1)/2^$b) - 2*floor((k - 1)/2^($b + 1))
    let bnew = floor(k/2^$b) - 2*floor(k/2^($b + 1))
    let j = 4*k - 2
    let w[j] = k*tdw
    let w[j+1] = bold*vsup
    let w[j+2] = k*tdw + tr
    let w[j+3] = bnew*vsup
    let k = k + 1
  end
  alter @vt{$b}[pwl] = w
end
* step through the codes: largest step 2 us, read on a 1 us grid
let tstop = 64*tdw
tran 1u $&tstop 0 2u
let tend = time[length(time) - 1]
if tend lt tstop - 1n
  echo "offset_dc: the transient stopped at $&tend s, before $&tstop s"
  quit 1
end
linearize v(vout) v(vcm)
let osw = 1000*(v(vout) - v(vcm))
* read each code at its dwell's end (the next edge starts there) and 1 us before
let npd = floor(tdw/1u + 0.5)
let k = 0
while k < 64
  let ie = npd*(k + 1)
  let osv = osw[ie]
  let drift = 1000*abs(osw[ie] - osw[ie - 1])
  if drift gt 1
    echo "offset_dc: code $&k: vout - vcm moved $&drift uV in the dwell's last microsecond"
    quit 1
  end
  let aosv = abs(osv)
  if aosv gt 100
    echo "offset_dc: code $&k: no operating point at rest (vout - vcm = $&osv mV)"
    quit 1
  end
  let const.os[k] = osv
  let const.nop = const.nop + 1
  let k = k + 1
end
* check code 63 against its own DC operating point (every bit high); no earlier plot may answer
* for a failed op, so os63dc keeps its sentinel unless the op gives a vout
foreach b 5 4 3 2 1 0
  let w = vector(4)
  let w[0] = 0
  let w[1] = vsup
  let w[2] = 1
  let w[3] = vsup
  alter @vt{$b}[pwl] = w
end
setplot const
destroy all
op
let const.os63dc = 1000*(v(vout) - v(vcm))
let os63 = const.os[63]
let os63dc = const.os63dc
let dcdiff = 1000*abs(os63dc - os63)
if dcdiff gt 1
  echo "offset_dc: code 63 reads $&os63 mV in the transient, $&os63dc mV at DC"
  quit 1
end
echo "offset_dc: code 63 in the transient within $&dcdiff uV of its DC operating point"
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
