* ota_gain: open-loop DC gain of ota_cfc alone

vsupo vddo 0 {vdd}
vsupb vddb 0 {vdd}
vcm   vcm_s 0 0.8
rcm   vcm_s inp 1k

xota  inp inn out fold_a fold_b vbn vbp vcn vcp vddo 0 ota_cfc
xcl1  out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcl2  out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* ---- bias fixture (ddsb_bias's on-state devices as drawn: one instance a finger, since ngspice
* bins a device with nf > 1 by its total width, while the drawn fingers extract one by one) ----
iref  vddb vbn 1u
xmb0  vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xmb1a  vbp vbn pb 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1b  vbp vbn pb 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1c  vbp vbn pb 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp  pb vddb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpd1  pdx vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd2  pdx vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd3  pdx vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd4  pdx vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd5  pdx vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd6  pdx vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd7  pdx vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd8  pdx vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpd9  pdx vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdc vbp vcp pdx vddb sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xmb2  vcp vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmcp1 cpx vcp vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmcp2 vcp vcp cpx vddb sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmcm1 cmx vcp vddb vddb sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmcm2 vcn vcp cmx vddb sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
xmcn1 vcn vcn cnx 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xmcn2 cnx vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58

* ---- trim DAC at code 32 (fixture: trim_dac's feed as its three drawn fingers, diode and units) ----
xmf1   dd vbp vddo vddo sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmf2   dd vbp vddo vddo sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmf3   dd vbp vddo vddo sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdd  dd dd 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30
vida  fold_a sa 0
vidb  fold_b sb 0
xmua  sa dd 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xmub  sb dd 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=31

* ---- servo fixture ----
lsv   out nsv 1e9
vsh   nsv inn dc 0
csv   inn vac 1
vac   vac 0 dc 0 ac 1

.nodeset v(out)=0.8 v(inn)=0.8 v(vbn)=0.65 v(vbp)=1.1 v(xota.tn)=0.2 v(xota.tp)=1.1
+ v(fold_a)=1.4 v(fold_b)=1.4 v(xota.bfa)=0.25 v(xota.bfb)=0.25 v(xota.mir)=0.65

.control
* keep the results in the const plot (each analysis opens a new plot)
let gmin = 1000
let gcur = 0
let vset = 0
let k = 0
let i_o = 0
let i_a = 0
let i_b = 0
let vbn_v = 0
let vbp_v = 0
let vcn_v = 0
let vcp_v = 0
* step the servo's target through vset = 0.50 .. 1.10 V
while const.k < 13
  let const.vset = 0.5 + 0.05*const.k
  let shift = const.vset - 0.8
  alter vsh dc = $&shift
* take the gain at 1 Hz, then check the operating point
  ac lin 1 1 1
  let const.gcur = db(v(out)/v(inn))
  op
  let err = abs(v(out) - const.vset)
  if err > 5e-3
    let const.gcur = 0
  end
* keep the least gain
  let gg = const.gcur
  let gm = const.gmin
  if gg < gm
    let const.gmin = gg
  end
* read the rails and currents at vout = 0.8 V
  let kk = const.k
  if kk = 6
    let const.i_o = -i(vsupo)*1e6
    let const.i_a = i(vida)*1e6
    let const.i_b = i(vidb)*1e6
    let const.vbn_v = v(vbn)
    let const.vbp_v = v(vbp)
    let const.vcn_v = v(vcn)
    let const.vcp_v = v(vcp)
  end
  let const.k = kk + 1
end
* print the figures
setplot const
echo "gain_min_db = $&gmin"
echo "i_ota_ua = $&i_o"
echo "i_dac_a_ua = $&i_a"
echo "i_dac_b_ua = $&i_b"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
.endc
.end
