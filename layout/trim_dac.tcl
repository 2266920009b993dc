# trim_dac layout: the 6-bit current trim DAC by script

# name the block and its output folder (LAYOUT_OUT overrides it)
set cell trim_dac
set outdir build/layout
if {[info exists ::env(LAYOUT_OUT)]} {set outdir $::env(LAYOUT_OUT)}

# ---- list the devices (xschem/trim_dac.sch; the reasons for the sizes are there) -----------------
# W is the total width and nf the finger count, as in the schematic; dnf the fingers drawn, W/dnf
# wide each, in parallel (netgen merges them). Every unit of the array is one 1.0/20 finger, its own
# device in the extracted netlist (one mismatch draw each, as the schematic's repeated instances):
# MU5 is 32 of them, MDD 30. MF is three 0.84/2 lvt fingers, the op-amp's and the vbp diode's
# finger. MAk and MBk list their drain and source the other way round from the schematic (a MOS is
# symmetric; netgen swaps them), so that fold_a and fold_b lie on the outer strips, mirrored.
#   name   kind     W      L     nf  dnf drain  gate   source body
set devices {
    MF     pfetlvt  2.52   2     3   3   dd     vbp    vdd    vdd
    MDD    nfet     30     20    30  30  dd     gline  vss    vss
    MU5    nfet     32     20    32  32  u5     gline  vss    vss
    MU4    nfet     16     20    16  16  u4     gline  vss    vss
    MU3    nfet     8      20    8   8   u3     gline  vss    vss
    MU2    nfet     4      20    4   4   u2     gline  vss    vss
    MU1    nfet     2      20    2   2   u1     gline  vss    vss
    MU0    nfet     1      20    1   1   u0     gline  vss    vss
    MSG    nfet     0.42   0.15  1   1   dd     bn_en  gline  vss
    MS5    nfet     0.42   0.15  1   1   s5     bn_en  u5     vss
    MS4    nfet     0.42   0.15  1   1   s4     bn_en  u4     vss
    MS3    nfet     0.42   0.15  1   1   s3     bn_en  u3     vss
    MS2    nfet     0.42   0.15  1   1   s2     bn_en  u2     vss
    MS1    nfet     0.42   0.15  1   1   s1     bn_en  u1     vss
    MS0    nfet     0.42   0.15  1   1   s0     bn_en  u0     vss
    MA5    nfet     0.42   0.15  1   1   s5     t5     fold_a vss
    MA4    nfet     0.42   0.15  1   1   s4     t4     fold_a vss
    MA3    nfet     0.42   0.15  1   1   s3     t3     fold_a vss
    MA2    nfet     0.42   0.15  1   1   s2     t2     fold_a vss
    MA1    nfet     0.42   0.15  1   1   s1     t1     fold_a vss
    MA0    nfet     0.42   0.15  1   1   s0     t0     fold_a vss
    MB5    nfet     0.42   0.15  1   1   fold_b t5_b   s5     vss
    MB4    nfet     0.42   0.15  1   1   fold_b t4_b   s4     vss
    MB3    nfet     0.42   0.15  1   1   fold_b t3_b   s3     vss
    MB2    nfet     0.42   0.15  1   1   fold_b t2_b   s2     vss
    MB1    nfet     0.42   0.15  1   1   fold_b t1_b   s1     vss
    MB0    nfet     0.42   0.15  1   1   fold_b t0_b   s0     vss
}
set ports {fold_a fold_b vbp bn_en t5 t4 t3 t2 t1 t0 t5_b t4_b t3_b t2_b t1_b t0_b vdd vss}
# the steering bits, most significant first (one switch row each)
set bits {5 4 3 2 1 0}

# ---- plan the unit array -------------------------------------------------------------------------
# One row of the array a line, top to bottom: a left pair, a centre single and a right pair. A pair
# is two fingers of one device about their shared drain strip (vss on its outer strips); the single
# stands alone on its own diffusion between the two pairs, so that the centre column is the array's
# axis. A letter names the device (map below), '-' a shorted dummy on vss. Each row carries a
# dummy finger at both ends, and a row of dummies lies above and below the array, so every unit has
# the same neighbours. The map is point-symmetric about the middle row's single (every row here is
# also mirrored left to right and the rows about the middle), so every device's centroid is the
# array's centre; the script checks that before it draws. Bit 5's pairs fill every other row, bits 4
# and 3 the rows between, bit 2 the middle row about MU0, bit 1 the centre column at rows +-5; the
# diode MDD (the reference of every unit's current) takes rows +-1 and +-9 and the rest of the centre
# column, so it sits among the units from the middle to the edges.
set amap {U5 MU5 U4 MU4 U3 MU3 U2 MU2 U1 MU1 U0 MU0 D MDD}
set array {
    {D  -  D}
    {U5 D  U5}
    {U4 D  U4}
    {U5 D  U5}
    {U3 U1 U3}
    {U5 D  U5}
    {U4 D  U4}
    {U5 D  U5}
    {D  D  D}
    {U2 U0 U2}
    {D  D  D}
    {U5 D  U5}
    {U4 D  U4}
    {U5 D  U5}
    {U3 U1 U3}
    {U5 D  U5}
    {U4 D  U4}
    {U5 D  U5}
    {D  -  D}
}

