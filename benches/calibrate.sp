* calibrate: the offset search of the whole channel
.include channel_fixture.spice
.param vcmv=0.8 vdc=0.01 calv={vdd}
.param trst=15.1u
.csparam vth={vdd/2}
.csparam trst={trst}

vin   vin_s 0 {vcmv+vdc}

* solve with KLU: the same figures as the default sparse solver in about a tenth less time. The
* clock's breakpoints set most of the time points (docs/notes.md, DR-9): no step option helps
.option klu

.control
save v(vout) v(vns) v(xdut.p2) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
* run at most 225 cycles after reset release, stopping at done
stop when v(done) > $&vth
tran 200n 4.52m
* count the cycles to done and read the trim code
let tdone = time[length(time) - 1]
let cal_cycles = (tdone - trst) / 20e-6
let trim_code = 0
let k = 1
foreach bit t0 t1 t2 t3 t4 t5
  let lev = v($bit)
  if lev[length(lev) - 1] gt vth
    let trim_code = trim_code + k
  end
  let k = 2 * k
end
* run on 200 us with the final code
delete all
let tres = tdone + 200e-6
stop when time > $&tres
resume
* take the ramp per transfer over the 2nd to the 9th transfers after done
meas tran tfa when v(xdut.p2)=$&vth fall=2 td=$&tdone
meas tran tfb when v(xdut.p2)=$&vth fall=9 td=$&tdone
let ta = tfa - 5n
let tb = tfb - 5n
meas tran va find v(vout) at=$&ta
meas tran vb find v(vout) at=$&tb
let residual_signed_mv = 1000 * ((vb - va) / 7 / 0.25 - 0.01)
let residual_mv = abs(residual_signed_mv)
let step_mv = 1000 * (vb - va) / 7
print cal_cycles
print trim_code
print residual_mv
print residual_signed_mv
print step_mv
* write the wave for make demo
linearize v(vns) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
wrdata calibrate_wave.txt v(vns) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
