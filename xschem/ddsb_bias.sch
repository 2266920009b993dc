v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ddsb_bias: double dynamic switching bias for ota_cfc and trim_dac. Every bias comes from the 1 uA
reference current into iref (no self-biased loop, no start-up state).
N group (bn_en): MSWN joins vbn (N tail gate) to the reference diode MB0 while bn_en = 1; MPDN pulls vbn to vss
while bn_en = 0. Restore: iref charges the vbn rail (about 0.1 pF).
P group (bp_en): MPUP pulls vbp to vdd while bp_en = 0; foot switch MSP cuts the 3.1 uA vbp branch (MB1) at the
same time. Restore: MB1's 3.1 uA pulls the vbp rail (the sources' gates, about 1 pF with wiring) down.
Restore before the transfer (settle deck, restore_ns, op-amp drawn): 300 ns at ss, within the 400 ns budget.
vcp and vcn (cascode gates) stay biased: 0.18 uA each from MB2, 0.36 uA in all while off (budget 0.5 uA),
held against switching kicks by CDP and CDN.
bp_en_b is not used inside: both P-group switches take bp_en (the port list is fixed).
On: about 3.5 uA from vdd (iref excluded): 3.1 uA vbp branch + 0.36 uA cascode branches; 0.36 uA while off.} -440 -560 0 0 0.35 0.35 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=bp_en}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=bp_en_b}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=bn_en}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=bn_en_b}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=vbp}
C {devices/opin.sym} -400 -90 0 0 {name=p8 lab=vcn}
C {devices/opin.sym} -400 -60 0 0 {name=p9 lab=vcp}
C {devices/iopin.sym} -400 -30 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=iref}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MB0 reference diode, 1 uA: the 1/1 finger
that MTN (ota_cfc) repeats ten times.
Always on: it holds the level vbn returns to.} 130 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MSWN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 lab=iref}
C {devices/lab_pin.sym} 540 30 0 1 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 500 0 0 0 {name=l7 lab=bn_en}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {MSWN N group: joins vbn to MB0 while bn_en = 1.
1/0.15: at ss, -40 C it passes 0.73 V with 0.9 V of
gate drive; the least size (0.42) left vbn 25 mV
behind MB0 at 100 ns and 430 ns to settle with the
op-amp drawn (restore_ns 437 at ss).} 650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MPDN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 lab=vbn}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 lab=bn_en_b}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {MPDN N group: holds vbn at vss while bn_en = 0.} 1170 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MB1
W=3
L=1
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 20 290 0 1 {name=l14 lab=pb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l15 lab=iref}
C {devices/lab_pin.sym} 20 260 0 1 {name=l16 lab=vss}
T {MB1 vbp branch, 3.1 uA: three fingers of MB0.
The vbp rail (the sources' 0.8 pF of gate and their
wiring) restores in 300 ns at ss; with two fingers
it took 390 ns (DR-5 budget 0.4 pF a uA).} 130 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MSP
W=1.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 230 0 1 {name=l17 lab=pb}
C {devices/lab_pin.sym} 540 290 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 500 260 0 0 {name=l19 lab=bp_en}
C {devices/lab_pin.sym} 540 260 0 1 {name=l20 lab=vss}
T {MSP P group: foot switch, cuts MB1 while bp_en = 0.
At the foot it has the full gate drive; a pfet in
series at vbp (1.0 V) is off at ss, -40 C.
1.5/0.15: 10 mV of drop at 3 uA.} 650 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 260 0 0 {name=MPUP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l23 lab=bp_en}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l24 lab=vdd}
T {MPUP P group: holds vbp at vdd while bp_en = 0.} 1170 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MPD
W=7.56
L=2
nf=9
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 550 0 1 {name=l26 lab=pdx}
C {devices/lab_pin.sym} -20 520 0 0 {name=l27 lab=vbp}
C {devices/lab_pin.sym} 20 520 0 1 {name=l28 lab=vdd}
T {MPD vbp diode, 3.1 uA: nine 0.84/2 lvt fingers,
the finger of the OTA top sources (28), P tail (5)
and DAC feed (3): 0.34 uA a finger.} 130 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=MPDC
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 490 0 1 {name=l29 lab=pdx}
C {devices/lab_pin.sym} 540 550 0 1 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 500 520 0 0 {name=l31 lab=vcp}
C {devices/lab_pin.sym} 540 520 0 1 {name=l32 lab=vdd}
T {MPDC cascode of MPD (low-voltage diode): puts MPD at
about the top sources' VSD, so the 28:9 finger ratio holds
at every corner (lvt at L = 2 has a low ro).} 650 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MB2
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l33 lab=vcp}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l35 lab=iref}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l36 lab=vss}
T {MB2 vcp branch, 0.18 uA (static).} 1170 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MCP1
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 20 810 0 1 {name=l38 lab=cpx}
C {devices/lab_pin.sym} -20 780 0 0 {name=l39 lab=vcp}
C {devices/lab_pin.sym} 20 780 0 1 {name=l40 lab=vdd}
T {MCP1, MCP2 vcp diode: two 0.42/8 in series
(L = 16 in effect). VSG 1.36 / 1.42 / 1.27 V (tt / ss / ff)
= top source VSD (0.25 V at tt) + cascode VSG. L = 16 is
the best of 12..32 for the least gain over tt, ss, ff
and the crossings (ss 105 C: 69 dB; L = 32 gave 49).} 130 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 780 0 0 {name=MCP2
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 750 0 1 {name=l41 lab=cpx}
C {devices/lab_pin.sym} 540 810 0 1 {name=l42 lab=vcp}
C {devices/lab_pin.sym} 500 780 0 0 {name=l43 lab=vcp}
C {devices/lab_pin.sym} 540 780 0 1 {name=l44 lab=vdd}
T {MCP2: see MCP1.} 650 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 780 0 0 {name=MCM1
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l46 lab=cmx}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l47 lab=vcp}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l48 lab=vdd}
T {MCM1, MCM2 copy of the vcp diode:
0.18 uA into the vcn diode.} 1170 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MCM2
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l49 lab=cmx}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l50 lab=vcn}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l51 lab=vcp}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l52 lab=vdd}
T {MCM2: see MCM1.} 130 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=MCN1
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 1010 0 1 {name=l53 lab=vcn}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l54 lab=cnx}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l55 lab=vcn}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l56 lab=vss}
T {MCN1, MCN2 vcn diode: two 0.5/20 in series. Mirror
sink VDS 0.28 V (VDSAT 0.11 V) at tt; 0.25 / 0.31 V
at ss / ff. W = 0.5: 0.42/20 has no model at ss.} 650 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=MCN2
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l57 lab=cnx}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l59 lab=vcn}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l60 lab=vss}
T {MCN2: see MCN1.} 1170 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1380 0 0 {name=CDP model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l61 lab=vcp}
C {devices/lab_pin.sym} 0 1410 0 1 {name=l62 lab=vdd}
T {CDP 1 pF MIM, top plate on vcp, bottom on vdd:
holds vcp against the cascodes' turn-on kicks
(40 mV bare, 2 mV with it), so vbp, through
MPDC, is within 0.3 mV 400 ns after bias on.} 60 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1380 0 0 {name=CDN model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1350 0 1 {name=l63 lab=vcn}
C {devices/lab_pin.sym} 520 1410 0 1 {name=l64 lab=vss}
T {CDN 1 pF MIM, top plate on vcn, bottom on vss:
the same for vcn (50 mV bare, 2 mV with it).} 580 1320 0 0 0.2 0.2 {}
