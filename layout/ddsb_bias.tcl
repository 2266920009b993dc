# ddsb_bias layout: the switched bias generator by script

# name the block and its output folder (LAYOUT_OUT overrides it)
set cell ddsb_bias
set outdir build/layout
if {[info exists ::env(LAYOUT_OUT)]} {set outdir $::env(LAYOUT_OUT)}

# ---- list the devices (xschem/ddsb_bias.sch; the reasons for the sizes are there) ----------------
# W is the total width and nf the finger count, as in the schematic; dnf the fingers drawn, W/dnf
# wide each, in parallel (netgen merges them). Mirror devices are drawn as the unit finger of the
# devices that they mirror into: MB1 as three islands of MB0's 1/1 finger, MPD as nine 0.84/2 lvt
# fingers (the op-amp's sources' and tail's finger, the DAC feed's); the kit's corner shift follows
# each drawn device's W, so equal fingers keep the ratios at ss and ff.
#   name   kind     W      L    nf  dnf drain  gate     source body
set devices {
    MB0    nfet     1      1    1   1   iref   iref     vss    vss
    MB1    nfet     3      1    3   3   vbp    iref     pb     vss
    MB2    nfet     0.42   4    1   1   vcp    iref     vss    vss
    MSWN   nfet     1      0.15 1   1   iref   bn_en    vbn    vss
    MPDN   nfet     0.42   0.15 1   1   vbn    bn_en_b  vss    vss
    MSP    nfet     1.5    0.15 1   1   pb     bp_en    vss    vss
    MPUP   pfet     0.42   0.15 1   1   vbp    bp_en    vdd    vdd
    MPD    pfetlvt  7.56   2    9   9   pdx    vbp      vdd    vdd
    MPDC   pfet     5      1    1   1   vbp    vcp      pdx    vdd
    MCP1   pfet     0.42   8    1   1   cpx    vcp      vdd    vdd
    MCP2   pfet     0.42   8    1   1   vcp    vcp      cpx    vdd
    MCM1   pfet     0.42   8    1   1   cmx    vcp      vdd    vdd
    MCM2   pfet     0.42   8    1   1   vcn    vcp      cmx    vdd
    MCN1   nfet     0.5    20   1   1   vcn    vcn      cnx    vss
    MCN2   nfet     0.5    20   1   1   cnx    vcn      vss    vss
}
# MIM capacitors: name, top plate, bottom plate (the schematic's CDP and CDN, w = l = 22.2)
set caps {
    CDP    vcp    vdd
    CDN    vcn    vss
}
set ports {iref bp_en bp_en_b bn_en bn_en_b vbn vbp vcn vcp vdd vss}
# nets left bare (a strip between two series devices of one island, nothing else on it)
set bare {cpx cmx cnx}

# ---- plan the groups -----------------------------------------------------------------------------
# {NAME RING RINGNET X Y ROWS}: a group of rows in one guard ring.
#   RING ptap: a p-tap ring (nfets); nwell: an n-well with an n-tap ring (pfets). RINGNET ties the
#   ring: every rail of that net in the group reaches over the ring's left and right sides.
#   X Y: the upper left corner of the ring's centre line: a number, right:G:GAP, below:G:GAP,
#   left:G, top:G.
# A row: islands left to right on one diffusion bottom line; its strip rails below, gate rails above.
# An island is one kit device call (one diffusion): {LETTERS MAP ?DUMMYNET? ?GAP?}
#   LETTERS one letter a finger, '-' a dummy; MAP letter -> device, and '-' -> the device whose size
#   a dummies-only island takes; GAP the space (um) from the previous island's cell box.
#   A dummy is shorted: gate, source and drain on its neighbour strip's net (or on DUMMYNET in a
#   dummies-only island), so LVS drops it.
# Matching:
#   NM  the mirror: MB1's three fingers about MB0 (BABB, one orientation; 3:1 has no common
#       centroid in one row: MB1's lies 2/3 of an island pitch from MB0's), between dummy islands
#       on vss; below them MB2 and the switches MSWN, MPDN and MSP, one island
#       each (at L = 0.15 the kit puts every other gate contact of a two-finger island below the
#       diffusion, whatever botc says, where the strips' wires run).
#   PD  the vbp diode MPD, nine fingers between dummies (on the end strips' nets, vdd and pdx); its cascode MPDC and the pull-up MPUP.
#   PC  the vcp diode MCP1/MCP2 and its copy MCM1/MCM2 on one diffusion, mirrored about their shared
#       vdd strip: vcp | MCP2 | MCP1 | vdd | MCM1 | MCM2 | vcn.
#   NC  the vcn diode MCN1/MCN2 on one diffusion.
set floorplan {
    {PD nwell vdd 0 0 {
        {{-AAAAAAAAA- {A MPD}} {C {C MPDC}} {U {U MPUP}}}
    }}
    {NM ptap vss right:PD:3.5 top:PD {
        {{- {- MB0} vss} {B {B MB1}} {A {A MB0}} {B {B MB1}} {B {B MB1}} {- {- MB0} vss}}
        {{C {C MB2}} {A {A MSWN}} {B {B MPDN}} {S {S MSP}}}
    }}
    {PC nwell vdd 0 below:NM:2.5 {
        {{BACD {A MCP1 B MCP2 C MCM1 D MCM2}}}
    }}
    {NC ptap vss 0 below:PC:2.5 {
        {{AB {A MCN1 B MCN2}}}
    }}
}
# Place the capacitors: {NAME X Y}, the upper left corner of the bottom plate's m3 (placement as for groups)
set capplan {
    {CDP 0 below:NC:2.5}
    {CDN right:CDP:2.0 top:CDP}
}

# Join each net's rails by trunks (m3, vertical): {NET X GROUPS ?WIDTH?}. X: um, or G.l / G.r (a ring's side, or a
# capacitor's bottom plate's side) with an offset (P.l+3.5), so that the trunks follow the groups. The rails of NET in GROUPS are drawn out
# to the trunk where they fall short of it. A capacitor in GROUPS: see docs/design.md.
# The first trunk of a port carries its label.
set trunks {
    {vdd     PD.l+0.35  {PD PC CDP}  0.6}
    {vss     NM.r       {NM NC CDN}  0.6}
    {vss     NC.r       {NC CDN}     0.6}
    {bp_en   PD.r+0.03  {PD NM}}
    {vbp     PD.r+0.83  {PD NM}}
    {vcp     PD.r+2.13  {PD NM PC}}
    {vcp     20.0       {PC CDP}}
    {pdx     PD.l+20.6  PD}
    {vcn     30.0       {PC NC CDN}}
    {iref    NM.l+0.93  NM}
    {bn_en   NM.l+1.63  NM}
    {bn_en_b NM.l+2.33  NM}
    {vbn     NM.l+3.03  NM}
    {pb      NM.r-1.24  NM}
}
# Add pins: {NET X Y}, a labelled m3 piece for a port that no device takes (X as a trunk's).
set pins {
    {bp_en_b NM.r+1.0 -6.3}
}

# Order the rails in every row: vcp, a static cascode gate on 1 pF, next to the devices and vdd, away from
# the switched vbp and bp_en (in PD, 23 um of rail beside them coupled 4 and 3 fF into it); likewise
# its trunk 1.3 um from vbp's.
set railorder {vcp vdd * bp_en}

# ---- draw the block (layout/draw.tcl) ------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