proc die {msg} {puts stderr "$::cell.tcl: $msg"; exit 1}
# check the map: every device's units in it, each device's centroid on the array's centre
# (positions in finger pitches: a pair's centroid lies at its shared strip, +-2 from the centre
# single; rows one apart)
set nr [llength $array]
set rc [expr {($nr - 1) / 2.0}]
foreach {a d} $amap {set CNT($d) 0; set SX($d) 0.0; set SY($d) 0.0}
set r 0
foreach row $array {
    if {[llength $row] != 3} {die "array row $r: {$row} is not a left pair, a single and a right pair"}
    foreach a $row x {-2 0 2} n {2 1 2} {
        if {$a eq "-"} continue
        if {![dict exists $amap $a]} {die "array row $r: $a is not in the map"}
        set d [dict get $amap $a]
        incr CNT($d) $n
        set SX($d) [expr {$SX($d) + $n * $x}]
        set SY($d) [expr {$SY($d) + $n * ($r - $rc)}]
    }
    incr r
}
foreach {a d} $amap {
    foreach {n k w l nf dnf} [lsearch -inline -index 0 [lmap {n k w l nf dnf dr g s b} $devices {list $n $k $w $l $nf $dnf}] $d] break
    if {$CNT($d) != $dnf} {die "$d has $CNT($d) units in the array, the table says $dnf"}
    if {abs($SX($d)) > 1e-9 || abs($SY($d)) > 1e-9} {
        die "$d's centroid lies off the array's centre ([expr {$SX($d) / $CNT($d)}], [expr {$SY($d) / $CNT($d)}])"
    }
}

# build the array's rows as islands: {-AA} {C} {AA-}, one diffusion each (the two pairs' outer
# dummies end on vss), and a dummy row above and below
proc pairisl {a side} {
    if {$a eq "-"} {return [list "---" {- MU5} vss]}
    set d [dict get $::amap $a]
    if {$side eq "l"} {return [list "-AA" [list A $d - $d]]}
    return [list "AA-" [list A $d - $d]]
}
proc singleisl {a} {
    if {$a eq "-"} {return [list "-" {- MU5} vss]}
    return [list "A" [list A [dict get $::amap $a]]]
}
set dummyrow [list [list "---" {- MU5} vss] [list "-" {- MU5} vss] [list "---" {- MU5} vss]]
set urows [list $dummyrow]
foreach row $array {
    foreach {l c rr} $row break
    lappend urows [list [pairisl $l l] [singleisl $c] [pairisl $rr r]]
}
lappend urows $dummyrow

# ---- plan the groups (layout/ota_cfc.tcl explains the tables) -------------------------------------
#   S  the switches, in the left column: the diode switch MSG, then one row a bit: MAk | MSk | MBk,
#      mirrored so that fold_a and fold_b take the outer strips (each switch its own diffusion: at
#      L = 0.15 um an island's gates must be one net); every row between dummies on vss, whose rails
#      tie the ring.
#   F  the feed MF, below S in an n-well.
#   U1 .. U5  the unit array, right of the column: cut into five groups of rows (the dummy row and
#      rows 1-3, rows 4-7, rows 8-12, rows 13-16, rows 17-19 and the dummy row), each in its own p-tap
#      ring, since a row's diffusion must lie within 15 um of a tap (LU.2): with 1.0 um units three
#      groups of seven rows left their middles too far. The cuts lie symmetric about the middle row,
#      so the centroids stay on the centre.
set srows [list [list {G {G MSG}} [list - {- MSG} vss]]]
foreach k $bits {
    lappend srows [list [list - [list - MA$k] vss] [list A [list A MA$k]] [list S [list S MS$k]] \
        [list B [list B MB$k]] [list - [list - MB$k] vss]]
}
set floorplan [list \
    [list S ptap vss 0 0 $srows] \
    [list F nwell vdd left:S below:S:3.0 {{{AAA {A MF}}}}] \
    [list U1 ptap vss 20.0 top:S [lrange $urows 0 3]] \
    [list U2 ptap vss left:U1 below:U1:1.5 [lrange $urows 4 7]] \
    [list U3 ptap vss left:U1 below:U2:1.5 [lrange $urows 8 12]] \
    [list U4 ptap vss left:U1 below:U3:1.5 [lrange $urows 13 16]] \
    [list U5 ptap vss left:U1 below:U4:1.5 [lrange $urows 17 20]] \
]

