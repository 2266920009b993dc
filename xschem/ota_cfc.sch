v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_cfc: complementary folded-cascode op-amp, single-ended, for the ullint integrator.
N pair (MN1, MN2) lands on the top folding nodes fold_a / fold_b; P pair (MP1, MP2, lvt, well on tp) on the
bottom folding nodes bfa / bfb. Top: lvt sources on vbp, regular pfet cascodes on vcp. Bottom: low-voltage
cascode mirror (MKA, MKB on node mir) with cascodes on vcn. Left (mir) side = fold_a / bfa.
out rises with inp: a current sunk from fold_a acts like raising inp (the trim DAC uses this).
All biases come from ddsb_bias: vbp (P sources and tail, 0.33 uA a 0.84/2 finger), vbn (N tail), vcp, vcn.
With vbp at vdd and vbn at vss (bias off) every branch is off.
Current split: the N pair takes most (better gm/Id, and half of its tail returns as output slew current);
the sources carry N half-tail + branch + half the DAC.
Schematic, bias on, trim code 32 (benches gain, gain_pairs, loop, signoff sim, 2026-12-25): N pair 12.7 /
13.1 / 12.3 uA and P pair 1.87 / 1.81 / 1.92 uA at tt / ss / ff; 22.6 uA with the DAC (tt); least DC gain over
vout 0.5..1.1 V 74.8 / 73.4 / 71.7 dB; phase margin in the transfer loop 87.6 / 92.5 / 85.8 deg, in the reset
loop 77.5 / 78.2 / 77.8 deg.} -440 -560 0 0 0.35 0.35 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=fold_a}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=fold_b}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=vcn}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=vcp}
C {devices/iopin.sym} -400 -30 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MTN
W=14
L=1
nf=14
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=tn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MTN N tail, 12.7 uA: fourteen 1/1 fingers, the finger of the
iref diode MB0 in ddsb_bias. Fourteen, not eleven: the slew
and Gm that bring settle_ns from 918 to 855 ns at ss.
W/L 14: VDSAT about 0.09 V.} 130 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MN1
W=30
L=1
nf=2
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
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 lab=fold_a}
C {devices/lab_pin.sym} 540 30 0 1 {name=l6 lab=tn}
C {devices/lab_pin.sym} 500 0 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 lab=vss}
T {MN1, MN2 N pair, 6.3 uA each: weak inversion,
gm/Id about 22/V; 30 um2 for 0.7 mV of
offset sigma. L = 1: gds 0.6 uS.} 650 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN2
W=30
L=1
nf=2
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
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l9 lab=fold_b}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l10 lab=tn}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {MN2: see MN1 (inn side, lands on fold_b).} 1170 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MTP
W=4.2
L=2
nf=5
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l14 lab=tp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 20 260 0 1 {name=l16 lab=vdd}
T {MTP P tail, 1.9 uA, lvt (DR-1): five 0.84/2
fingers of the vbp diode (0.34 uA a finger).
VSD 0.32 V at ss, 1.62 V, -40 C.} 130 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 260 0 0 {name=MP1
W=40
L=0.5
nf=4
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
C {devices/lab_pin.sym} 540 230 0 1 {name=l17 lab=tp}
C {devices/lab_pin.sym} 540 290 0 1 {name=l18 lab=bfa}
C {devices/lab_pin.sym} 500 260 0 0 {name=l19 lab=inp}
C {devices/lab_pin.sym} 540 260 0 1 {name=l20 lab=tp}
T {MP1, MP2 P pair, 0.94 uA each, lvt, well on tp (DR-1):
VSG 0.51 V at ss, -40 C; gm/Id 20/V (19 uS).
L = 0.5 keeps VSG low; 20 um2 each.} 650 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=MP2
W=40
L=0.5
nf=4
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
C {devices/lab_pin.sym} 1060 230 0 1 {name=l21 lab=tp}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l22 lab=bfb}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l23 lab=inn}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l24 lab=tp}
T {MP2: see MP1 (inn side, lands on bfb).} 1170 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MSA
W=23.52
L=2
nf=28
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
C {devices/lab_pin.sym} 20 550 0 1 {name=l26 lab=fold_a}
C {devices/lab_pin.sym} -20 520 0 0 {name=l27 lab=vbp}
C {devices/lab_pin.sym} 20 520 0 1 {name=l28 lab=vdd}
T {MSA, MSB top sources, 9.8 uA each = N half-tail 6.3
+ branch 2.3 + half the DAC 1.2: twenty-eight 0.84/2 lvt
fingers (they track the lvt tail): the rising slew
current. 47 um2, gm/Id about 10/V.
VSD 0.26 V at tt (VDSAT 0.19 V), set by vcp: the least
that leaves the cascode saturated at a 1.1 V output
at ss, 1.62 V, 105 C.} 130 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 520 0 0 {name=MSB
W=23.52
L=2
nf=28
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
C {devices/lab_pin.sym} 540 490 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 540 550 0 1 {name=l30 lab=fold_b}
C {devices/lab_pin.sym} 500 520 0 0 {name=l31 lab=vbp}
C {devices/lab_pin.sym} 540 520 0 1 {name=l32 lab=vdd}
T {MSB: see MSA.} 650 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=MCA
W=8
L=1
nf=2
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
C {devices/lab_pin.sym} 1060 490 0 1 {name=l33 lab=fold_a}
C {devices/lab_pin.sym} 1060 550 0 1 {name=l34 lab=mir}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l35 lab=vcp}
C {devices/lab_pin.sym} 1060 520 0 1 {name=l36 lab=vdd}
T {MCA, MCB top cascodes, 1.7 uA: regular pfet, gm ro about
250 (an lvt cascode gives 25). 8/1 in two fingers: the
density the vcp diode is sized for.} 1170 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MCB
W=8
L=1
nf=2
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
C {devices/lab_pin.sym} 20 750 0 1 {name=l37 lab=fold_b}
C {devices/lab_pin.sym} 20 810 0 1 {name=l38 lab=out}
C {devices/lab_pin.sym} -20 780 0 0 {name=l39 lab=vcp}
C {devices/lab_pin.sym} 20 780 0 1 {name=l40 lab=vdd}
T {MCB: see MCA (output side).} 130 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=MCNA
W=4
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
C {devices/lab_pin.sym} 540 750 0 1 {name=l41 lab=mir}
C {devices/lab_pin.sym} 540 810 0 1 {name=l42 lab=bfa}
C {devices/lab_pin.sym} 500 780 0 0 {name=l43 lab=vcn}
C {devices/lab_pin.sym} 540 780 0 1 {name=l44 lab=vss}
T {MCNA, MCNB bottom cascodes, 2.6 uA: gm ro 140.} 650 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 780 0 0 {name=MCNB
W=4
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
C {devices/lab_pin.sym} 1060 750 0 1 {name=l45 lab=out}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l46 lab=bfb}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l47 lab=vcn}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l48 lab=vss}
T {MCNB: see MCNA (output side).} 1170 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MKA
W=4
L=2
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
C {devices/lab_pin.sym} 20 1010 0 1 {name=l49 lab=bfa}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l51 lab=mir}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l52 lab=vss}
T {MKA, MKB mirror sinks, 2.6 uA: gm/Id 15/V, VDSAT 0.11 V
at VDS 0.26 V; 8 um2 (0.5 mV of offset sigma) keeps the
gate load on node mir, the mirror pole, small.} 130 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=MKB
W=4
L=2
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
C {devices/lab_pin.sym} 540 1010 0 1 {name=l53 lab=bfb}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l55 lab=mir}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l56 lab=vss}
T {MKB: see MKA.} 650 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=MQA
W=0.42
L=2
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
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l57 lab=bfa}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l58 lab=qa}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l59 lab=bfa}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l60 lab=vss}
T {MQA, MQB clamps: hold bfa, bfb below about 0.9 V while
a large step starves the mirror, so the P pair and its
tail stay in saturation (without them tp and bfb go to
vdd and recover late: 50 ns more settling). Off at
0.26 V in normal use; switched by MQSA, MQSB.} 1170 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MQB
W=0.42
L=2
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
C {devices/lab_pin.sym} 20 1270 0 1 {name=l61 lab=bfb}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l62 lab=qb}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l63 lab=bfb}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l64 lab=vss}
T {MQB: see MQA.} 130 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1300 0 0 {name=MRA
W=0.42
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
C {devices/lab_pin.sym} 540 1270 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 540 1330 0 1 {name=l66 lab=fold_a}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l67 lab=fold_a}
C {devices/lab_pin.sym} 540 1300 0 1 {name=l68 lab=vdd}
T {MRA, MRB clamps: hold fold_a, fold_b above about 0.4 V
while the N pair and DAC sink more than the sources
give. Off (VSG 0.26 V, regular pfet) in normal use.} 650 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1300 0 0 {name=MRB
W=0.42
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
C {devices/lab_pin.sym} 1060 1270 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1060 1330 0 1 {name=l70 lab=fold_b}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l71 lab=fold_b}
C {devices/lab_pin.sym} 1060 1300 0 1 {name=l72 lab=vdd}
T {MRB: see MRA.} 1170 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1480 0 0 {name=MQSA
W=2
L=0.5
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
C {devices/lab_pin.sym} 20 1450 0 1 {name=l89 lab=qa}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} -20 1480 0 0 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l92 lab=vss}
T {MQSA, MQSB clamp switches: the clamps MQA, MQB conduct only
while vbn is up. With the bias off, bfb rises to about 0.45 V
(vcn less a VGS) and an unswitched MQB sank 5 nA from out:
vout fell 40 mV (tt) and 135 mV (ff, 105 C) over the off-phase.
2/0.5: on with vbn at 0.66 V, off with vbn at vss.} 130 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1480 0 0 {name=MQSB
W=2
L=0.5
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
C {devices/lab_pin.sym} 540 1450 0 1 {name=l93 lab=qb}
C {devices/lab_pin.sym} 540 1510 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 500 1480 0 0 {name=l95 lab=vbn}
C {devices/lab_pin.sym} 540 1480 0 1 {name=l96 lab=vss}
T {MQSB: see MQSA.} 650 1420 0 0 0.2 0.2 {}
