* function: gain ratio of the whole channel
.include channel_fixture.spice
.param vcmv=0.8 vstep=0.05 calv=0
* rst_n rises at 15.1 us; cycle 0 (bias start) begins at the third clock edge after it (16.5 us),
* cycle 1 is the biased reset, and transfer k falls in cycle k+1. vin changes sign at tick 2 of the
* 8th transfer's cycle: after the p1 that fed it, before the p1 that feeds the 9th.
.param trst=15.1u tsw=197.5u
.csparam vth={vdd/2}

vin   vin_s 0 pwl(0 {vcmv+vstep} {tsw} {vcmv+vstep} {tsw+100n} {vcmv-vstep})

.control
* run 16 transfers
save v(vout) v(vns) v(xdut.p2) v(done) v(vout_valid)
tran 200n 362u
* read vout 5 ns before p2 opens after transfers 1, 8, 9 and 16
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
* take the step a transfer of each sign; the two signs cancel the offset
let s_up = (vb - va) / 7
let s_down = (vd - vc) / 7
let gain_ratio = (s_up - s_down) / (2 * 0.25 * 0.05)
let offset_in_mv = 1000 * (s_up + s_down) / 2 / 0.25
print gain_ratio
print offset_in_mv
.endc
.end
