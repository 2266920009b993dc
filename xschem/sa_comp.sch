v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_comp: StrongARM latch, inverters, a NOR set-reset latch and the two hold capacitors.
strobe low: precharge; xa, xb, da, db and tail at vdd, tail switch off, cmp holds.
strobe high: evaluate; the rising edge decides. cmp = 1 when inp > inn at the strobe.
inp > inn: M1 draws more, da and xa fall first, xa ends low, xb high;
xa low sets the latch (s high, cmp = 1), xb low resets it (r high, cmp = 0).
Decision path: vhold (inn, C2) and vsamp (inp, C1), each 1 pF, each through an alike tgate.
comp_offset bench (path offset incl. S5, S6; 30 samples each), 2026-12-26:
schematic: offset sigma 1.06 / 1.02 / 1.10 mV at tt / ss / ff; decision with 1 mV at
ss, 1.62 V, -40 C: 59 ns at a 0.5 V common mode, 3.4 / 5.0 ns at 0.8 / 1.1 V;
drawn (layout/sa_comp.tcl, extracted): sigma 0.92 mV at tt, decision 3.6 ns at tt;
at ss 125 ns at 0.5 V (the budget is 100: docs/notes.md), 5.2 / 5.0 ns at 0.8 / 1.1 V.
sa_offset bench (sa_comp alone, extracted): sigma 0.80 / 0.78 / 0.83 mV.} -460 -460 0 0 0.3 0.3 {}
T {M1, M2 nfet_01v8_lvt 48/2, nf=8 (6 um fingers):
lvt so that the pair conducts at a 0.5 V input
common mode, ss, 1.62 V, -40 C. W x L = 96 um2:
0.66 mV sigma of Vt mismatch at 6.6 mV um, the
larger share of the 1 mV decision-path budget.
Shorter or smaller pairs were faster but missed it.} -460 300 0 0 0.22 0.22 {}
T {Mt nfet_01v8 4/0.15: tail switch; wide so that
its drop leaves the pair's headroom at a 0.5 V
common mode, short for the fastest start.
M19 pfet_01v8_hvt 1/0.15: holds tail at vdd in
precharge. A floating tail couples inp to inn
through the pair's gate capacitance: a step on
vsamp while vhold is isolated moved the offset by
1 mV. With the tail at vdd the pair is off and
the inputs are decoupled.} 120 400 0 0 0.22 0.22 {}
T {M3, M4 nfet_01v8_lvt 4/1: latch nfets. A 20 mV
Vt step on M3 moves the offset by 1.75 mV (x 0.09):
3 mV sigma of Vt gives 0.26 mV. lvt and 4 um (not 8) for
speed at a 0.5 V common mode, ss, -40 C (88 -> 64 ns).
M5, M6 pfet_01v8 2/0.5: latch pfets; no measurable
share of the offset (below 0.25 mV for a 20 mV step),
kept small: least load on xa, xb.} 620 220 0 0 0.22 0.22 {}
T {M7..M10 pfet_01v8_hvt 1/0.15: precharge of xa, xb,
da, db to vdd while strobe is low; least length,
least load on the latch. hvt, as all pfets that
are off while idle: pfet_01v8 leaks about 0.1 uA
per um at ff, 105 C; with hvt the cell draws
2 nA idle there (280 nA with pfet_01v8).} 620 -240 0 0 0.22 0.22 {}
T {M11..M14: inverters between the latch and the
set-reset latch: xa and xb each see one inverter input,
whatever state the set-reset latch holds (a NAND latch
on xa and xb loads them unequally by its state and
gave a 2 mV hysteresis).
M15..M18, M20..M23: two NOR2 gates as a set-reset
latch; s and r drive the outer pfet of each stack.
nfets 0.42/0.15, hvt pfets 0.84/0.15 (inverters) and
1.26/0.15 (NOR, two in series); cmp drives a kit
inverter with full swing.} 980 -460 0 0 0.22 0.22 {}
C {devices/ipin.sym} -440 -240 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -440 -210 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -440 -180 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -440 -150 0 0 {name=p4 lab=cmp}
C {devices/iopin.sym} -440 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -440 -90 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1
W=48
L=2
nf=8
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
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=da}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2
W=48
L=2
nf=8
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l5 lab=db}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 420 230 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 0 {name=Mt
W=4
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
C {devices/lab_pin.sym} 220 310 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 180 340 0 0 {name=l10 lab=strobe}
C {devices/lab_pin.sym} 220 370 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 340 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=M3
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=xa}
C {devices/lab_pin.sym} -20 60 0 0 {name=l14 lab=xb}
C {devices/lab_pin.sym} 20 90 0 1 {name=l15 lab=da}
C {devices/lab_pin.sym} 20 60 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=M4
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l17 lab=xb}
C {devices/lab_pin.sym} 380 60 0 0 {name=l18 lab=xa}
C {devices/lab_pin.sym} 420 90 0 1 {name=l19 lab=db}
C {devices/lab_pin.sym} 420 60 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l22 lab=xb}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l23 lab=xa}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=M6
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l26 lab=xa}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l27 lab=xb}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 -80 0 0 {name=M7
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -110 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -220 -80 0 0 {name=l30 lab=strobe}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l31 lab=xa}
C {devices/lab_pin.sym} -180 -80 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -80 0 0 {name=M8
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l34 lab=strobe}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l35 lab=xb}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 120 0 0 {name=M9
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -180 90 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -220 120 0 0 {name=l38 lab=strobe}
C {devices/lab_pin.sym} -180 150 0 1 {name=l39 lab=da}
C {devices/lab_pin.sym} -180 120 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 120 0 0 {name=M10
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 90 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 580 120 0 0 {name=l42 lab=strobe}
C {devices/lab_pin.sym} 620 150 0 1 {name=l43 lab=db}
C {devices/lab_pin.sym} 620 120 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -200 0 0 {name=M11
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l46 lab=xa}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l47 lab=s}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=M12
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
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l49 lab=s}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l50 lab=xa}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 -200 0 0 {name=M13
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -230 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l54 lab=xb}
C {devices/lab_pin.sym} 1180 -170 0 1 {name=l55 lab=r}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -60 0 0 {name=M14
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
C {devices/lab_pin.sym} 1180 -90 0 1 {name=l57 lab=r}
C {devices/lab_pin.sym} 1140 -60 0 0 {name=l58 lab=xb}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1180 -60 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -260 0 0 {name=M15
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1380 -260 0 0 {name=l62 lab=r}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l63 lab=p1}
C {devices/lab_pin.sym} 1420 -260 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -160 0 0 {name=M16
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -190 0 1 {name=l65 lab=p1}
C {devices/lab_pin.sym} 1380 -160 0 0 {name=l66 lab=qb}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l67 lab=cmp}
C {devices/lab_pin.sym} 1420 -160 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=M17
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
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l69 lab=cmp}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l70 lab=r}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=M18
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
C {devices/lab_pin.sym} 1420 50 0 1 {name=l73 lab=cmp}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l74 lab=qb}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -260 0 0 {name=M20
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1580 -260 0 0 {name=l96 lab=s}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l97 lab=p2}
C {devices/lab_pin.sym} 1620 -260 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -160 0 0 {name=M21
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l99 lab=p2}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l100 lab=cmp}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l101 lab=qb}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -40 0 0 {name=M22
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
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l103 lab=qb}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l104 lab=s}
C {devices/lab_pin.sym} 1620 -10 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1620 -40 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 80 0 0 {name=M23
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
C {devices/lab_pin.sym} 1620 50 0 1 {name=l107 lab=qb}
C {devices/lab_pin.sym} 1580 80 0 0 {name=l108 lab=cmp}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 240 0 0 {name=M19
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 210 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 180 240 0 0 {name=l92 lab=strobe}
C {devices/lab_pin.sym} 220 270 0 1 {name=l93 lab=tail}
C {devices/lab_pin.sym} 220 240 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 640 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 610 0 1 {name=l77 lab=inp}
C {devices/lab_pin.sym} -300 670 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 1 {name=l79 lab=inn}
C {devices/lab_pin.sym} 0 670 0 1 {name=l80 lab=vss}
T {C1, C2: the hold capacitors, 1 pF MIM each
((22.2 + 0.15)^2 um2 x 2 fF/um2): C1 holds vsamp
(inp), C2 vhold (inn) in the channel. Top plate
(the first terminal, capm) on the held node, bottom
plate (m3) on vss: the held node is shielded from
the substrate. Identical, side by side in the
layout, so kickback and injection stay common mode.} 60 580 0 0 0.22 0.22 {}
