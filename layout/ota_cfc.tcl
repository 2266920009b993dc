# ota_cfc layout: the folded-cascode op-amp by script

# name the block and its output folder (LAYOUT_OUT overrides it)
set cell ota_cfc
set outdir build/layout
if {[info exists ::env(LAYOUT_OUT)]} {set outdir $::env(LAYOUT_OUT)}

# ---- list the devices (xschem/ota_cfc.sch; the reasons for the sizes are there) ------------------
# W is the total width and nf the finger count, as in the schematic; dnf the fingers drawn, W/dnf
# wide each, in parallel (netgen merges them). MN1/MN2 are drawn as four 7.5 um fingers (the
# schematic's 15 um fingers split in two, the same model W bin, 7..100 um) so that each pair is
# AABBBBAA with the tail node tn on both end strips.
#   name   kind     W      L    nf  dnf drain  gate   source body
set devices {
    MTN    nfet     14     1    14  14  tn     vbn    vss    vss
    MN1    nfet     30     1    2   4   fold_a inp    tn     vss
    MN2    nfet     30     1    2   4   fold_b inn    tn     vss
    MTP    pfetlvt  4.2    2    5   5   tp     vbp    vdd    vdd
    MP1    pfetlvt  40     0.5  4   4   bfa    inp    tp     tp
    MP2    pfetlvt  40     0.5  4   4   bfb    inn    tp     tp
    MSA    pfetlvt  23.52  2    28  28  fold_a vbp    vdd    vdd
    MSB    pfetlvt  23.52  2    28  28  fold_b vbp    vdd    vdd
    MCA    pfet     8      1    2   2   mir    vcp    fold_a vdd
    MCB    pfet     8      1    2   2   out    vcp    fold_b vdd
    MCNA   nfet     4      1    1   1   mir    vcn    bfa    vss
    MCNB   nfet     4      1    1   1   out    vcn    bfb    vss
    MKA    nfet     4      2    1   1   bfa    mir    vss    vss
    MKB    nfet     4      2    1   1   bfb    mir    vss    vss
    MQA    nfet     0.42   2    1   1   bfa    bfa    qa     vss
    MQB    nfet     0.42   2    1   1   bfb    bfb    qb     vss
    MQSA   nfet     2      0.5  1   1   qa     vbn    vss    vss
    MQSB   nfet     2      0.5  1   1   qb     vbn    vss    vss
    MRA    pfet     0.42   1    1   1   fold_a fold_a vdd    vdd
    MRB    pfet     0.42   1    1   1   fold_b fold_b vdd    vdd
}
set ports {inp inn out fold_a fold_b vbn vbp vcn vcp vdd vss}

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
#   dummies-only island), so LVS drops it. Rows are ordered so that dummies sit on a source strip
#   (a supply or a tail node), where their gate load does no harm.
# Matching: the input pairs AABBBBAA (two-finger units in ABBA, common centroid) with a dummy at each
# end on the tail node; MSA/MSB in two-finger units, seven a row over four rows (ABBABBA, BAABAAB,
# BAABAAB, ABBABBA: 6, 8, 8, 6 fingers of MSA), cross-coupled, each row symmetric and the rows
# symmetric about the middle, so common centroid in x and y, vdd on every end strip; MCA/MCB ABBA and
# MCNA/MCNB AB, one finger an island (their sources differ, so they share no diffusion), between dummy
# islands; MKA/MKB (one finger each) AB on one diffusion between dummy islands; the clamps MQA/MQB
# AB beside MCNA/MCNB, one finger an island (sources qa, qb); their switches MQSA/MQSB AB on one
# diffusion (the vss strip shared) beside MKA/MKB, between dummy islands; all of one pair in one
# orientation. MTN in rows of 8 and 6 fingers, vss on every end strip.
set floorplan {
    {P nwell vdd 0 0 {
        {{-AABBBBAABBBBAA- {A MSA B MSB}}}
        {{-BBAAAABBAAAABB- {A MSA B MSB}}}
        {{-BBAAAABBAAAABB- {A MSA B MSB}}}
        {{-AABBBBAABBBBAA- {A MSA B MSB}}}
    }}
    {PC nwell vdd 0 below:P:2.0 {
        {{-TTTTT- {T MTP}} {AB {A MRA B MRB} - 1.2}}
        {{- {- MCA} vdd} {A {A MCA}} {B {B MCB}} {B {B MCB}} {A {A MCA}} {- {- MCA} vdd}}
    }}
    {PP nwell tp right:PC:2.0 top:PC {
        {{-AABBBBAA- {A MP1 B MP2}}}
    }}
    {N2 ptap vss 0 below:PC:2.5 {
        {{- {- MCNA} vss} {A {A MCNA}} {B {B MCNB}} {- {- MCNA} vss}
         {A {A MQA}} {B {B MQB}}}
        {{- {- MKA} vss} {AB {A MKA B MKB}} {- {- MKA} vss}
         {- {- MQSA} vss} {AB {A MQSA B MQSB}} {- {- MQSA} vss}}
    }}
    {N1 ptap vss right:N2:2.0 below:PC:2.5 {
        {{-AABBBBAA- {A MN1 B MN2}}}
        {{-TTTTTTTT- {T MTN}}}
        {{-TTTTTT- {T MTN}}}
    }}
}

# Join each net's rails by trunks (m3, vertical): {NET X GROUPS ?WIDTH?}. X: um, or G.l / G.r (a ring's side) with an offset
# (P.l+3.5). The rails of NET in GROUPS are drawn out to the trunk where they fall short of it.
# The first trunk of a port carries its label.
set trunks {
    {vdd    P.l    {P PC}   0.6}
    {vdd    P.r    P        0.6}
    {vdd    PC.r   PC       0.6}
    {vss    N2.l   N2       0.6}
    {vss    N2.r   N2       0.6}
    {vss    N1.l   N1       0.6}
    {vss    N1.r   N1       0.6}
    {fold_a 20.0   {P PC N1}}
    {fold_b 21.1   {P PC N1}}
    {vbp    7.0    {P PC}}
    {vcp    9.0    PC}
    {tp     23.0   {PC PP}}
    {inp    27.5   {PP N1}}
    {inn    28.2   {PP N1}}
    {tn     22.5   N1}
    {vbn    23.5   N1}
    {vbn    15.8   N2}
    {out    4.0    {PC N2}}
    {mir    4.7    {PC N2}}
    {vcn    3.0    N2}
    {bfa    25.5   PP}
    {bfb    26.2   PP}
    {bfa    9.6    N2}
    {bfb    10.3   N2}
    {qa     12.0   N2}
    {qb     12.7   N2}
}
# Join trunks in different columns by straps (m4, horizontal): {NET Y X0 X1}, a via3 to each trunk of NET that they cross.
set straps {
    {bfa    -37.4  9.3  25.8}
    {bfb    -38.2  10.0 26.5}
    {vbn    -53.0  15.5 23.8}
    {vss    -57.0  16.6 19.5}
}

# Order the rails in every row: the A side, then the rest (supplies, tails, biases), then the B side, so
# that a quiet rail lies between the two halves of every pair of nets.
set railorder {inp mir fold_a bfa qa * qb fold_b bfb out inn}

# ---- draw the block (layout/draw.tcl) ------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
