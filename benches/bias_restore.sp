* bias_restore: ddsb_bias restoring its rails, alone
* cycles: off, normal x10
* controls: bp_en bn_en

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
* run ten cycles from the supply ramp
save v(vbn) v(vbp) v(vcn) v(vcp)
tran 1n 203u 0 2n
* read the rails at cycle 9's bias-off edge, the static rails at bias-on of cycles 8 and 9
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
* find the last time each switched rail lies outside +-0.5 mV of its settled level
let win = (time gt tb) * (time lt toff)
let outn = win * (abs(v(vbn) - vbn_v) gt 5e-4)
let outp = win * (abs(v(vbp) - vbp_v) gt 5e-4)
let restore_vbn_ns = 1e9 * (vecmax(outn * time) - tb)
let restore_vbp_ns = 1e9 * (vecmax(outp * time) - tb)
let restore_ns = restore_vbn_ns
if restore_vbp_ns gt restore_ns
  let restore_ns = restore_vbp_ns
end
* print restore_ns only once the static rails have settled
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
