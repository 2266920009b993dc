v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int_caps: the integrator's capacitors, Cs = 1 pF (one unit) and Ci = 4 pF (four units in parallel),
each unit a cap_mim_m3_1 of W = L = 22.2 um: (22.2 + 0.15)^2 x 2 fF/um2 = 1.0 pF.
Top plate (c0, capm under met4) on the summing-node side: Cs on csr, Ci on sum. Bottom plate (c1, met3)
on the driven nodes: Cs on csl, Ci on vout. The bottom plate's capacitance to substrate (about 25 fF a
unit) then loads the driven nodes, never the summing node, and the summing node sees no substrate noise.
Charge gain of the transfer: g = Cs / Ci = 1/4 (integrator law vout[n+1] = vout[n] + (Cs/Ci)(vin - vcm)).
Every unit is the same cell, so area and perimeter scale together and the ratio is 1/4 whatever the
corner moves camimc and cpmimc by; what the layout adds is coupling from csl and vout into csr and sum.
vss ties the layout's dummy units (both plates on vss, shorted, so LVS drops them; none in this schematic)
and its p-tap ring, the substrate under the bottom plates. No device here is on vss.
Layout: layout/int_caps.tcl (3 x 3 units, Cs in the middle, Ci on the diagonals, dummies on the rest
and round the edge). Figures (cap_ratio bench, ratio error 100 |g / 0.25 - 1|, limit 0.5 %): schematic
under 2e-6 % at tt / ss / ff; extracted 0.016 / 0.014 / 0.018 % (0.67 fF of met5 sum over the Ci's
margins). Extracted, Magic adds 44 fF from each unit's top plate to its bottom plate (Cs 1.043 pF,
Ci 4.173 pF at tt) and 21 fF (csl) and 82 fF (vout) to substrate.} -440 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=csl}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=csr}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=sum}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vout}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CS model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=csr}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=csl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CI1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=sum}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CI2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l5 lab=sum}
C {devices/lab_pin.sym} 500 30 0 1 {name=l6 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CI3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l7 lab=sum}
C {devices/lab_pin.sym} 700 30 0 1 {name=l8 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CI4 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=sum}
C {devices/lab_pin.sym} 900 30 0 1 {name=l10 lab=vout}
T {CS Cs, 1 pF: samples vin - vcm in p1 (S1, S4)
and gives its charge to the summing node in p2
(S2, S3). Its kT/C (91 uV at 27 C) is most of the
sample's noise; a larger Cs would lower it, but
Ci and the op-amp's load grow fourfold with it.} 60 -90 0 0 0.2 0.2 {}
T {CI1..CI4 Ci, 4 pF: four repeated units, one
mismatch draw each (no m=), in parallel between
sum and vout. Ci = 4 Cs gives the step of 1/4:
a 0.2 V step for 0.8 V of input, and 30 offset
transfers of 0.5 mV give 3.75 mV at vout.} 360 80 0 0 0.2 0.2 {}
