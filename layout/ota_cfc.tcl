# ota_cfc layout: the complementary folded-cascode op-amp drawn in Magic by script (hand-written).
# Run by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota_cfc.tcl
# writes build/layout/ota_cfc.gds (and the .mag cells beside it). LAYOUT_DRC=1 in the environment
# also runs Magic's full DRC and prints its findings; LAYOUT_RAILS=1 lists every rail (to place trunks).
#
# Every transistor is drawn by the kit's own device procedure (sky130::sky130_fd_pr__*_draw, one
# diffusion an "island", no guard ring, gate contacts on top only), in a cell of its own, placed by its
# origin. A group of rows sits in one guard ring (the kit's sky130::subconn_guard_draw, a p-tap ring,
# for nfets; sky130::nwell_draw, an n-well with an n-tap ring, for pfets). Wires are straight boxes
# and Magic's contact types:
#   m1 vertical    each source/drain strip down to its net's rail, each gate contact up to its rail
#   m2 horizontal  rails: a row's strip rails below it, its gate rails above it
#   m3 vertical    trunks joining the rails of one net (a via2 wherever a trunk crosses a rail of its
#                  own net); the supply trunks run over the rings' sides
#   m4 horizontal  straps joining trunks of one net that lie in different columns
# Port labels are on the m3 trunks of the top cell.
#
# To follow a schematic change: edit the device table, the islands' finger patterns, the trunks and
# straps. The script stops when a device's fingers in the patterns differ from its dnf, when a dummy
# is not shorted, when two groups, two rails or two trunks of different nets come too near, or when a
# trunk or strap finds nothing of its net.

set cell ota_cfc
set outdir build/layout
if {[info exists ::env(LAYOUT_OUT)]} {set outdir $::env(LAYOUT_OUT)}

# ---- Devices (xschem/ota_cfc.sch; the reasons for the sizes are there) ---------------------------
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

# ---- Floorplan ---------------------------------------------------------------------------------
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

# Trunks (m3, vertical): {NET X GROUPS ?WIDTH?}. X: um, or G.l / G.r (a ring's side) with an offset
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
# Straps (m4, horizontal): {NET Y X0 X1}, a via3 to each trunk of NET that they cross.
set straps {
    {bfa    -37.4  9.3  25.8}
    {bfb    -38.2  10.0 26.5}
    {vbn    -53.0  15.5 23.8}
    {vss    -57.0  16.6 19.5}
}

# Rail order in every row: the A side, then the rest (supplies, tails, biases), then the B side, so
# that a quiet rail lies between the two halves of every pair of nets.
set railorder {inp mir fold_a bfa qa * qb fold_b bfb out inn}

# ---- Rules and pitches (um) ---------------------------------------------------------------------
set RW  0.32    ;# m2 rail width
set RP  0.50    ;# m2 rail pitch
set SG  0.55    ;# diffusion bottom to the first strip rail's centre
set GG  0.45    ;# gate contact top to the first gate rail's centre
set ROWGAP 0.4  ;# between a row's bottom rail and the next row's top rail
set IGAP 0.4    ;# default space between islands (cell boxes)
set RM  0.40    ;# content to the ring's inner tap edge
set TW  0.40    ;# default trunk width

# =================================================================================================
proc g {x} {return [expr {round($x * 200.0) / 200.0}]}
proc um {x} {return [format %.3fum [g $x]]}
proc iu {x} {return [expr {round($x * 200.0)}]}   ;# um -> internal units (0.005 um)
proc boxum {x1 y1 x2 y2} {
    box values [iu [expr {min($x1,$x2)}]] [iu [expr {min($y1,$y2)}]] [iu [expr {max($x1,$x2)}]] [iu [expr {max($y1,$y2)}]]
}
proc rect {layer x1 y1 x2 y2} {
    boxum $x1 $y1 $x2 $y2
    paint $layer
}
proc die {msg} {puts stderr "ota_cfc.tcl: $msg"; exit 1}

# start from nothing: Magic would read an older ota_cfc.mag and paint over it
file mkdir $outdir
foreach f [glob -nocomplain -directory $outdir *.mag *.gds] {file delete $f}
cd $outdir
drc off
snap internal
box values 0 0 0 0
box width 1um
set ::ISC [expr {1.0 / [lindex [box values] 2]}]   ;# um per internal unit
if {abs($::ISC - 0.005) > 1e-9} {die "internal unit is $::ISC um, not 0.005"}
proc i2um {v} {return [expr {$v * $::ISC}]}

