# sa_comp layout: the StrongARM comparator, its set-reset latch and its two hold capacitors by script

# name the block and its output folder (LAYOUT_OUT overrides it)
set cell sa_comp
set outdir build/layout
if {[info exists ::env(LAYOUT_OUT)]} {set outdir $::env(LAYOUT_OUT)}

# ---- list the devices (xschem/sa_comp.sch; the reasons for the sizes are there) ------------------
# W is the total width and nf the finger count, as in the schematic; dnf the fingers drawn, W/dnf
# wide each, in parallel (netgen merges them). M1/M2 are drawn as their eight 6 um fingers, four of
# each in each of two rows (the cross-quad below).
#   name   kind     W      L     nf  dnf drain  gate    source body
set devices {
    M1     nfetlvt  48     2     8   8   da     inp     tail   vss
    M2     nfetlvt  48     2     8   8   db     inn     tail   vss
    Mt     nfet     4      0.15  1   1   tail   strobe  vss    vss
    M3     nfetlvt  4      1     1   1   xa     xb      da     vss
    M4     nfetlvt  4      1     1   1   xb     xa      db     vss
    M5     pfet     2      0.5   1   1   xa     xb      vdd    vdd
    M6     pfet     2      0.5   1   1   xb     xa      vdd    vdd
    M7     pfethvt  1      0.15  1   1   xa     strobe  vdd    vdd
    M8     pfethvt  1      0.15  1   1   xb     strobe  vdd    vdd
    M9     pfethvt  1      0.15  1   1   da     strobe  vdd    vdd
    M10    pfethvt  1      0.15  1   1   db     strobe  vdd    vdd
    M19    pfethvt  1      0.15  1   1   tail   strobe  vdd    vdd
    M11    pfethvt  0.84   0.15  1   1   s      xa      vdd    vdd
    M12    nfet     0.42   0.15  1   1   s      xa      vss    vss
    M13    pfethvt  0.84   0.15  1   1   r      xb      vdd    vdd
    M14    nfet     0.42   0.15  1   1   r      xb      vss    vss
    M15    pfethvt  1.26   0.15  1   1   p1     r       vdd    vdd
    M16    pfethvt  1.26   0.15  1   1   cmp    qb      p1     vdd
    M17    nfet     0.42   0.15  1   1   cmp    r       vss    vss
    M18    nfet     0.42   0.15  1   1   cmp    qb      vss    vss
    M20    pfethvt  1.26   0.15  1   1   p2     s       vdd    vdd
    M21    pfethvt  1.26   0.15  1   1   qb     cmp     p2     vdd
    M22    nfet     0.42   0.15  1   1   qb     s       vss    vss
    M23    nfet     0.42   0.15  1   1   qb     cmp     vss    vss
}
# MIM capacitors: name, top plate, bottom plate (the schematic's C1 and C2, w = l = 22.2)
set caps {
    C1     inp    vss
    C2     inn    vss
}
set ports {inp inn strobe cmp vdd vss}

