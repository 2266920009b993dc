tgate_ron: on-resistance of the tgate switch

.param vlo=0.5 vmid=0.8 vhi=1.1 dv=0.01

vdd vdd 0 {vdd}
vss vss 0 0

* switch drive: control high -> en high, en_b low
vctl ctl_s 0 {vdd}
rctl ctl_s ctl 1k
xidrv1 ctl vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xidrv2 en_b vss vss vdd vdd en sky130_fd_sc_hd__inv_1

* 0.5 V
va1 sa1 0 {vlo+dv/2}
ra1 sa1 a1 1k
vb1 sb1 0 {vlo-dv/2}
rb1 sb1 b1 1k
xs1 a1 b1 en en_b vdd vss tgate

* 0.8 V
va2 sa2 0 {vmid+dv/2}
ra2 sa2 a2 1k
vb2 sb2 0 {vmid-dv/2}
rb2 sb2 b2 1k
xs2 a2 b2 en en_b vdd vss tgate

* 1.1 V
va3 sa3 0 {vhi+dv/2}
ra3 sa3 a3 1k
vb3 sb3 0 {vhi-dv/2}
rb3 sb3 b3 1k
xs3 a3 b3 en en_b vdd vss tgate

.control
* take each switch's drop over its current, then the worst
op
let r1 = (v(a1)-v(b1)) / ((v(sa1)-v(a1))/1k) / 1k
let r2 = (v(a2)-v(b2)) / ((v(sa2)-v(a2))/1k) / 1k
let r3 = (v(a3)-v(b3)) / ((v(sa3)-v(a3))/1k) / 1k
let rmax = r1
if r2 > rmax
  let rmax = r2
end
if r3 > rmax
  let rmax = r3
end
echo "ron_0v5_kohm = $&r1"
echo "ron_0v8_kohm = $&r2"
echo "ron_1v1_kohm = $&r3"
echo "ron_kohm = $&rmax"
.endc
.end