# device lookup
foreach {n k w l nf dnf d gn s b} $devices {
    set DEV($n) [list $k $w $l $dnf $d $gn $s $b]
    set FCOUNT($n) 0
}

# Draw one island cell with the kit procedure (once per kind/size/finger count) and measure it.
proc island_cell {kind wf l nf} {
    set name [string map {. p} "${::cell}_${kind}_w${wf}_l${l}_nf${nf}"]
    if {[info exists ::ISL($name)]} {return $name}
    load $name -silent
    switch $kind {
        nfet    {set p [sky130::sky130_fd_pr__nfet_01v8_defaults];     set draw sky130::sky130_fd_pr__nfet_01v8_draw;     set dt ndiff; set ct ndc}
        pfet    {set p [sky130::sky130_fd_pr__pfet_01v8_defaults];     set draw sky130::sky130_fd_pr__pfet_01v8_draw;     set dt pdiff; set ct pdc}
        pfetlvt {set p [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults]; set draw sky130::sky130_fd_pr__pfet_01v8_lvt_draw; set dt pdiff; set ct pdc}
        default {die "unknown kind $kind"}
    }
    dict set p w $wf
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p botc 0
    $draw $p
    set big [list -1000000 -1000000 1000000 1000000]
    select top cell
    set cb [select bbox]
    foreach {t v} [list $dt diff $ct dc pc pc] {
        box values {*}$big
        select clear
        select area $t
        set bb($v) [select bbox]
    }
    select clear
    # strip centres from the outer diffusion contacts; gate centres between them
    set x0 [expr {[i2um [lindex $bb(dc) 0]] + 0.085}]
    set x1 [expr {[i2um [lindex $bb(dc) 2]] - 0.085}]
    set pitch [expr {($x1 - $x0) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [g [expr {$x0 + $k * $pitch}]]}
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {lappend gates [g [expr {$x0 + ($k + 0.5) * $pitch}]]}
    set ::ISL($name) [dict create \
        strips $strips gates $gates \
        ybot [i2um [lindex $bb(diff) 1]] ytop [i2um [lindex $bb(diff) 3]] \
        padbot [expr {[i2um [lindex $bb(pc) 1]] - 0.08}] padtop [expr {[i2um [lindex $bb(pc) 3]] + 0.08}] \
        cx0 [i2um [lindex $cb 0]] cy0 [i2um [lindex $cb 1]] cx1 [i2um [lindex $cb 2]] cy1 [i2um [lindex $cb 3]]]
    save $name
    return $name
}

# Source/drain net of every strip of an island: each finger joins its drain and source; a dummy
# joins its two strips (shorted).
proc strip_nets {fingers dnet} {
    set n [llength $fingers]
    foreach first {sd ds} {
        set s [lrepeat [expr {$n + 1}] {}]
        set ok 1
        set seen 0
        for {set i 0} {$i < $n} {incr i} {
            set f [lindex $fingers $i]
            if {$f eq "-"} {
                if {[lindex $s $i] ne ""} {lset s [expr {$i + 1}] [lindex $s $i]}
                continue
            }
            foreach {k w l nf d gn so b} $::DEV($f) break
            set left [lindex $s $i]
            if {$left eq ""} {
                if {$first eq "ds"} {lset s $i $d; lset s [expr {$i+1}] $so} else {lset s $i $so; lset s [expr {$i+1}] $d}
            } elseif {$left eq $d} {
                lset s [expr {$i + 1}] $so
            } elseif {$left eq $so} {
                lset s [expr {$i + 1}] $d
            } else {set ok 0; break}
        }
        if {!$ok} continue
        # leading dummies take the first real strip's net
        set firstnet ""
        foreach v $s {if {$v ne ""} {set firstnet $v; break}}
        if {$firstnet eq ""} {set firstnet $dnet}
        for {set i 0} {$i <= $n} {incr i} {
            if {[lindex $s $i] ne ""} break
            lset s $i $firstnet
        }
        return $s
    }
    die "fingers {$fingers}: no consistent source/drain order"
}

set RAILS {}     ;# {group net x0 x1 y} of every m2 rail
proc via1_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ---- Draw --------------------------------------------------------------------------------------
load $cell -silent
# all island cells first, so that the top cell is edited last
foreach grp $floorplan {
    foreach {gname ringtype ringnet gx gy rows} $grp break
    foreach row $rows {
        foreach isl $row {
            foreach {letters map} $isl break
            set fingers {}
            set kind ""; set wf ""; set l ""
            foreach ch [split $letters ""] {
                if {$ch eq "-"} {lappend fingers -; continue}
                if {![dict exists $map $ch]} {die "letter $ch not mapped in {$isl}"}
                set dn [dict get $map $ch]
                if {![info exists DEV($dn)]} {die "device $dn not in the table"}
                foreach {k w ll nf d gn s b} $DEV($dn) break
                set thiswf [g [expr {double($w) / $nf}]]
                if {$kind eq ""} {set kind $k; set wf $thiswf; set l $ll}
                if {$k ne $kind || $thiswf != $wf || $ll != $l} {die "island {$letters}: $dn differs in kind or finger size"}
                incr FCOUNT($dn)
                lappend fingers $dn
            }
            if {$kind eq ""} {
                # dummies alone take the size of the device that the map gives under '-'
                if {![dict exists $map -]} {die "island {$isl}: dummies alone need a size: map - to a device"}
                foreach {kind w l nf} $DEV([dict get $map -]) break
                set wf [g [expr {double($w) / $nf}]]
            }
            lappend ::ISPEC [list $gname $isl $fingers $kind $wf $l]
        }
    }
}
foreach n [array names DEV] {
    set want [lindex $DEV($n) 3]
    if {$FCOUNT($n) != $want} {die "$n: $FCOUNT($n) fingers drawn, the table says dnf = $want"}
}
foreach sp $ISPEC {
    foreach {gname isl fingers kind wf l} $sp break
    island_cell $kind $wf $l [llength $fingers]
}

# ---- Draw --------------------------------------------------------------------------------------
proc resolve {spec} {
    if {[string is double -strict $spec]} {return $spec}
    set f [split $spec :]
    foreach {how gname gap} $f break
    if {![info exists ::RINGS($gname)]} {die "placement $spec: group $gname is not drawn yet"}
    foreach {x0 y0 x1 y1} $::RINGS($gname) break
    switch $how {
        right {return [expr {$x1 + $gap}]}
        below {return [expr {$y0 - $gap}]}
        top   {return $y1}
        left  {return $x0}
        default {die "placement $spec?"}
    }
}
proc railrank {n} {
    set i [lsearch -exact $::railorder $n]
    if {$i < 0} {set i [lsearch -exact $::railorder *]}
    return $i
}
proc railcmp {a b} {return [expr {[railrank $a] - [railrank $b]}]}
proc addnet {listvar n} {upvar $listvar l; if {$n ne "-" && [lsearch $l $n] < 0} {lappend l $n}}

load $cell -silent
set ii 0
foreach grp $floorplan {
    foreach {gname ringtype ringnet gxs gys rows} $grp break
    set gx [resolve $gxs]
    set gy [resolve $gys]
    set cx [expr {$gx + $RM + 0.085}]
    set ytop [expr {$gy - $RM - 0.085}]
    set gx1 $cx
    set grails {}
    foreach row $rows {
        set items {}
        set x $cx
        set hmax 0
        set gnetsrow {}
        set snetsrow {}
        foreach isl $row {
            foreach {gname_ isl_ fingers kind wf l} [lindex $ISPEC $ii] break
            incr ii
            foreach {letters map dnet gap} $isl break
            if {$gap eq ""} {set gap $IGAP}
            set cname [island_cell $kind $wf $l [llength $fingers]]
            set m $ISL($cname)
            if {$items ne {}} {set x [expr {$x + $gap}]}
            set ox [g [expr {$x - [dict get $m cx0]}]]
            set x [expr {$ox + [dict get $m cx1]}]
            set snets [strip_nets $fingers $dnet]
            set gnets {}
            set i 0
            foreach f $fingers {
                if {$f eq "-"} {
                    # shorted dummy: its gate on its strips' net
                    if {[lindex $snets $i] ne [lindex $snets [expr {$i + 1}]]} {die "island {$isl}: dummy $i is not shorted"}
                    lappend gnets [lindex $snets $i]
                } else {lappend gnets [lindex $DEV($f) 5]}
                incr i
            }
            foreach n $gnets {addnet gnetsrow $n}
            foreach n $snets {addnet snetsrow $n}
            set h [expr {max([dict get $m padtop], [dict get $m cy1]) - [dict get $m ybot]}]
            if {$h > $hmax} {set hmax $h}
            lappend items [list $cname $ox $m $gnets $snets]
        }
        set x1 $x
        if {$x1 > $gx1} {set gx1 $x1}
        set gnetsrow [lsort -command railcmp $gnetsrow]
        set snetsrow [lsort -command railcmp $snetsrow]
        # diffusion bottom line: the top gate rail's top edge at ytop
        set yb [g [expr {$ytop - $RW/2 - ([llength $gnetsrow] - 1) * $RP - $GG - $hmax}]]
        set yg0 [expr {$yb + $hmax + $GG}]
        foreach it $items {
            foreach {cname ox m gnets snets} $it break
            set oy [g [expr {$yb - [dict get $m ybot]}]]
            boxum $ox $oy $ox $oy
            getcell $cname child 0 0
            set pt [expr {$oy + [dict get $m padtop]}]
            foreach gxp [dict get $m gates] n $gnets {
                set xg [expr {$ox + $gxp}]
                set y [g [expr {$yg0 + [lsearch $gnetsrow $n] * $RP}]]
                rect m1 [expr {$xg - 0.13}] [expr {$pt - 0.23}] [expr {$xg + 0.13}] $y
                via1_at $xg $y
            }
            foreach sxp [dict get $m strips] n $snets {
                set xs [expr {$ox + $sxp}]
                set y [g [expr {$yb - $SG - [lsearch $snetsrow $n] * $RP}]]
                rect m1 [expr {$xs - 0.115}] [expr {$yb + 0.1}] [expr {$xs + 0.115}] $y
                via1_at $xs $y
            }
        }
        set k 0
        foreach n $gnetsrow {lappend grails [list $n [g [expr {$yg0 + $k * $RP}]] $cx $x1]; incr k}
        set k 0
        foreach n $snetsrow {lappend grails [list $n [g [expr {$yb - $SG - $k * $RP}]] $cx $x1]; incr k}
        set ytop [expr {$yb - $SG - ([llength $snetsrow] - 1) * $RP - $RW/2 - $ROWGAP}]
    }
    # the ring on its centre line
    set rx0 [g $gx]
    set rx1 [g [expr {$gx1 + $RM + 0.085}]]
    set ry1 [g $gy]
    set ry0 [g [expr {$ytop + $ROWGAP - $RM - 0.085}]]
    boxum $rx0 $ry0 $rx1 $ry1
    if {$ringtype eq "ptap"} {sky130::subconn_guard_draw} else {sky130::nwell_draw}
    foreach xr [list $rx0 $rx1] {
        rect mcon [expr {$xr - 0.085}] [expr {$ry0 + 0.4}] [expr {$xr + 0.085}] [expr {$ry1 - 0.4}]
        rect m1 [expr {$xr - 0.16}] [expr {$ry0 + 0.3}] [expr {$xr + 0.16}] [expr {$ry1 - 0.3}]
    }
    foreach r $grails {
        foreach {n y x0 x1} $r break
        if {$n eq $ringnet} {
            set x0 [expr {$rx0 - 0.4}]
            set x1 [expr {$rx1 + 0.4}]
            via1_at $rx0 $y
            via1_at $rx1 $y
        }
        lappend RAILS [list $gname $n $x0 $x1 $y]
    }
    foreach o [array names RINGS] {
        foreach {ox0 oy0 ox1 oy1} $RINGS($o) break
        if {$rx0 < $ox1 + 1.5 && $rx1 > $ox0 - 1.5 && $ry0 < $oy1 + 1.5 && $ry1 > $oy0 - 1.5} {
            die "group $gname comes within 1.5 um of group $o"
        }
    }
    set RINGS($gname) [list $rx0 $ry0 $rx1 $ry1 $ringnet]
    puts [format "group %-3s ring %7.2f %7.2f %7.2f %7.2f" $gname $rx0 $ry0 $rx1 $ry1]
}

# ---- Trunks ------------------------------------------------------------------------------------
set TRK {}
foreach t $trunks {
    foreach {n xs groups w} $t break
    if {$w eq ""} {set w $TW}
    if {[regexp {^(\w+)\.([lr])([+-][0-9.]+)?$} $xs - rg side off]} {
        if {![info exists RINGS($rg)]} {die "trunk $n: no group $rg"}
        set x [lindex $RINGS($rg) [expr {$side eq "l" ? 0 : 2}]]
        if {$off ne ""} {set x [expr {$x + $off}]}
    } elseif {[string is double -strict $xs]} {set x $xs} else {die "trunk $n: X $xs?"}
    set x [g $x]
    set ys {}
    for {set i 0} {$i < [llength $RAILS]} {incr i} {
        foreach {rg rn x0 x1 y} [lindex $RAILS $i] break
        if {$rn ne $n || [lsearch $groups $rg] < 0} continue
        if {$x - 0.2 < $x0} {set x0 [expr {$x - 0.3}]}
        if {$x + 0.2 > $x1} {set x1 [expr {$x + 0.3}]}
        lset RAILS $i [list $rg $rn $x0 $x1 $y]
        lappend ys $y
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    if {[llength $ys] < 1} {die "trunk $n at $x finds no rail of $n in $groups"}
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
    lappend TRK [list $n [expr {$x - $w/2}] [expr {$x + $w/2}] $y0 $y1]
}
foreach st $straps {
    foreach {n y sx0 sx1} $st break
    set hit 0
    for {set i 0} {$i < [llength $TRK]} {incr i} {
        foreach {tn tx0 tx1 ty0 ty1} [lindex $TRK $i] break
        if {$tn ne $n || $tx0 < $sx0 || $tx1 > $sx1} continue
        set xc [expr {($tx0 + $tx1) / 2}]
        rect via3 [expr {$xc - 0.16}] [expr {$y - 0.16}] [expr {$xc + 0.16}] [expr {$y + 0.16}]
        lset TRK $i [list $tn $tx0 $tx1 [expr {min($ty0, $y - 0.25)}] [expr {max($ty1, $y + 0.25)}]]
        incr hit
    }
    if {$hit < 2} {die "strap $n at y $y joins $hit trunks"}
    rect m4 $sx0 [expr {$y - 0.2}] $sx1 [expr {$y + 0.2}]
}
for {set i 0} {$i < [llength $TRK]} {incr i} {
    foreach {n x0 x1 y0 y1} [lindex $TRK $i] break
    for {set j [expr {$i + 1}]} {$j < [llength $TRK]} {incr j} {
        foreach {on ox0 ox1 oy0 oy1} [lindex $TRK $j] break
        if {$on ne $n && $x0 < $ox1 + 0.3 && $x1 > $ox0 - 0.3 && $y0 < $oy1 + 0.3 && $y1 > $oy0 - 0.3} {
            die "trunk $n at [expr {($x0 + $x1) / 2}] collides with trunk $on"
        }
    }
    rect m3 $x0 $y0 $x1 $y1
}
# rails, after the trunks drew them out; no two nets may touch
foreach r $RAILS {
    foreach {rg n x0 x1 y} $r break
    rect m2 $x0 [expr {$y - $RW/2}] $x1 [expr {$y + $RW/2}]
}
for {set i 0} {$i < [llength $RAILS]} {incr i} {
    foreach {ga na ax0 ax1 ay} [lindex $RAILS $i] break
    for {set j [expr {$i + 1}]} {$j < [llength $RAILS]} {incr j} {
        foreach {gb nb bx0 bx1 by} [lindex $RAILS $j] break
        if {$na ne $nb && abs($ay - $by) < $RW + 0.14 && $ax0 < $bx1 + 0.14 && $bx0 < $ax1 + 0.14} {
            die "rail $na ($ga, y $ay) touches rail $nb ($gb, y $by)"
        }
    }
}
if {[info exists ::env(LAYOUT_RAILS)]} {
    foreach r $RAILS {puts [format "rail %-3s %-7s %7.2f .. %7.2f  y %7.2f" {*}$r]}
}

# ---- Port labels on the trunks' top ends ------------------------------------------------------
foreach p $ports {
    set t [lsearch -inline -index 0 $TRK $p]
    if {$t eq ""} {puts stderr "ota_cfc.tcl: port $p has no trunk to carry its label"; continue}
    foreach {tn tx0 tx1 ty0 ty1} $t break
    set x [expr {($tx0 + $tx1) / 2}]
    boxum $x [expr {$ty1 - 0.25}] $x [expr {$ty1 - 0.25}]
    label $p c m3
}

select top cell
set bb [select bbox]
puts [format "ota_cfc: %.2f x %.2f um" [i2um [expr {[lindex $bb 2] - [lindex $bb 0]}]] [i2um [expr {[lindex $bb 3] - [lindex $bb 1]}]]]
if {[info exists ::env(LAYOUT_DRC)]} {
    drc style drc(full)
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {puts "DRC: $why ([llength $boxes])"}
}
save $cell
gds write $cell.gds
quit -noprompt