# ---- plan the groups (layout/ota_cfc.tcl explains the tables) --------------------------------------
# The block is mirror-symmetric about one vertical axis, x = 25.06 um, the middle of the gap between
# the two capacitors: the A side (inp, da, xa, s, qb and NOR2) left of it, the B side (inn, db, xb, r,
# cmp and NOR1) right of it. On the B side a one-finger island is flipped (its drain on the left), so
# that it is the mirror of its A-side twin, strip for strip.
#   P, NL  the StrongARM core, centred on the axis, the two rows equally wide (NLGAP), so that a rail
#          in P is as long as its mirror's in NL: the precharge pfets M9/M7 and M8/M10 (one diffusion
#          each, vdd between), the latch pfets M5/M6 about their shared vdd strip on the axis, M19 at
#          the right end and a dummy of its size (on vdd) at the left; the latch nfets M3, M4 and the
#          tail switch Mt on the axis, a dummy on vss between each and at the ends.
#   LPA, LNA  and their mirrors LPB, LNB: each side's inverter and NOR gate in two small groups,
#          pfets above nfets, beside the core, the B side's the mirror image of the A side's. The
#          inverters' outputs (s, r) and the set-reset latch's (qb, cmp, which hold the last decision)
#          stay out of the core's rails: beside xa and xb they slowed the latch (an inverter's output
#          beside its input, 9 fF, added 28 ns at ss, 0.5 V) or made one decision push the next the
#          other way (qb beside xa).
#   NP1, NP2  the input pair as a cross-quad, one row a group: four fingers of M1 then four of M2
#          above, four of M2 then four of M1 below (common centroid in x and y), the tail on every end
#          strip, a dummy island on vss at each end. Each row has a ring of its own, so that no row's
#          rails lie beside another row's.
set NLGAP 0.41
set floorplan [string map [list NLGAP $NLGAP] {
    {P nwell vdd 19.96 0 {
        {{- {- M19} vdd} {AB {A M9 B M7}} {AB {A M5 B M6}} {AB {A M8 B M10}} {A {A M19}}}
    }}
    {NL ptap vss 19.96 below:P:2.5 {
        {{- {- M12} vss} {A {A M3} {} NLGAP} {- {- M12} vss} {T {T Mt}} {- {- M12} vss}
         {B {B M4} {} {} flip} {- {- M12} vss NLGAP}}
    }}
    {LPA nwell vdd 11.43 0 {
        {{- {- M20} vdd} {A {A M21}} {A {A M20}} {A {A M11}}}
    }}
    {LNA ptap vss 12.15 below:P:2.5 {
        {{- {- M22} vss} {A {A M23}} {A {A M22}} {A {A M12}}}
    }}
    {LPB nwell vdd 32.16 0 {
        {{A {A M13} {} {} flip} {A {A M15} {} {} flip} {A {A M16} {} {} flip} {- {- M20} vdd}}
    }}
    {LNB ptap vss 32.88 below:P:2.5 {
        {{A {A M14} {} {} flip} {A {A M17} {} {} flip} {A {A M18} {} {} flip} {- {- M22} vss}}
    }}
    {NP1 ptap vss 12.29 below:NL:2.5 {
        {{- {- M1} vss} {AAAABBBB {A M1 B M2}} {- {- M1} vss}}
    }}
    {NP2 ptap vss 12.29 below:NP1:2.0 {
        {{- {- M1} vss} {BBBBAAAA {A M1 B M2}} {- {- M1} vss}}
    }}
}]
# Place the capacitors: {NAME X Y}, the upper left corner of the bottom plate's m3: side by side, 2 um
# apart, C1 (inp) left and C2 (inn) right of the axis, below the input pair.
set capplan {
    {C1 0 below:NP2:2.5}
    {C2 right:C1:2.0 top:C1}
}
# Join each net's rails by trunks (m3, vertical): {NET X GROUPS ?WIDTH?}; the first trunk of a port
# carries its label. Mirror nets sit at mirror positions about the axis, 1.0 um apart in the core (m3 is
# thick: two trunks 0.3 um apart couple about 0.15 fF a um): tail on the axis, then da/db, xa/xb and
# strobe (twice, one each side, its span within xa's and xb's). inp and inn come down only through the
# pair's groups onto their capacitors' top plates (3.4 um each side of the axis, inside the top
# plates), below every trunk of strobe and the latch, which end in NL. The logic columns: xa (xb)
# nearest the core, then s (r), cmp and qb (qb and cmp), 1.0 to 1.2 um apart.
set trunks {
    {vdd     P.l        P                   0.6}
    {vdd     P.r        P                   0.6}
    {vss     NL.l       {NL NP1 NP2 C1}     0.6}
    {vss     NL.r       {NL NP1 NP2 C2}     0.6}
    {inp     21.66      {NP1 NP2 C1}}
    {inn     28.46      {NP1 NP2 C2}}
    {tail    25.06      {P NL NP1 NP2}}
    {da      24.06      {P NL NP1 NP2}}
    {db      26.06      {P NL NP1 NP2}}
    {xa      23.06      {P NL}}
    {xb      27.06      {P NL}}
    {strobe  22.06      {P NL}}
    {strobe  28.06      {P NL}}
    {vdd     LPA.r      LPA                 0.6}
    {vss     LNA.l      LNA                 0.6}
    {xa      16.6       {LPA LNA}}
    {s       15.4       {LPA LNA}}
    {cmp     14.4       {LPA LNA}}
    {qb      13.4       {LPA LNA}}
    {vdd     LPB.l      LPB                 0.6}
    {vss     LNB.r      LNB                 0.6}
    {xb      33.52      {LPB LNB}}
    {r       34.72      {LPB LNB}}
    {qb      35.72      {LPB LNB}}
    {cmp     36.72      {LPB LNB}}
}
# Join trunks in different columns by straps (m4, horizontal): {NET Y X0 X1}. xa and xb go out to their
# columns at one height, between P and NL; qb and cmp cross the block above it, where they pass over
# no trunk of the core; the columns' rings join the core's supplies.
set straps {
    {xa     -10.04  16.3   23.4}
    {xb     -10.04  26.7   33.8}
    {qb      1.6    13.1   36.0}
    {cmp     2.4    14.1   37.0}
    {vdd    -2.0    17.6   20.3}
    {vdd    -2.0    29.8   32.5}
    {vss    -14.0   11.8   20.3}
    {vss    -14.0   29.8   38.3}
}
# Order the rails in every row. What lies beside a rail of a pair must be alike for both:
#  - P: strobe's gate rail next to the devices (its wires cross no other rail), then xa, vdd, xb; on
#    the strips' side tail, then xa da vdd db xb (the supply between the two sides: xa beside xb,
#    5.6 fF, cost 16 ns at ss, 0.5 V); NL the same with the sides exchanged (grouporder), so that xa's
#    neighbours in P are xb's in NL and each trunk of a pair runs as long as its mirror's;
#  - the logic columns: each the mirror of the other, xa (xb) beside the quiet rail of a dummy;
#  - in the pair's rows the tail rail between da's and db's, and NP2's order NP1's with the sides
#    exchanged, as its fingers are.
set railorder {strobe tail xa da vdd vss * db xb}
set grouporder {
    NL  {strobe tail xb db vss vdd * da xa}
    LPA {xa vdd vss s p2 qb cmp *}
    LNA {xa vdd vss s p2 qb cmp *}
    LPB {xb vdd vss r p1 cmp qb *}
    LNB {xb vdd vss r p1 cmp qb *}
    NP1 {inp inn da tail db vss *}
    NP2 {inn inp db tail da vss *}
}

# ---- draw the block (layout/draw.tcl) ------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
