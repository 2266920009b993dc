* channel_fixture: the whole channel for bench drives
.include ../spice/ullint.spice

vsup  vsup 0 pwl(0 0 10u {vdd})
rsup  vsup vdd 0.5
vcm   vcm_s 0 {vcmv}
rcm   vcm_s vcm 1k
rin   vin_s vin 1k
vref  vref 0 {vdd}
iref  vref iref 1u
vclk  clk_s 0 pulse(0 {vdd} 12u 2n 2n 248n 500n)
rclk  clk_s clk 1k
vrst  rst_s 0 pwl(0 0 {trst} 0 {trst+2n} {vdd})
rrst  rst_s rst_n 1k
vcal  cal_s 0 {calv}
rcal  cal_s cal_en 1k
vclr  clr_s 0 0
rclr  clr_s clr 1k

xdut  vin vcm vout iref clk rst_n cal_en clr done t5 t4 t3 t2 t1 t0 vout_valid vdd 0 ullint

xnsa  vout_valid 0 0 vdd vdd vv_b sky130_fd_sc_hd__inv_1
xnsb  vv_b 0 0 vdd vdd vv_d sky130_fd_sc_hd__inv_1
xns   vout vns vv_d vv_b vdd 0 tgate
xcn1  vns 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcn2  vns 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
