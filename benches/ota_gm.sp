* ota_gm: the op-amp's transconductance at vout = vcm
.include gain_fixture.spice
* short the output for AC through a 1 F capacitor into an ammeter (DC still set by the servo)
cgsh  out gsh 1
vgsh  gsh 0 dc 0

.control
* measure the output current per volt of differential input at 1 kHz
ac lin 1 1k 1k
let gm_us = 1e6 * mag(i(vgsh)) / mag(v(inn))
echo "gm_us = $&gm_us"
.endc
.end
