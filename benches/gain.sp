* gain: open-loop DC gain of ota_cfc with its switched bias on, over a 0.5 to 1.1 V output.
* ota_cfc + ddsb_bias + trim_dac at code 32 (t5 = 1), bias enables high through 1 kohm, inp on
* vcm = 0.8 V through 1 kohm, 2 pF next-stage load (two 1 pF MIM units).
* Servo (measuring fixture): a 1 GH inductor closes the loop at DC from out to inn through a level
* shift vsh, so out settles at vset = 0.8 V + vsh + Vos; a 1 F capacitor feeds the AC test signal into
* inn. At 1 Hz the inductor is open (6 Gohm against an output resistance of tens of Mohm) and the
* capacitor shorted, so v(out)/v(inn) is the open-loop gain below the first pole (about 1 kHz).
* gain_min_db: least gain over vset = 0.50, 0.55 .. 1.10 V; a point whose output misses its target by
* more than 5 mV (a failed operating point) counts as 0 dB.
* i_pair_n_ua, i_pair_p_ua: the N and P pairs' tail currents (DR-1) at vout = 0.8 V. They are device
* probes (@m...[id]) of the schematic's MTN and MTP: an extracted layout renumbers its devices, so
* there they need the schematic (--schematic) or new probe names.
* Also printed: the bias rails, the op-amp's supply current with the DAC (i_ota_ua) and the bias
* generator's (i_bias_ua, iref excluded), all at vout = 0.8 V.

vsup  vdd 0 {vdd}
vsupo vddo 0 {vdd}
vsupb vddb 0 {vdd}
vref  vref 0 {vdd}
iref  vref iref 1u
vhi   hi 0 {vdd}
vlo   lo 0 0
rbp   hi bp_en 1k
rbn   hi bn_en 1k
rbpb  lo bp_en_b 1k
rbnb  lo bn_en_b 1k
vcm   vcm_s 0 0.8
rcm   vcm_s inp 1k
* trim code 32: t5 = 1, t4..t0 = 0, through 1 kohm
rt5   hi t5 1k
rt4   lo t4 1k
rt3   lo t3 1k
rt2   lo t2 1k
rt1   lo t1 1k
rt0   lo t0 1k
rt5b  lo t5_b 1k
rt4b  hi t4_b 1k
rt3b  hi t3_b 1k
rt2b  hi t2_b 1k
rt1b  hi t1_b 1k
rt0b  hi t0_b 1k

xbias iref bp_en bp_en_b bn_en bn_en_b vbn vbp vcn vcp vddb 0 ddsb_bias
xota  inp inn out fold_a fold_b vbn vbp vcn vcp vddo 0 ota_cfc
xdac  fold_a fold_b vbp bn_en t5 t4 t3 t2 t1 t0 t5_b t4_b t3_b t2_b t1_b t0_b vddo 0 trim_dac
xcl1  out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcl2  out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* servo fixture
lsv   out nsv 1e9
vsh   nsv inn dc 0
csv   inn vac 1
vac   vac 0 dc 0 ac 1

.nodeset v(out)=0.8 v(inn)=0.8 v(vbn)=0.65 v(vbp)=1.1 v(xota.tn)=0.2 v(xota.tp)=1.1
+ v(fold_a)=1.4 v(fold_b)=1.4 v(xota.bfa)=0.25 v(xota.bfb)=0.25 v(xota.mir)=0.65

.control
* results live in the const plot (each analysis opens a new plot)
let gmin = 1000
let gcur = 0
let vset = 0
let k = 0
let i_n = 0
let i_p = 0
let i_o = 0
let i_b = 0
let vbn_v = 0
let vbp_v = 0
let vcn_v = 0
let vcp_v = 0
while const.k < 13
  let const.vset = 0.5 + 0.05*const.k
  let shift = const.vset - 0.8
  alter vsh dc = $&shift
  ac lin 1 1 1
  let const.gcur = db(v(out)/v(inn))
  op
  let err = abs(v(out) - const.vset)
  if err > 5e-3
    let const.gcur = 0
  end
  let gg = const.gcur
  let gm = const.gmin
  if gg < gm
    let const.gmin = gg
  end
  let kk = const.k
  if kk = 6
    let const.i_n = abs(@m.xota.xmtn.msky130_fd_pr__nfet_01v8[id])*1e6
    let const.i_p = abs(@m.xota.xmtp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
    let const.i_o = -i(vsupo)*1e6
    let const.i_b = -i(vsupb)*1e6
    let const.vbn_v = v(vbn)
    let const.vbp_v = v(vbp)
    let const.vcn_v = v(vcn)
    let const.vcp_v = v(vcp)
  end
  let const.k = kk + 1
end
setplot const
echo "gain_min_db = $&gmin"
echo "i_pair_n_ua = $&i_n"
echo "i_pair_p_ua = $&i_p"
echo "i_ota_ua = $&i_o"
echo "i_bias_ua = $&i_b"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
.endc
.end
