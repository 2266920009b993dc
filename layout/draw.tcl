# Block drawing shared by the layout scripts

# default the tables a block may leave out
foreach {v dflt} {straps {} pins {} caps {} capplan {} bare {} trimrails 0 grouporder {}} {
    if {![info exists $v]} {set $v $dflt}
}

# ---- set the rules and pitches (um) --------------------------------------------------------------
set RW  0.32    ;# m2 rail width
set RP  0.50    ;# m2 rail pitch
set SG  0.55    ;# diffusion bottom to the first strip rail's centre
set GG  0.45    ;# gate contact top to the first gate rail's centre
set ROWGAP 0.4  ;# between a row's bottom rail and the next row's top rail
set IGAP 0.4    ;# default space between islands (cell boxes)
set RM  0.40    ;# content to the ring's inner tap edge
set TW  0.40    ;# default trunk width

# ---- the helpers, the output folder and the unit (layout/start.tcl) --------------------------------
source [file join [file dirname [info script]] start.tcl]

# index the device table by name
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
        nfetlvt {set p [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults]; set draw sky130::sky130_fd_pr__nfet_01v8_lvt_draw; set dt ndiff; set ct ndc}
        pfethvt {set p [sky130::sky130_fd_pr__pfet_01v8_hvt_defaults]; set draw sky130::sky130_fd_pr__pfet_01v8_hvt_draw; set dt pdiff; set ct pdc}
        default {die "unknown kind $kind"}
    }
    dict set p w $wf
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p botc 0
    # below L = 0.26 um the kit puts every other gate contact under the diffusion, where the strips'
    # wires run; draw them all on top instead and join their pads into one bar (poly, li, m1), which
    # is legal only where every gate of the island is one net (checked where the island is placed)
    set joined [expr {$nf > 1 && $l < 0.26}]
    if {$joined} {dict set p min_allc 0}
    $draw $p
    if {$joined} {
        box values -1000000 -1000000 1000000 1000000
        select clear
        select area pc
        set pcb [lmap v [select bbox] {i2um $v}]
        select clear
        foreach {px0 py0 px1 py1} $pcb break
        rect poly [expr {$px0 - 0.08}] [expr {$py0 - 0.08}] [expr {$px1 + 0.08}] [expr {$py1 + 0.08}]
        rect locali [expr {$px0 - 0.08}] $py0 [expr {$px1 + 0.08}] $py1
        rect metal1 [expr {$px0 - 0.06}] [expr {$py0 - 0.03}] [expr {$px1 + 0.06}] [expr {$py1 + 0.03}]
    }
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
    # find the strip centres from the outer diffusion contacts; gate centres between them
    set x0 [expr {[i2um [lindex $bb(dc) 0]] + 0.085}]
    set x1 [expr {[i2um [lindex $bb(dc) 2]] - 0.085}]
    set pitch [expr {($x1 - $x0) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {lappend strips [g [expr {$x0 + $k * $pitch}]]}
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {lappend gates [g [expr {$x0 + ($k + 0.5) * $pitch}]]}
    set ::ISL($name) [dict create \
        strips $strips gates $gates joined $joined \
        ybot [i2um [lindex $bb(diff) 1]] ytop [i2um [lindex $bb(diff) 3]] \
        padbot [expr {[i2um [lindex $bb(pc) 1]] - 0.08}] padtop [expr {[i2um [lindex $bb(pc) 3]] + 0.08}] \
        cx0 [i2um [lindex $cb 0]] cy0 [i2um [lindex $cb 1]] cx1 [i2um [lindex $cb 2]] cy1 [i2um [lindex $cb 3]]]
    save $name
    return $name
}

# Name the source/drain net of every strip of an island: each finger joins its drain and source; a dummy
# joins its two strips (shorted). The first finger's source comes first where it can, its drain with
# flip (an island's fifth field), which mirrors a one-finger island.
proc strip_nets {fingers dnet {flip ""}} {
    set n [llength $fingers]
    set firsts {sd ds}
    if {$flip eq "flip"} {set firsts {ds sd}}
    foreach first $firsts {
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

# ---- draw the island cells -----------------------------------------------------------------------
load $cell -silent
# read every island's fingers against the table; all island cells first, so that the top cell is
# edited last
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
# check each device's drawn fingers against its dnf
foreach n [array names DEV] {
    set want [lindex $DEV($n) 3]
    if {$FCOUNT($n) != $want} {die "$n: $FCOUNT($n) fingers drawn, the table says dnf = $want"}
}
# draw each island cell once
foreach sp $ISPEC {
    foreach {gname isl fingers kind wf l} $sp break
    island_cell $kind $wf $l [llength $fingers]
}

# ---- place the groups: rows of islands, their rails and rings ------------------------------------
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
# a group named in grouporder ({GROUP ORDER ...}) orders its rails by its own list, others by railorder
proc railrank {n} {
    set order $::railorder
    if {[dict exists $::grouporder $::gname]} {set order [dict get $::grouporder $::gname]}
    set i [lsearch -exact $order $n]
    if {$i < 0} {set i [lsearch -exact $order *]}
    return $i
}
proc railcmp {a b} {return [expr {[railrank $a] - [railrank $b]}]}
proc addnet {listvar n} {upvar $listvar l; if {$n ne "-" && [lsearch $l $n] < 0} {lappend l $n}}
# the x span of a net's connections on one rail of a row
proc span {arr n x} {
    upvar $arr a
    if {![info exists a($n)]} {set a($n) [list $x $x]} else {set a($n) [list [expr {min([lindex $a($n) 0], $x)}] [expr {max([lindex $a($n) 1], $x)}]]}
}
# a rail runs the row's whole width, or with trimrails = 1 (a block's choice) only over its own
# connections, the ring net's rails aside (they reach over the ring); trunks draw rails out to them
proc railspan {arr n cx x1 ringnet} {
    upvar $arr a
    if {!$::trimrails || $n eq $ringnet || ![info exists a($n)]} {return [list $cx $x1]}
    return [list [g [expr {[lindex $a($n) 0] - 0.3}]] [g [expr {[lindex $a($n) 1] + 0.3}]]]
}

# place each group's rows top down, then its ring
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
        array unset gspan
        array unset sspan
        foreach isl $row {
            foreach {gname_ isl_ fingers kind wf l} [lindex $ISPEC $ii] break
            incr ii
            foreach {letters map dnet gap flip} $isl break
            if {$gap eq ""} {set gap $IGAP}
            set cname [island_cell $kind $wf $l [llength $fingers]]
            set m $ISL($cname)
            if {$items ne {}} {set x [expr {$x + $gap}]}
            set ox [g [expr {$x - [dict get $m cx0]}]]
            set x [expr {$ox + [dict get $m cx1]}]
            # name the island's strip and gate nets
            set snets [strip_nets $fingers $dnet $flip]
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
            if {[dict get $m joined] && [llength [lsort -unique $gnets]] > 1} {
                die "island {$isl}: its gate pads are joined (L < 0.26 um), so its gates must be one net, not {$gnets}"
            }
            foreach n $gnets {addnet gnetsrow $n}
            foreach n $snets {if {[lsearch $::bare $n] < 0} {addnet snetsrow $n}}
            set h [expr {max([dict get $m padtop], [dict get $m cy1]) - [dict get $m ybot]}]
            if {$h > $hmax} {set hmax $h}
            lappend items [list $cname $ox $m $gnets $snets]
        }
        # order the row's rails
        set x1 $x
        if {$x1 > $gx1} {set gx1 $x1}
        set gnetsrow [lsort -command railcmp $gnetsrow]
        set snetsrow [lsort -command railcmp $snetsrow]
        # diffusion bottom line: the top gate rail's top edge at ytop
        set yb [g [expr {$ytop - $RW/2 - ([llength $gnetsrow] - 1) * $RP - $GG - $hmax}]]
        set yg0 [expr {$yb + $hmax + $GG}]
        # place the islands and wire each gate up and each strip down to its rail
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
                span gspan $n $xg
            }
            array unset lastpad
            foreach sxp [dict get $m strips] n $snets {
                if {[lsearch $::bare $n] >= 0} continue
                set xs [expr {$ox + $sxp}]
                set y [g [expr {$yb - $SG - [lsearch $snetsrow $n] * $RP}]]
                rect m1 [expr {$xs - 0.115}] [expr {$yb + 0.1}] [expr {$xs + 0.115}] $y
                via1_at $xs $y
                span sspan $n $xs
                # two strips of one net on one rail closer than a pad and m1's spacing (a short
                # island's end strips): join their pads, which would leave a notch
                if {[info exists lastpad($y)] && $xs - $lastpad($y) < 0.32 + 0.14} {
                    rect m1 $lastpad($y) [expr {$y - 0.16}] $xs [expr {$y + 0.16}]
                }
                set lastpad($y) $xs
            }
        }
        # record the row's rails and step down to the next row
        set k 0
        foreach n $gnetsrow {lappend grails [list $n [g [expr {$yg0 + $k * $RP}]] {*}[railspan gspan $n $cx $x1 $ringnet]]; incr k}
        set k 0
        foreach n $snetsrow {lappend grails [list $n [g [expr {$yb - $SG - $k * $RP}]] {*}[railspan sspan $n $cx $x1 $ringnet]]; incr k}
        set ytop [expr {$yb - $SG - ([llength $snetsrow] - 1) * $RP - $RW/2 - $ROWGAP}]
    }
    # draw the ring on its centre line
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
    # carry the ring net's rails over the ring's sides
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
    # keep 1.5 um from every other group
    foreach o [array names RINGS] {
        foreach {ox0 oy0 ox1 oy1} $RINGS($o) break
        if {$rx0 < $ox1 + 1.5 && $rx1 > $ox0 - 1.5 && $ry0 < $oy1 + 1.5 && $ry1 > $oy0 - 1.5} {
            die "group $gname comes within 1.5 um of group $o"
        }
    }
    set RINGS($gname) [list $rx0 $ry0 $rx1 $ry1 $ringnet]
    puts [format "group %-3s ring %7.2f %7.2f %7.2f %7.2f" $gname $rx0 $ry0 $rx1 $ry1]
}

