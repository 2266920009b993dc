* loop: stability of the integrator's two loops

vsup  vdd 0 {vdd}
vcm   vcm_s 0 0.8
rcm   vcm_s vcm 1k
vin   vin_s 0 0.8
rin   vin_s vin 1k
vhi   hi 0 {vdd}
vlo   lo 0 0
* switch enables: on = (hi, lo), off = (lo, hi)
ron   hi en_on 1k
ronb  lo en_onb 1k
roff  lo en_off 1k
roffb hi en_offb 1k
* bias on, trim code 32 (t5 = 1)
rbp   hi bp_en 1k
rbn   hi bn_en 1k
rbpb  lo bp_en_b 1k
rbnb  lo bn_en_b 1k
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
vrefa vrefa 0 {vdd}
irefa vrefa irefa 1u
vrefb vrefb 0 {vdd}
irefb vrefb irefb 1u

* ---- transfer loop: S2 and S3 closed; S1, S4, reset T open (middle on vcm)
xba   irefa bp_en bp_en_b bn_en bn_en_b vbna vbpa vcna vcpa vdd 0 ddsb_bias
xota  vcm inna outa faa fba vbna vbpa vcna vcpa vdd 0 ota_cfc
xdaca faa fba vbpa bn_en t5 t4 t3 t2 t1 t0 t5_b t4_b t3_b t2_b t1_b t0_b vdd 0 trim_dac
xs1a  csla vin   en_off en_offb vdd 0 tgate
xs2a  csla vcm   en_on  en_onb  vdd 0 tgate
xs3a  csra suma  en_on  en_onb  vdd 0 tgate
xs4a  csra vcm   en_off en_offb vdd 0 tgate
xr1a  suma rmida en_off en_offb vdd 0 tgate
xr2a  rmida outa en_off en_offb vdd 0 tgate
xr3a  rmida vcm  en_on  en_onb  vdd 0 tgate
* Cs and Ci: the int_caps leaf; the loads below are the wiring between leaves only, as in
* spice/integrator.spice (the bottom plates' load to substrate is int_caps's own)
xcapa csla csra suma outa 0 int_caps
xcl1a outa 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcl2a outa 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
ccsla csla  0 5f
ccsra csra  0 5f
csuma suma  0 8f
crmda rmida 0 3f
couta outa  0 5f
lbra  outa inna 1e9
lsma  suma vcm 1e9
cbra  inna vac 1

* ---- reset loop: reset T closed (middle off vcm); S3, S4 open
xbb   irefb bp_en bp_en_b bn_en bn_en_b vbnb vbpb vcnb vcpb vdd 0 ddsb_bias
xotb  vcm innb outb fab fbb vbnb vbpb vcnb vcpb vdd 0 ota_cfc
xdacb fab fbb vbpb bn_en t5 t4 t3 t2 t1 t0 t5_b t4_b t3_b t2_b t1_b t0_b vdd 0 trim_dac
xs1b  cslb vin   en_off en_offb vdd 0 tgate
xs2b  cslb vcm   en_on  en_onb  vdd 0 tgate
xs3b  csrb sumb  en_off en_offb vdd 0 tgate
xs4b  csrb vcm   en_off en_offb vdd 0 tgate
xr1b  sumb rmidb en_on  en_onb  vdd 0 tgate
xr2b  rmidb outb en_on  en_onb  vdd 0 tgate
xr3b  rmidb vcm  en_off en_offb vdd 0 tgate
xcapb cslb csrb sumb outb 0 int_caps
xcl1b outb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcl2b outb 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
ccslb cslb  0 5f
ccsrb csrb  0 5f
csumb sumb  0 8f
crmdb rmidb 0 3f
coutb outb  0 5f
lbrb  sumb innb 1e9
cbrb  innb vac 1

vac   vac 0 dc 0 ac 1

.control
* run both loops in AC
save v(suma) v(inna) v(sumb) v(innb)
ac dec 40 100 1g
* form each loop gain T = -v(sum)/v(inn)
let ta = -v(suma)/v(inna)
let tb = -v(sumb)/v(innb)
let ma = db(ta)
let mb = db(tb)
let pa = 180/pi*cph(ta)
let pb = 180/pi*cph(tb)
* find where |T| = 1, the phase there and the gain at 100 Hz
meas ac fca when ma=0 fall=1
meas ac fcb when mb=0 fall=1
meas ac pha find pa at=fca
meas ac phb find pb at=fcb
meas ac t0 find ma at=100
* print the margins
let pm_deg = 180 + pha
let pm_reset_deg = 180 + phb
let ugf_mhz = fca/1e6
let ugf_reset_mhz = fcb/1e6
echo "pm_deg = $&pm_deg"
echo "pm_reset_deg = $&pm_reset_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
echo "t0_db = $&t0"
.endc
.end
