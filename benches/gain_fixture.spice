* gain_fixture: ota_cfc with its bias and DAC in a servo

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
