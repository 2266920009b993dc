* settle: settling from bias-on
* cycles: reset x4, normal x2
* controls: bp_en bn_en rst_int p2_cm p2 p1 p1_in vout_valid
.include integrator_fixture.spice
.include ../build/benches/settle_controls.spice
.param vcmv=0.8
.csparam vth={vdd/2}

vin   vin_s 0 pwl(0 {vcmv+0.8} 90u {vcmv+0.8} 90.01u {vcmv-0.8})

* the channel's case: a second integrator on the same controls, with its own input, vcm, reference and a
* next stage switched by vout_valid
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

.control
* run both steps
save v(vout) v(voutc) v(vns) v(xint.vbn) v(xint.vbp) v(xint.xdac.gline)
tran 1n 120u 0 10n
* take the worse of the two steps for each figure
let settle_ns = 0
let settle_ch_ns = 0
let ns_err_mv = 0
let restore_ns = 0
let kick_mv = 0
let dac_line_ns = 0
let dac_drop_mv = 0
foreach t0 80e-6 100e-6
  let tend = $t0 + 2e-6 - 5e-9
  let tp2 = $t0 + 0.5e-6
  let tvv = $t0 + 2.6e-6
  let toff = $t0 - 5e-9
  let win = (time gt $t0) * (time lt tend)
  let pre = (time gt $t0) * (time lt tp2)
  let xfer = (time gt tp2) * (time lt tend)
* measure the settling, the row's case and the channel's case
  meas tran vf find v(vout) at=$&tend
  let out = win * (abs(v(vout) - vf) gt 2e-4)
  let ts = 1e9 * (vecmax(out * time) - $t0)
  if ts gt settle_ns
    let settle_ns = ts
  end
  meas tran vfc find v(voutc) at=$&tend
  let outc = win * (abs(v(voutc) - vfc) gt 2e-4)
  let tsc = 1e9 * (vecmax(outc * time) - $t0)
  if tsc gt settle_ch_ns
    let settle_ch_ns = tsc
  end
* measure what the next stage takes away
  meas tran vns_s find v(vns) at=$&tvv
  let err = 1000 * abs(vns_s - vf)
  if err gt ns_err_mv
    let ns_err_mv = err
  end
* measure the switched rails: restore before the transfer, kick during it
  foreach node xint.vbn xint.vbp
    meas tran bf find v($node) at=$&tp2
    let outb = pre * (abs(v($node) - bf) gt 5e-4)
    let tr = 1e9 * (vecmax(outb * time) - $t0)
    if tr gt restore_ns
      let restore_ns = tr
    end
    let kk = 1000 * vecmax(xfer * abs(v($node) - bf))
    if kk gt kick_mv
      let kick_mv = kk
    end
  end
* measure the trim DAC's held gate line
  meas tran gf find v(xint.xdac.gline) at=$&tend
  let outg = win * (abs(v(xint.xdac.gline) - gf) gt 5e-4)
  let tg = 1e9 * (vecmax(outg * time) - $t0)
  if tg gt dac_line_ns
    let dac_line_ns = tg
  end
  meas tran goff find v(xint.xdac.gline) at=$&toff
  let gd = 1000 * (gf - goff)
  if gd gt dac_drop_mv
    let dac_drop_mv = gd
  end
end
* print the figures
print settle_ns
print settle_ch_ns
print ns_err_mv
print restore_ns
print kick_mv
print dac_line_ns
print dac_drop_mv
* write the row case's vout around each step, both steps into one file
set tranplot = $curplot
unset appendwrite
foreach t0 80e-6 100e-6
  setplot $tranplot
  let cut-tstart = $t0 - 10e-9
  let cut-tstop = $t0 + 2.1e-6
  cutout v(vout)
  let tb = time - $t0
  wrdata settle_wave.txt tb v(vout)
  set appendwrite
end
.endc
.end