# ---- join the nets -------------------------------------------------------------------------------
# Trunks (m3, vertical): {NET X GROUPS ?WIDTH?}; the first trunk of a port carries its label. On the
# block's left edge the ports: bn_en, the bit lines t_k, fold_a, then vdd and vbp; fold_a and fold_b
# stand mirrored about S, the bit lines t_k and t_k_b one column further out (tcol, tbcol: a short
# trunk in each bit's row). A net that joins the column to the array has a trunk beside the column
# and one over the array, joined by an m4 strap, so that the array's rails never run into the
# column's: gline's over the array's left end (its rails span every row's gates anyway), next to the
# vss trunk, and beside the column the farthest from bn_en, fold_a, fold_b and the bit lines, its
# strap level with the MSG row; dd's and the unit drains' over the centre column, their straps above
# the array, so that a rail of the centre single is a stub and a pair's runs only between its two
# sides (with trimrails below).
set trunks {
    {vss    U1.r       {U1 U2 U3 U4 U5}    0.6}
    {vss    U1.l       {U1 U2 U3 U4 U5}    0.6}
    {vss    S.l        S        0.6}
    {bn_en  S.l-4.0    S}
    {tcol   S.l-1.5    S}
    {fold_a S.l-0.8    S}
    {fold_b S.r+0.8    S}
    {tbcol  S.r+1.5    S}
    {dd     S.r+7.2    {S F}}
    {gline  S.r+7.9    S}
    {gline  U1.l+1.0   {U1 U2 U3 U4 U5}}
    {dd     U1.l+74.4  {U1 U2 U3 U4 U5}}
    {vdd    F.l-0.5    F        0.6}
    {vbp    F.l-1.6    F}
}
# Straps (m4, horizontal): {NET Y X0 X1}: S's vss joins the array's above the block; the others join
# the two trunks of a net: gline's level with its rail in the MSG row, dd's and the unit drains'
# above the array, clear of its rails.
set straps {
    {vss    2.0    -0.4   20.4}
    {gline  -3.0   8.5    26.3}
    {dd     3.0    8.5    96.0}
}
# the bit lines and the unit drains, a bit at a time: t_k and t_k_b in their row; u_k's trunk beside
# the column (most significant nearest fold_b) and over the centre column, and its strap above the
# array (a trunk runs on to its strap)
set tr {}
foreach t $trunks {
    foreach {n x g} $t break
    if {$n eq "tcol"} {
        foreach k $bits {lappend tr [list t$k $x S]}
    } elseif {$n eq "tbcol"} {
        foreach k $bits {lappend tr [list t${k}_b $x S]}
    } else {lappend tr $t}
}
set i 0
foreach k $bits {
    lappend tr [list u$k S.r+[expr {3.0 + 0.7 * $i}] S]
    lappend tr [list u$k U1.l+[expr {70.2 + 0.7 * $i}] {U1 U2 U3 U4 U5}]
    lappend straps [list u$k [expr {3.8 + 0.8 * $i}] 8.5 96.0]
    incr i
}
set trunks $tr

# Order the rails in every row (a gate rail's rank counts up from the gates, a strip rail's down from
# the diffusion): in the array gline next to the gates with the dummies' vss above it, and below the
# diffusion vss first, then the drains, so that a vss rail lies between every drain rail and the
# gates and gline rail of the next row (with the drains first below the diffusion, gline coupled
# 93 fF into the unit drains, against 17 fF now). In S the steering node, fold_a, vss, fold_b,
# the unit drain: fold_a and fold_b on either side of a vss rail, vss the top gate rail of every
# row: 12.0 and 11.4 fF of wiring extracted.
set railorder {gline * fold_a vss fold_b u5 u4 u3 u2 u1 u0 dd}

# Each rail only over its own connections (and out to its trunk), vss's aside: with the trunks over
# the centre column dd carries 119 fF of wiring and u5 133 fF (every rail the row's whole width and
# the trunks at the array's left end: 472 and 282 fF, and gline's line 1.6 us from within 0.5 mV
# after bias on at tt against 1.26 on the schematic; docs/notes.md).
set trimrails 1

# ---- draw the block (layout/draw.tcl) ------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
