* gain: open-loop DC gain of ota_cfc over the output range
.include gain_fixture.spice

.control
* keep the results in the const plot (each analysis opens a new plot)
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
* keep the least gain and write the point
  let gg = const.gcur
  let gm = const.gmin
  if gg < gm
    let const.gmin = gg
  end
  let vs = const.vset
  echo "$&vs $&gg" >> gain_curve.txt
* read the rails and currents at vout = 0.8 V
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
* print the figures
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