# ---- draw the capacitors -------------------------------------------------------------------------
# one cell, drawn by the kit's procedure and measured: the bottom plate's m3 box and the top plate
# (its via3 field under the m4 top plate)
if {[llength $capplan] > 0} {
    set mimcell ${cell}_mim
    load $mimcell -silent
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w 22.2
    dict set p l 22.2
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    foreach t {m3 mimcc} {
        box values -1000000 -1000000 1000000 1000000
        select clear
        select area $t
        set mb($t) [lmap v [select bbox] {i2um $v}]
    }
    select clear
    save $mimcell
    load $cell -silent
    foreach c $capplan {
        foreach {cn xs ys} $c break
        set k [lsearch -exact $caps $cn]
        if {$k < 0 || $k % 3 != 0} {die "capacitor $cn is not in the table"}
        foreach {ctop cbot} [lrange $caps [expr {$k + 1}] [expr {$k + 2}]] break
        set x0 [g [resolve $xs]]
        set y1 [g [resolve $ys]]
        set ox [g [expr {$x0 - [lindex $mb(m3) 0]}]]
        set oy [g [expr {$y1 - [lindex $mb(m3) 3]}]]
        boxum $ox $oy $ox $oy
        getcell $mimcell child 0 0
        set b [list [expr {$ox + [lindex $mb(m3) 0]}] [expr {$oy + [lindex $mb(m3) 1]}] [expr {$ox + [lindex $mb(m3) 2]}] [expr {$oy + [lindex $mb(m3) 3]}]]
        set t [list [expr {$ox + [lindex $mb(mimcc) 0]}] [expr {$oy + [lindex $mb(mimcc) 1]}] [expr {$ox + [lindex $mb(mimcc) 2]}] [expr {$oy + [lindex $mb(mimcc) 3]}]]
        foreach o [array names RINGS] {
            foreach {ox0 oy0 ox1 oy1} $RINGS($o) break
            if {[lindex $b 0] < $ox1 + 1.5 && [lindex $b 2] > $ox0 - 1.5 && [lindex $b 1] < $oy1 + 1.5 && [lindex $b 3] > $oy0 - 1.5} {
                die "capacitor $cn comes within 1.5 um of $o"
            }
        }
        set RINGS($cn) [concat $b [list {}]]
        set CAPS($cn) [list $ctop $cbot $b $t]
        puts [format "cap   %-3s m3   %7.2f %7.2f %7.2f %7.2f" $cn {*}$b]
    }

}

