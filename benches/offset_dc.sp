* offset_dc: the integrator's offset at every trim code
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
* a code's dwell: 7 us. With trim_dac drawn its nodes settle with a time constant of about 1.2 us
* (0.8-1.0 uV in a 5 us dwell's last microsecond at ff, sample 20; 0.06 uV at 8 us)
.param tdw=7u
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
* step through the codes: largest step 2 us, read on a 1 us grid; refuse a run that stops short
let tstop = 64*tdw
tran 1u $&tstop 0 2u
let tend = time[length(time) - 1]
if tend lt tstop - 1n
  echo "offset_dc: the transient stopped at $&tend s, before $&tstop s"
  quit 1
end
linearize v(vout) v(vcm)
let osw = 1000*(v(vout) - v(vcm))
* read each code at its dwell's end (the next edge starts there) and 1 us before; refuse a
* reading still moving or far from rest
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
* print every code's offset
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
