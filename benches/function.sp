* function: the whole channel (transistors, controller through d_cosim) from a supply ramp, cal_en = 0.
* Eight transfers of vin - vcm = +50 mV, then eight of -50 mV. Prints gain_ratio: the step per
* transfer over (Cs/Ci)(vin - vcm), with the offset cancelled by the two signs:
*   gain_ratio = (s_up - s_down) / (2 x 0.25 x 50 mV),  s = (vout after the 8th transfer of a sign
*   - vout after the 1st) / 7, each vout taken 5 ns before p2 opens.
* The next stage (2 pF MIM behind a tgate) is connected only while vout_valid is high.
.include ../spice/ullint.spice
.param vcmv=0.8 vstep=0.05
* rst_n rises at 15.1 us; cycle 0 (bias start) begins at the third clock edge after it (16.5 us),
* cycle 1 is the biased reset, and transfer k falls in cycle k+1. vin changes sign at tick 2 of the
* 8th transfer's cycle: after the p1 that fed it, before the p1 that feeds the 9th.
.param trst=15.1u tsw=197.5u
.csparam vth={vdd/2}

* supply ramp, 0 to vdd in 10 us, through 0.5 ohm
vsup  vsup 0 pwl(0 0 10u {vdd})
rsup  vsup vdd 0.5
* common-mode reference and input, each through 1 kohm
vcm   vcm_s 0 {vcmv}
rcm   vcm_s vcm 1k
vin   vin_s 0 pwl(0 {vcmv+vstep} {tsw} {vcmv+vstep} {tsw+100n} {vcmv-vstep})
rin   vin_s vin 1k
* 1 uA bench reference into iref, from its own supply (excluded from power)
vref  vref 0 {vdd}
iref  vref iref 1u
* 2 MHz clock with 2 ns edges, starting after the supply ramp; controls through 1 kohm
vclk  clk_s 0 pulse(0 {vdd} 12u 2n 2n 248n 500n)
rclk  clk_s clk 1k
vrst  rst_s 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
rrst  rst_s rst_n 1k
vcal  cal_s 0 0
rcal  cal_s cal_en 1k
vclr  clr_s 0 0
rclr  clr_s clr 1k

xdut  vin vcm vout iref clk rst_n cal_en clr done t5 t4 t3 t2 t1 t0 vout_valid vdd 0 ullint

* next stage: a 2 pF sampling capacitor connected while vout_valid is high
xnsa  vout_valid 0 0 vdd vdd vv_b sky130_fd_sc_hd__inv_1
xnsb  vv_b 0 0 vdd vdd vv_d sky130_fd_sc_hd__inv_1
xns   vout vns vv_d vv_b vdd 0 tgate
xcn1  vns 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2  vns 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
save v(vout) v(vns) v(xdut.p2) v(done) v(vout_valid)
tran 200n 362u
meas tran tf1  when v(xdut.p2)=$&vth fall=1
meas tran tf8  when v(xdut.p2)=$&vth fall=8
meas tran tf9  when v(xdut.p2)=$&vth fall=9
meas tran tf16 when v(xdut.p2)=$&vth fall=16
let ta = tf1 - 5n
let tb = tf8 - 5n
let tc = tf9 - 5n
let td = tf16 - 5n
meas tran va find v(vout) at=$&ta
meas tran vb find v(vout) at=$&tb
meas tran vc find v(vout) at=$&tc
meas tran vd find v(vout) at=$&td
let s_up = (vb - va) / 7
let s_down = (vd - vc) / 7
let gain_ratio = (s_up - s_down) / (2 * 0.25 * 0.05)
let offset_in_mv = 1000 * (s_up + s_down) / 2 / 0.25
print gain_ratio
print offset_in_mv
.endc
.end
