v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: 6-bit offset-binary current trim DAC for ota_cfc. 63 unit sinks of Iu (bit k: 2^k repeated
instances, one mismatch draw each) are steered to fold_a when tk = 1 and to fold_b when tk = 0 (tk_b its
complement). A current sunk from fold_a acts like raising the op-amp's inp, so raising the code moves out up.
Code c gives (2c - 63) Iu of difference: an input-referred level of (c - 31.5) x 2 Iu / Gm.
Gate bias (DR-5): the units' gate area would break the vbn restore budget, so they take their gate voltage
from the DAC's own diode MDD (30 copies of the unit, gates on gline like the units'), fed by three 0.84/2 lvt
fingers MF on vbp (1.17 uA at tt): Iu = 1.17 uA / 30 = 39 nA at tt. MSG closes the diode (joins its drain dd to
gline) while bn_en = 1; while off, gline holds its charge on the gates of all 93 units and the series
switches MS0..MS5 cut every unit's current.
Held line (RV-3): at the bias-off edge each unit's drain falls to vss and its channel leaves saturation, which
takes charge from its gate: gline falls about 70 mV in every off-phase. The diode's units sit on gline too and
do the same, and at bias-on every unit returns to saturation and gives the charge back, so gline returns to
within a few mV of its level at once; the diode loop (1.17 uA) takes up the rest before the transfer ends.
With the diode's gates on its own node (the first cut), that node fell to 0 in every off-phase and the 0.39 uA
feed took the whole on-phase to recharge it and gline (dac_line_ns 1.9 us).
offset_dc (20 mismatch samples a corner, schematic, signoff sim, 2026-12-25): mean step 0.491 / 0.405 / 0.611 mV
(sigma 0.020 / 0.020 / 0.021) at tt / ss / ff; worst DNL 0.38 / 0.41 / 0.35 LSB; the pre-trim offset lies at
least 12.8 / 10.1 / 16.4 mV inside the trim range.} -440 -560 0 0 0.35 0.35 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=fold_a}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=fold_b}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=bn_en}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=t5}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=t4}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=t3}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=t2}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=t1}
C {devices/ipin.sym} -400 -30 0 0 {name=p10 lab=t0}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=t5_b}
C {devices/ipin.sym} -400 30 0 0 {name=p12 lab=t4_b}
C {devices/ipin.sym} -400 60 0 0 {name=p13 lab=t3_b}
C {devices/ipin.sym} -400 90 0 0 {name=p14 lab=t2_b}
C {devices/ipin.sym} -400 120 0 0 {name=p15 lab=t1_b}
C {devices/ipin.sym} -400 150 0 0 {name=p16 lab=t0_b}
C {devices/iopin.sym} -400 180 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} -400 210 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MF
W=2.52
L=2
nf=3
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=dd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {MF feed: three fingers of the OTA's P sources,
1.17 uA at tt; off with vbp at vdd. Three, not one:
the diode loop's gm takes up gline's residual
after bias-on within the transfer.} 130 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MDD[29:0]
W=1.0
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 lab=dd}
C {devices/lab_pin.sym} 540 30 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 500 0 0 0 {name=l7 lab=gline}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {MDD diode: 30 copies of the unit, gates on gline
(drains on dd), so Iu = I(MF) / 30 at every corner:
39 nA at tt, a mean step of 0.5 mV at tt (offset_dc:
27 copies gave 0.546 mV over 20 samples).} 650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MSG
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
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 lab=dd}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l10 lab=gline}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 lab=bn_en}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {MSG closes the diode (dd to gline) while
bn_en = 1; least size, least injection.} 1170 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MU5[31:0]
W=1.0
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
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l13 lab=u5}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l15 lab=gline}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l16 lab=vss}
T {MU5 bit 5: 32 units. unit 1.0/20 (20 um2): sigma(Vt) 0.75 mV.
At 39 nA the unit is near weak inversion (gm/Id well
above the 14/V first assumed), so a unit's current
varies by several %. With 0.5/20 units (10 um2) the DNL
at code 32 had a sigma of 0.183 LSB (dac_levels, 60
samples at ss, schematic): 3 sigma 0.55 against the
0.5 LSB budget (DR-4), and one of the channel's 60
dies read 0.529 LSB (offset_dc, ss, extracted). 1.0/20:
sigma 0.155, worst of 60 0.40 LSB (was 0.48). L = 40
has no model; 0.42/20 none at ss (Pclm < 0).} 1690 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MS5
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=s5}
C {devices/lab_pin.sym} 20 290 0 1 {name=l18 lab=u5}
C {devices/lab_pin.sym} -20 260 0 0 {name=l19 lab=bn_en}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=vss}
T {MS5 series switch: cuts bit 5 while bn_en = 0.} 130 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MA5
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
C {devices/lab_pin.sym} 540 230 0 1 {name=l21 lab=fold_a}
C {devices/lab_pin.sym} 540 290 0 1 {name=l22 lab=s5}
C {devices/lab_pin.sym} 500 260 0 0 {name=l23 lab=t5}
C {devices/lab_pin.sym} 540 260 0 1 {name=l24 lab=vss}
T {MA5, MB5 steer bit 5: fold_a if t5 = 1,
else fold_b (cascodes in the on state).} 650 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=MB5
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
C {devices/lab_pin.sym} 1060 230 0 1 {name=l25 lab=fold_b}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l26 lab=s5}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l27 lab=t5_b}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l28 lab=vss}
T {MB5: see MA5.} 1170 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=MU4[15:0]
W=1.0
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
C {devices/lab_pin.sym} 1580 230 0 1 {name=l29 lab=u4}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l31 lab=gline}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l32 lab=vss}
T {MU4 bit 4: 16 units. See MU5.} 1690 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MS4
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l33 lab=s4}
C {devices/lab_pin.sym} 20 550 0 1 {name=l34 lab=u4}
C {devices/lab_pin.sym} -20 520 0 0 {name=l35 lab=bn_en}
C {devices/lab_pin.sym} 20 520 0 1 {name=l36 lab=vss}
T {MS4 series switch: cuts bit 4 while bn_en = 0.} 130 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MA4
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
C {devices/lab_pin.sym} 540 490 0 1 {name=l37 lab=fold_a}
C {devices/lab_pin.sym} 540 550 0 1 {name=l38 lab=s4}
C {devices/lab_pin.sym} 500 520 0 0 {name=l39 lab=t4}
C {devices/lab_pin.sym} 540 520 0 1 {name=l40 lab=vss}
T {MA4, MB4 steer bit 4: fold_a if t4 = 1,
else fold_b (cascodes in the on state).} 650 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MB4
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
C {devices/lab_pin.sym} 1060 490 0 1 {name=l41 lab=fold_b}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l42 lab=s4}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l43 lab=t4_b}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l44 lab=vss}
T {MB4: see MA4.} 1170 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 520 0 0 {name=MU3[7:0]
W=1.0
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
C {devices/lab_pin.sym} 1580 490 0 1 {name=l45 lab=u3}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l47 lab=gline}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l48 lab=vss}
T {MU3 bit 3: 8 units. See MU5.} 1690 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MS3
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
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 lab=s3}
C {devices/lab_pin.sym} 20 810 0 1 {name=l50 lab=u3}
C {devices/lab_pin.sym} -20 780 0 0 {name=l51 lab=bn_en}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 lab=vss}
T {MS3 series switch: cuts bit 3 while bn_en = 0.} 130 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=MA3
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
C {devices/lab_pin.sym} 540 750 0 1 {name=l53 lab=fold_a}
C {devices/lab_pin.sym} 540 810 0 1 {name=l54 lab=s3}
C {devices/lab_pin.sym} 500 780 0 0 {name=l55 lab=t3}
C {devices/lab_pin.sym} 540 780 0 1 {name=l56 lab=vss}
T {MA3, MB3 steer bit 3: fold_a if t3 = 1,
else fold_b (cascodes in the on state).} 650 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=MB3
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
C {devices/lab_pin.sym} 1060 750 0 1 {name=l57 lab=fold_b}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l58 lab=s3}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l59 lab=t3_b}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l60 lab=vss}
T {MB3: see MA3.} 1170 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 780 0 0 {name=MU2[3:0]
W=1.0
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
C {devices/lab_pin.sym} 1580 750 0 1 {name=l61 lab=u2}
C {devices/lab_pin.sym} 1580 810 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l63 lab=gline}
C {devices/lab_pin.sym} 1580 780 0 1 {name=l64 lab=vss}
T {MU2 bit 2: 4 units. See MU5.} 1690 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MS2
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
C {devices/lab_pin.sym} 20 1010 0 1 {name=l65 lab=s2}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l66 lab=u2}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l67 lab=bn_en}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l68 lab=vss}
T {MS2 series switch: cuts bit 2 while bn_en = 0.} 130 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=MA2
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
C {devices/lab_pin.sym} 540 1010 0 1 {name=l69 lab=fold_a}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l70 lab=s2}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l71 lab=t2}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l72 lab=vss}
T {MA2, MB2 steer bit 2: fold_a if t2 = 1,
else fold_b (cascodes in the on state).} 650 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=MB2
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
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l73 lab=fold_b}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l74 lab=s2}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l75 lab=t2_b}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l76 lab=vss}
T {MB2: see MA2.} 1170 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1040 0 0 {name=MU1[1:0]
W=1.0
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
C {devices/lab_pin.sym} 1580 1010 0 1 {name=l77 lab=u1}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l79 lab=gline}
C {devices/lab_pin.sym} 1580 1040 0 1 {name=l80 lab=vss}
T {MU1 bit 1: 2 units. See MU5.} 1690 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MS1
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
C {devices/lab_pin.sym} 20 1270 0 1 {name=l81 lab=s1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l82 lab=u1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l83 lab=bn_en}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l84 lab=vss}
T {MS1 series switch: cuts bit 1 while bn_en = 0.} 130 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=MA1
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
C {devices/lab_pin.sym} 540 1270 0 1 {name=l85 lab=fold_a}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l86 lab=s1}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l87 lab=t1}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l88 lab=vss}
T {MA1, MB1 steer bit 1: fold_a if t1 = 1,
else fold_b (cascodes in the on state).} 650 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1300 0 0 {name=MB1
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
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l89 lab=fold_b}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l90 lab=s1}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l91 lab=t1_b}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l92 lab=vss}
T {MB1: see MA1.} 1170 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1300 0 0 {name=MU0
W=1.0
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
C {devices/lab_pin.sym} 1580 1270 0 1 {name=l93 lab=u0}
C {devices/lab_pin.sym} 1580 1330 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l95 lab=gline}
C {devices/lab_pin.sym} 1580 1300 0 1 {name=l96 lab=vss}
T {MU0 bit 0: 1 units. See MU5.} 1690 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MS0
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
C {devices/lab_pin.sym} 20 1530 0 1 {name=l97 lab=s0}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l98 lab=u0}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l99 lab=bn_en}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l100 lab=vss}
T {MS0 series switch: cuts bit 0 while bn_en = 0.} 130 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1560 0 0 {name=MA0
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
C {devices/lab_pin.sym} 540 1530 0 1 {name=l101 lab=fold_a}
C {devices/lab_pin.sym} 540 1590 0 1 {name=l102 lab=s0}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l103 lab=t0}
C {devices/lab_pin.sym} 540 1560 0 1 {name=l104 lab=vss}
T {MA0, MB0 steer bit 0: fold_a if t0 = 1,
else fold_b (cascodes in the on state).} 650 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1560 0 0 {name=MB0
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
C {devices/lab_pin.sym} 1060 1530 0 1 {name=l105 lab=fold_b}
C {devices/lab_pin.sym} 1060 1590 0 1 {name=l106 lab=s0}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l107 lab=t0_b}
C {devices/lab_pin.sym} 1060 1560 0 1 {name=l108 lab=vss}
T {MB0: see MA0.} 1170 1500 0 0 0.2 0.2 {}
