* cap_ratio: charge gain of the integrator's capacitor array (int_caps) alone
*
* Method. In the transfer (p2) S3 joins csr to the summing node, which the op-amp holds at vcm, while
* S2 takes Cs's driven plate (csl) from vin to vcm and the output (vout) moves; the charge that reaches
* the summing node per volt on csl over that per volt on vout is the charge gain g, Cs/Ci = 1/4 by
* design. Here each of two copies of the array has csr and sum held together at vcm (0.8 V) by one
* bench source, whose current is the charge into the summing node (through a 0 V meter on each, for
* the split). Copy A's csl is driven through 1 kohm, its vout held through 1 kohm; copy B the other way
* round. One AC run at 10 kHz: there the source resistances (1 kohm against 1 to 4 pF: 4 ns) move the
* charge by under 1e-6, so the holding sources' currents are j w times the charges per volt, and
*   g = Re(i_A / i_B),   ratio_error_pct = 100 |g / 0.25 - 1|.
* Everything that couples csl or vout into csr or sum (the plates' fringes, the wiring over and under
* the array) is in the extracted netlist and enters g; what couples them to vss (the bottom plates'
* substrate load) goes to the driving sources and does not.
* Also printed: Cs and Ci (pF) from the same currents, the share of each copy's charge that enters
* through csr, and the quadrature part of the ratio (a sign of a lossy or mis-wired path if not ~0).
* DC levels as in the channel: csl at the middle of the input range (vin spans 0 to vdd), vout at the
* middle of its 0.5 to 1.1 V range. The kit's MIM model has no voltage coefficient, so the levels
* only set the operating point; the figures do not depend on them.

* ---- copy A: csl driven, vout held
vca   csla_s 0 dc {vdd/2} ac 1
rca   csla_s csla 1k
voa   vouta_s 0 dc 0.8 ac 0
roa   vouta_s vouta 1k
vha   hold_a 0 dc 0.8
vmra  hold_a csra 0
vmsa  hold_a suma 0
xa    csla csra suma vouta 0 int_caps

* ---- copy B: vout driven, csl held
vcb   cslb_s 0 dc {vdd/2} ac 0
rcb   cslb_s cslb 1k
vob   voutb_s 0 dc 0.8 ac 1
rob   voutb_s voutb 1k
vhb   hold_b 0 dc 0.8
vmrb  hold_b csrb 0
vmsb  hold_b sumb 0
xb    cslb csrb sumb voutb 0 int_caps

.control
ac lin 1 10k 10k
* charge per volt into each held node: the current that the array sends into its holding source
let ia = i(vha)
let ib = i(vhb)
let rat = ia / ib
let g = real(rat)
let g_quad = imag(rat)
let ratio_error_pct = 100 * abs(g / 0.25 - 1)
let w = 2 * pi * real(frequency)
let cs_pf = 1e12 * imag(ia) / w
let ci_pf = 1e12 * imag(ib) / w
let csr_share_a = real(-i(vmra) / i(vha))
let sum_share_b = real(-i(vmsb) / i(vhb))
echo "g = $&g"
echo "ratio_error_pct = $&ratio_error_pct"
echo "g_quad = $&g_quad"
echo "cs_pf = $&cs_pf"
echo "ci_pf = $&ci_pf"
echo "csr_share_a = $&csr_share_a"
echo "sum_share_b = $&sum_share_b"
.endc
.end