proc xres {xs what} {
    if {[regexp {^(\w+)\.([lr])([+-][0-9.]+)?$} $xs - rg side off]} {
        if {![info exists ::RINGS($rg)]} {die "$what: no group $rg"}
        set x [lindex $::RINGS($rg) [expr {$side eq "l" ? 0 : 2}]]
        if {$off ne ""} {set x [expr {$x + $off}]}
    } elseif {[string is double -strict $xs]} {set x $xs} else {die "$what: X $xs?"}
    return [g $x]
}
# ---- draw the trunks -----------------------------------------------------------------------------
set TRK {}
foreach t $trunks {
    foreach {n xs groups w} $t break
    if {$w eq ""} {set w $TW}
    set x [xres $xs "trunk $n"]
    set ys {}
    set ylo {}
    foreach cn $groups {
        if {![info exists CAPS($cn)]} continue
        foreach {ctop cbot b t} $CAPS($cn) break
        if {$n eq $cbot} {
            # run on into the bottom plate's m3
            if {$x - $w/2 < [lindex $b 0] || $x + $w/2 > [lindex $b 2]} {die "trunk $n at $x misses $cn's bottom plate"}
            lappend ylo [expr {[lindex $b 3] - 1.0}]
        } elseif {$n eq $ctop} {
            # stop 1.3 um above the bottom plate (1.5 um from the capm; capm.11: 1.34); via3 and an m4
            # stub down onto the top plate
            if {$x - 0.5 < [lindex $t 0] || $x + 0.5 > [lindex $t 2]} {die "trunk $n at $x misses $cn's top plate"}
            set yv [expr {[lindex $b 3] + 1.55}]
            rect via3 [expr {$x - 0.16}] [expr {$yv - 0.16}] [expr {$x + 0.16}] [expr {$yv + 0.16}]
            rect m4 [expr {$x - 0.2}] [expr {[lindex $t 3] - 1.0}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
            lappend ylo [expr {$yv - 0.25}]
        } else {die "trunk $n: capacitor $cn has no plate on $n"}
    }
    # draw the net's rails out to the trunk, a via2 on each
    for {set i 0} {$i < [llength $RAILS]} {incr i} {
        foreach {rg rn x0 x1 y} [lindex $RAILS $i] break
        if {$rn ne $n || [lsearch $groups $rg] < 0} continue
        if {$x - 0.2 < $x0} {set x0 [expr {$x - 0.3}]}
        if {$x + 0.2 > $x1} {set x1 [expr {$x + 0.3}]}
        lset RAILS $i [list $rg $rn $x0 $x1 $y]
        lappend ys $y
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    if {[llength $ys] + [llength $ylo] < 1} {die "trunk $n at $x finds only [llength $ys] rails and [llength $ylo] plates of $n in $groups"}
    if {[llength $ys] > 0} {
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
    } else {
        set y0 [tcl::mathfunc::min {*}$ylo]
        set y1 [expr {$y0 + 1.0}]
    }
    foreach yl $ylo {if {$yl < $y0} {set y0 $yl}}
    lappend TRK [list $n [expr {$x - $w/2}] [expr {$x + $w/2}] $y0 $y1]
}
# join trunks by m4 straps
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
# add the pins of their own
foreach pn $pins {
    foreach {n xs y} $pn break
    set x [xres $xs "pin $n"]
    lappend TRK [list $n [expr {$x - 0.2}] [expr {$x + 0.2}] [expr {$y - 0.6}] [expr {$y + 0.6}]]
}
# keep trunks of other nets 1.2 um from a bottom plate
foreach {cn cv} [array get CAPS] {
    foreach {ctop cbot b t} $cv break
    foreach {bx0 by0 bx1 by1} $b break
    foreach tr $TRK {
        foreach {n x0 x1 y0 y1} $tr break
        if {$n ne $cbot && $x0 < $bx1 + 1.2 && $x1 > $bx0 - 1.2 && $y0 < $by1 + 1.2 && $y1 > $by0 - 1.2} {
            die "trunk $n at [expr {($x0 + $x1) / 2}] comes within 1.2 um of $cn's bottom plate"
        }
    }
}
# check the trunks' spacing and draw them
for {set i 0} {$i < [llength $TRK]} {incr i} {
    foreach {n x0 x1 y0 y1} [lindex $TRK $i] break
    for {set j [expr {$i + 1}]} {$j < [llength $TRK]} {incr j} {
        foreach {on ox0 ox1 oy0 oy1} [lindex $TRK $j] break
        if {$on ne $n && $x0 < $ox1 + 0.299 && $x1 > $ox0 - 0.299 && $y0 < $oy1 + 0.299 && $y1 > $oy0 - 0.299} {
            die "trunk $n at [expr {($x0 + $x1) / 2}] collides with trunk $on"
        }
    }
    rect m3 $x0 $y0 $x1 $y1
}
# draw the rails, after the trunks drew them out; no two nets may touch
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

# ---- label the ports on the trunks' top ends -----------------------------------------------------
foreach p $ports {
    set t [lsearch -inline -index 0 $TRK $p]
    if {$t eq ""} {puts stderr "$cell.tcl: port $p has no trunk to carry its label"; continue}
    foreach {tn tx0 tx1 ty0 ty1} $t break
    set x [expr {($tx0 + $tx1) / 2}]
    boxum $x [expr {$ty1 - 0.25}] $x [expr {$ty1 - 0.25}]
    label $p c m3
}

# print the block's size, run the full DRC if asked, write the layout
select top cell
set bb [select bbox]
puts [format "$cell: %.2f x %.2f um" [i2um [expr {[lindex $bb 2] - [lindex $bb 0]}]] [i2um [expr {[lindex $bb 3] - [lindex $bb 1]}]]]
if {[info exists ::env(LAYOUT_DRC)]} {
    drc style drc(full)
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {puts "DRC: $why ([llength $boxes])"; if {[info exists ::env(LAYOUT_DRCBOX)]} {foreach bx $boxes {puts "   [lmap v $bx {i2um $v}]"}}}
}
save $cell
gds write $cell.gds
quit -noprompt
