* gain: open-loop DC gain of ota_cfc with its switched bias on, over a 0.5 to 1.1 V output.
* ota_cfc + ddsb_bias + trim_dac at code 32 (t5 = 1), bias enables high through 1 kohm, inp on
* vcm = 0.8 V through 1 kohm, 2 pF next-stage load (two 1 pF MIM units): gain_fixture.spice.
* Servo (measuring fixture): a 1 GH inductor closes the loop at DC from out to inn through a level
* shift vsh, so out settles at vset = 0.8 V + vsh + Vos; a 1 F capacitor feeds the AC test signal into
* inn. At 1 Hz the inductor is open (6 Gohm against an output resistance of tens of Mohm) and the
* capacitor shorted, so v(out)/v(inn) is the open-loop gain below the first pole (about 1 kHz).
* gain_min_db: least gain over vset = 0.50, 0.55 .. 1.10 V; a point whose output misses its target by
* more than 5 mV (a failed operating point) counts as 0 dB.
* Also printed: the bias rails, the op-amp's supply current with the DAC (i_ota_ua) and the bias
* generator's (i_bias_ua, iref excluded), all at vout = 0.8 V. The input pairs' currents (DR-1) are
* device probes, which an extracted netlist renumbers: bench gain_pairs (signoff/design.toml) prints
* them on the schematic.
* Writes gain_curve.txt in its run folder for `make plots` (meas/plots.py): vset and the gain in dB at
* each point, as judged (0 for a failed point).
.include gain_fixture.spice

.control
* results live in the const plot (each analysis opens a new plot)
let gmin = 1000
let gcur = 0
let vset = 0
let k = 0
let i_o = 0
let i_b = 0
let vbn_v = 0
let vbp_v = 0
let vcn_v = 0
let vcp_v = 0
echo "vset_v gain_db" > gain_curve.txt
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
  let vs = const.vset
  echo "$&vs $&gg" >> gain_curve.txt
  let kk = const.k
  if kk = 6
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
echo "i_ota_ua = $&i_o"
echo "i_bias_ua = $&i_b"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
.endc
.end
