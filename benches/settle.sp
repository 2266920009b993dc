* settle: the integrator from the bias-off state, output steps of +0.2 V and then -0.2 V.
* Controls from the controller's timing table (make controls writes build/benches/settle_controls.spice
* from these two lines; tick 500 ns, cycle 20 us, cycle 0 from time 0):
* cycles: reset x4, normal x2
* controls: bp_en bn_en rst_int p2_cm p2 p1 p1_in vout_valid
* Cycles 0..3 reset Ci (rst_int in ticks 1..4): the trim DAC's held gate line needs a few
* on-phases after power-up, and the steps are measured in steady operation. Cycle 4 transfers
* vin = vcm + 0.8 V, sampled in cycle 3 (+0.2 V), while p1 samples vin = vcm - 0.8 V; cycle 5 transfers
* that (-0.2 V).
* Two copies run side by side on the same controls:
* - xint (integrator_fixture.spice), its 2 pF next stage connected throughout: the row's case.
* - xch, the channel's case: its 2 pF next stage (vns) joins vout through a tgate only while
*   vout_valid is high (ticks 2..4), and holds the previous sample otherwise, as in the channel.
* settle_ns: from the bias-on edge to the last time vout lies outside +-0.2 mV (0.1% of 0.2 V) of its
* value 5 ns before p2 opens; the worse of the two steps. settle_ch_ns: the same for xch's vout.
* ns_err_mv: the channel case's next stage, |its sample (vns 100 ns after vout_valid falls) - the row case's
* settled vout|, the worse step: what the next stage takes away.
* restore_ns: from the bias-on edge to the last time before the transfer (p2 closing, tick 1) that a
* switched rail (vbn, vbp) lies outside +-0.5 mV of its level at p2 closing (about 1% of the current
* of a device at gm/I = 15-28 /V); the worse rail and cycle. kick_mv: the largest excursion of a
* switched rail from that level while the transfer settles (tick 1 to tick 4): the transfer's
* fold-node swings reach the rails through the bias devices' gate-drain capacitance.
* dac_line_ns: from the bias-on edge to the last time the trim DAC's held gate line lies outside
* +-0.5 mV of its value 5 ns before p2 opens (0.5 mV there is 1.4% of a unit's current);
* dac_drop_mv: how far the line lies below that value at the end of the off-phase.
* Writes settle_wave.txt in its run folder for `make plots` (meas/plots.py): the row case's vout from
* 10 ns before each bias-on edge to 2.1 us after it, the simulator's own time points, with the time from
* the edge (tb).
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
save v(vout) v(voutc) v(vns) v(xint.vbn) v(xint.vbp) v(xint.xdac.gline)
tran 1n 120u 0 10n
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
* settling, the row's case and the channel's case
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
  meas tran vns_s find v(vns) at=$&tvv
  let err = 1000 * abs(vns_s - vf)
  if err gt ns_err_mv
    let ns_err_mv = err
  end
* the switched rails: restore before the transfer, kick during it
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
* the trim DAC's held gate line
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
