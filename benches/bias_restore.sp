* bias_restore: ddsb_bias alone, switched as in ullint, loaded by the gates that it drives there (hand-written deck).
* The bench holds no other project cell, so that the row is met on ddsb_bias's extracted layout.
* - supply: a ramp of 0 to vdd in 10 us through 0.5 ohm (power-up); the 1 uA bench reference into
*   iref from its own supply.
* - enables as in the integrator (spice/integrator.spice): each from a source with 2 ns edges through
*   1 kohm into a kit inv_1, then a kit inv_2; bp_b and bn_b are the inv_1 outputs. The enables come
*   from the controller's timing table (make controls writes build/benches/bias_restore_controls.spice
*   from the two lines below; tick 500 ns, cycle 20 us, cycle 0 from time 0): cycle 0 with the
*   controller in reset (bias off) while the supply ramps, then bias on for 2.5 us (ticks 0..4) of
*   every 20 us, the first bias-on at 20 us.
* cycles: off, normal x10
* controls: bp_en bn_en
* - loads: kit devices of the sizes that hang on each rail in ullint, gate on the rail, drain and
*   source held by sources at their on-state levels (ota_cfc with ddsb_bias and trim_dac at code 32,
*   buffer at vout 0.8 V, schematic operating point at tt: fold_a, fold_b vdd - 0.25 V, tp 1.07 V,
*   tn 0.19 V, bfa, bfb 0.25 V, mir 0.66 V, out 0.8 V, the DAC's diode dd 0.66 V, the clamps'
*   sources 0 V), so that each gate's capacitance is its on-state one:
*     vbn  MTN (nfet 14/1 nf=14), MQSA, MQSB (nfet 2/0.5)
*     vbp  MTP (pfet lvt 4.2/2 nf=5), MSA, MSB (pfet lvt 23.52/2 nf=28), MF (pfet lvt 2.52/2 nf=3)
*     vcn  MCNA, MCNB (nfet 4/1)
*     vcp  MCA, MCB (pfet 8/1 nf=2)
* Cycles 0..9 (bias-on at 20 + 20 k us); the figures come from the last, cycle 9 (tb = 200 us).
* restore_ns: from the bias-on edge (the enable source's rising edge) to the last time that vbn or vbp
*   lies outside +-0.5 mV of its settled level, its value at the bias-off edge (tb + 2.5 us, just
*   before the enable source falls); the worse rail. restore_vbn_ns, restore_vbp_ns: each rail apart.
* vbn_v, vbp_v: the settled levels; vcn_v, vcp_v: the static rails at the same instant.
* vcn_step_mv, vcp_step_mv: |static rail at bias-on of cycle 9 - at bias-on of cycle 8|. restore_ns is
*   printed only when both are under 0.1 mV (the static rails have settled from power-up); otherwise
*   the deck says so and prints no restore_ns, so the row cannot be met.
* No device probes: an extracted layout renumbers its devices.

vsup  vsup 0 pwl(0 0 10u {vdd})
rsup  vsup vdd 0.5
vref  vref 0 {vdd}
iref  vref iref 1u

* enables: source and 1 kohm (the controls file), inv_1 (gives the _b side), inv_2
.include ../build/benches/bias_restore_controls.spice
xbpa  bp_en 0 0 vdd vdd bp_b sky130_fd_sc_hd__inv_1
xbpb  bp_b 0 0 vdd vdd bp_d sky130_fd_sc_hd__inv_2
xbna  bn_en 0 0 vdd vdd bn_b sky130_fd_sc_hd__inv_1
xbnb  bn_b 0 0 vdd vdd bn_d sky130_fd_sc_hd__inv_2

xdut  iref bp_d bp_b bn_d bn_b vbn vbp vcn vcp vdd 0 ddsb_bias

* held on-state levels of the loads' drains and sources
* (ramped with the supply, so that no junction is forward-biased at power-up)
vfold fold 0 pwl(0 0 10u {vdd - 0.25})
vtp   tp   0 pwl(0 0 10u 1.07)
vtn   tn   0 pwl(0 0 10u 0.19)
vbf   bf   0 pwl(0 0 10u 0.25)
vmir  mir  0 pwl(0 0 10u 0.66)
vout  out  0 pwl(0 0 10u 0.8)
vdd_d dd   0 pwl(0 0 10u 0.66)

* vbn: the op-amp's N tail and the fold clamps' switches
xmtn  tn  vbn 0 0 sky130_fd_pr__nfet_01v8 w=14 l=1 nf=14 ad=2.03 as=2.32 pd=18.06 ps=20.64 nrd=0.0207 nrs=0.0207
xmqsa 0   vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmqsb 0   vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* vbp: the op-amp's P tail and top sources, the trim DAC's feed
xmtp  tp   vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=2 nf=5 ad=0.7308 as=0.7308 pd=6.78 ps=6.78 nrd=0.069 nrs=0.069
xmsa  fold vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23.52 l=2 nf=28 ad=3.4104 as=3.654 pd=31.64 ps=33.9 nrd=0.0123 nrs=0.0123
xmsb  fold vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23.52 l=2 nf=28 ad=3.4104 as=3.654 pd=31.64 ps=33.9 nrd=0.0123 nrs=0.0123
xmf   dd   vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=2 nf=3 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 nrd=0.115 nrs=0.115
* vcn: the op-amp's N cascodes
xmcna mir vcn bf 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xmcnb out vcn bf 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* vcp: the op-amp's P cascodes
xmca  mir vcp fold vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xmcb  out vcp fold vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625

.control
save v(vbn) v(vbp) v(vcn) v(vcp)
tran 1n 203u 0 2n
let tb = 200e-6
let tprev = tb - 20e-6
let toff = tb + 2.5e-6
meas tran vbn_v find v(vbn) at=$&toff
meas tran vbp_v find v(vbp) at=$&toff
meas tran vcn_v find v(vcn) at=$&toff
meas tran vcp_v find v(vcp) at=$&toff
meas tran vcn_on find v(vcn) at=$&tb
meas tran vcp_on find v(vcp) at=$&tb
meas tran vcn_pre find v(vcn) at=$&tprev
meas tran vcp_pre find v(vcp) at=$&tprev
let vcn_step_mv = 1000 * abs(vcn_on - vcn_pre)
let vcp_step_mv = 1000 * abs(vcp_on - vcp_pre)
let win = (time gt tb) * (time lt toff)
let outn = win * (abs(v(vbn) - vbn_v) gt 5e-4)
let outp = win * (abs(v(vbp) - vbp_v) gt 5e-4)
let restore_vbn_ns = 1e9 * (vecmax(outn * time) - tb)
let restore_vbp_ns = 1e9 * (vecmax(outp * time) - tb)
let restore_ns = restore_vbn_ns
if restore_vbp_ns gt restore_ns
  let restore_ns = restore_vbp_ns
end
print vbn_v vbp_v vcn_v vcp_v
print vcn_step_mv vcp_step_mv
print restore_vbn_ns restore_vbp_ns
if (vcn_step_mv lt 0.1) & (vcp_step_mv lt 0.1)
  print restore_ns
else
  echo "bias_restore: vcn or vcp still moves by 0.1 mV or more a cycle: restore_ns not printed"
end
.endc
.end
