dac_levels: the trim DAC's 64 output levels, trim_dac alone

vsup  vdd 0 {vdd}

* ---- outputs: fold_a and fold_b held at the op-amp's folding-node level ----
* The folding nodes sit 0.24 V under vdd with the op-amp's output at mid range (gain fixture, ota_cfc,
* ddsb_bias and trim_dac extracted, vout = 0.8 V: 1.561 / 1.422 / 1.710 V at tt / ss / ff), so the
* sources follow vdd; the steering switches are cascodes and the units' drains sit far below, so 40 mV
* either way moves no level. I(fold_a) is the current that the DAC sinks from fold_a: -i(vfa).
vfa   fold_a 0 {vdd-0.24}
vfb   fold_b 0 {vdd-0.24}

* ---- vbp as ddsb_bias gives it while on (kit devices, its drawn fingers one instance each) ----
* 1 uA into the nfet diode MB0, mirrored 3:1 by MB1's three fingers through the closed switch MSP
* into the lvt diode MPD (nine 0.84/2 fingers, the feed MF's finger) under its cascode MPDC; vcp from
* the MB2 branch and the MCP1/MCP2 diodes.
vref  vref 0 {vdd}
iref  vref iref 1u
xmb0  iref iref 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmb1a vbp iref pb 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmb1b vbp iref pb 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmb1c vbp iref pb 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmsp  pb vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193
xmpdc vbp vcp pdx vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xmpd1 pdx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xmpd2 pdx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xmpd3 pdx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xmpd4 pdx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xmpd5 pdx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xmpd6 pdx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xmpd7 pdx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xmpd8 pdx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xmpd9 pdx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345
xmb2  vcp iref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmcp1 cpx vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmcp2 vcp vcp cpx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* ---- bn_en high through 1 kohm ----
vbn   bn_s 0 {vdd}
rbn   bn_s bn_en 1k

* ---- trim bits: a source each through 1 kohm, then two kit inverters as in the channel ----
* (spice/integrator.spice: t_k -> inv_1 -> t_k_b -> inv_1 -> t_k_d; the DAC takes t_k_d and t_k_b)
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
xt5a  t5 0 0 vdd vdd t5_b sky130_fd_sc_hd__inv_1
xt5b  t5_b 0 0 vdd vdd t5_d sky130_fd_sc_hd__inv_1
xt4a  t4 0 0 vdd vdd t4_b sky130_fd_sc_hd__inv_1
xt4b  t4_b 0 0 vdd vdd t4_d sky130_fd_sc_hd__inv_1
xt3a  t3 0 0 vdd vdd t3_b sky130_fd_sc_hd__inv_1
xt3b  t3_b 0 0 vdd vdd t3_d sky130_fd_sc_hd__inv_1
xt2a  t2 0 0 vdd vdd t2_b sky130_fd_sc_hd__inv_1
xt2b  t2_b 0 0 vdd vdd t2_d sky130_fd_sc_hd__inv_1
xt1a  t1 0 0 vdd vdd t1_b sky130_fd_sc_hd__inv_1
xt1b  t1_b 0 0 vdd vdd t1_d sky130_fd_sc_hd__inv_1
xt0a  t0 0 0 vdd vdd t0_b sky130_fd_sc_hd__inv_1
xt0b  t0_b 0 0 vdd vdd t0_d sky130_fd_sc_hd__inv_1

xdac  fold_a fold_b vbp bn_en t5_d t4_d t3_d t2_d t1_d t0_d t5_b t4_b t3_b t2_b t1_b t0_b vdd 0 trim_dac

.csparam vsup={vdd}
.control
* keep the results in the const plot (each op opens a new plot; const.NAME reaches only a vector that
* exists, so all are made here)
let lev = vector(64)
let nop = 0
let k = 0
let vbp_v = 0
let gline_v = 0
let itot = 0
* one DC operating point a code: set the six bit sources, solve, check that the inverters and bn_en
* reached their levels (a point that did not solve, or solved elsewhere, voids the run), then read
* I(fold_a) - I(fold_b) in nA
while const.k < 64
  let kk = const.k
  foreach b 5 4 3 2 1 0
    let bit = floor(kk/2^$b) - 2*floor(kk/2^($b + 1))
    let vb = bit*vsup
    alter vt{$b} dc = $&vb
  end
  op
  foreach b 5 4 3 2 1 0
    let bit = floor(kk/2^$b) - 2*floor(kk/2^($b + 1))
    let derr = abs(v(t{$b}_d) - bit*vsup) + abs(v(t{$b}_b) - (1 - bit)*vsup)
    if derr gt 0.02
      echo "dac_levels: code $&kk: bit $b's drive missed its levels by $&derr V"
      quit 1
    end
  end
  let bnerr = abs(v(bn_en) - vsup)
  if bnerr gt 0.02
    echo "dac_levels: code $&kk: bn_en lies $&bnerr V under vdd"
    quit 1
  end
  let const.lev[kk] = 1e9*(i(vfb) - i(vfa))
  if kk = 32
    let const.vbp_v = v(vbp)
    let const.gline_v = v(xdac.gline)
    let const.itot = -1e9*(i(vfa) + i(vfb))
  end
  let const.nop = const.nop + 1
  let const.k = kk + 1
end
* print every code's level (read by meas/dac_levels.py) and the bias at code 32
setplot const
let code = 0
while code < 64
  let d1 = floor(code/10)
  let d0 = code - 10*d1
  set sd1 = "$&d1"
  set sd0 = "$&d0"
  let x = lev[code]
  echo "i_code_{$sd1}{$sd0}_na = $&x"
  let code = code + 1
end
echo "i_points = $&nop"
echo "i_total_na = $&itot"
echo "vbp_v = $&vbp_v"
echo "gline_v = $&gline_v"
.endc
.end
