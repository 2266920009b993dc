* calibrate: the whole channel (transistors, controller through d_cosim) from a supply ramp with
* cal_en = 1; the run stops when done rises, then goes on for ten normal cycles with the final code,
* integrating vin - vcm = 10 mV (during the search S1 is open, so vin does not reach Cs).
* cal_cycles: (done's rising edge - rst_n's rising edge) / 20 us.
* trim_code: the code on t5..t0 at done.
* residual_mv: |input-referred offset at the final code| = |ramp per transfer / (Cs/Ci) - 10 mV|,
* the ramp taken from vout 5 ns before p2 opens, over the 2nd to the 9th transfers after done.
* Writes calibrate_wave.txt (vns, the next stage's sample of vout; done; the trim bits) in its run
* folder for `make demo`'s plot; linearize fills the file to 4.52 ms, past the run's end 200 us after
* done, with zeros.
.include ../spice/ullint.spice
.param vcmv=0.8 vdc=0.01
.param trst=15.1u
.csparam vth={vdd/2}
.csparam trst={trst}

vsup  vsup 0 pwl(0 0 10u {vdd})
rsup  vsup vdd 0.5
vcm   vcm_s 0 {vcmv}
rcm   vcm_s vcm 1k
vin   vin_s 0 {vcmv+vdc}
rin   vin_s vin 1k
vref  vref 0 {vdd}
iref  vref iref 1u
vclk  clk_s 0 pulse(0 {vdd} 12u 2n 2n 248n 500n)
rclk  clk_s clk 1k
vrst  rst_s 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
rrst  rst_s rst_n 1k
vcal  cal_s 0 {vdd}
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
save v(vout) v(vns) v(xdut.p2) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
* at most 225 cycles after reset release, then stop at done
stop when v(done) > $&vth
tran 200n 4.52m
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
delete all
let tres = tdone + 200e-6
stop when time > $&tres
resume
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
linearize v(vns) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
wrdata calibrate_wave.txt v(vns) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
