v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate: CMOS transmission gate, a <-> b, closed while en = 1 (en_b = 0).
Both halves are lvt: at vcm = 0.8 V, ss, 1.62 V, -40 C a regular pfet_01v8 is off and
a regular nfet_01v8 with 0.8 V of body bias barely conducts.
One cell serves S1..S6 and the reset T-switch; en and en_b come from kit inverters.
b is the low-leakage side: the nfet's shared middle drain sits on it. Put b on the
held node (hold and sample caps, summing node).
Extracted figures (layout/tgate.tcl; tgate_ron bench, signoff run signoff/tgate.toml):
Ron at ss, 1.62 V, -40 C 1.57 / 16.8 / 6.5 kohm at 0.5 / 0.8 / 1.1 V (budget 20 kohm
at 0.8 V); 1.81 kohm at 0.8 V at tt, 1.09 at ff.
Open, at ff, 105 C, 1.98 V: 1.43 pA into b from outside, whatever the level on a
(budget 1.5 pA on a hold cap; the schematic reads 0.44, its nf = 2 device taking the
model bin of one 1.2 um finger): the nfet's n+ junction to substrate sinks, the pfet's
p+ junction to its well sources; channel leakage is negligible.} -200 -380 0 0 0.3 0.3 {}
T {M1 nfet_01v8_lvt 1.2/0.15, nf=2 (0.6 um fingers):
least length, least injected charge.
At 0.8 V with 0.8 V of body bias it carries
half the current: 0.42 um fingers are 3x
weaker per um (narrow width), 0.5 um are not.
0.6 um, not 0.5: drawn as two fingers, the
extracted switch read 19.8 kohm at ss with
0.5 um fingers (ngspice bins nf=2 by its total
W, which read 16.2); 0.6 um fingers 16.8.
Two fingers share one drain on b: half the
junction area there; net leakage out of b at
ff, 105 C fell from 1.9 pA (nf=1) to 0.3 pA.} -280 120 0 0 0.25 0.25 {}
T {M2 pfet_01v8_lvt 1.68/0.35:
least lvt length. Carries the upper levels
(at 1.1 V the nfet is off); at 0.8 V, ss, -40 C
(VSG 0.8 V) it is 38 kohm alone, 16 kohm
with M1. One finger: its p+ junction on b
offsets part of the nfet's leakage.} 160 120 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -220 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -190 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 -130 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} -300 -100 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -70 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=1.2
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M2
W=1.68
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=en_b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
