# int_caps layout: the integrator's capacitor array by script (hand-written)
#
# A block of capacitors only, so it is drawn here and not by layout/draw.tcl, whose rows, rails and m3
# trunks serve transistors: an m3 trunk can't reach a unit with other units all round it (m3 is the
# bottom plates' own layer). Kept from draw.tcl: its conventions (the block's tables first, then the
# drawing; the kit's device procedure for every capacitor, one cell a size, placed by its origin; the
# kit's p-tap guard ring; the output folder, the old files deleted first; LAYOUT_DRC=1 and
# LAYOUT_DRCBOX=1 print Magic's full DRC; the size line that the Makefile reads) and its start-up
# (layout/start.tcl: the small procedures, the output folder, the unit), which both source.
#
# Plan: 3 x 3 units, Cs in the middle, the four Ci on the diagonals, dummies on the rest and round the
# edge; top plates on csr and sum:
#
#      e e e e e        S  Cs  (top plate csr, bottom plate csl)
#      e I d I e        I  Ci  (top plate sum, bottom plate vout), four units in parallel
#      e d S d e        d  dummy unit, the same cell as S and I
#      e I d I e        e  edge dummy: as long as a unit, DW um across (corners DW x DW)
#      e e e e e
#
# Every unit then has a capacitor plate beyond each of its four edges (1.2 um across, 1.6 um down), as
# in the middle, so the outer units' capm and met3 are etched and polished as the inner ones are. The
# edge dummies need only a few um of width for that, not a unit's 22 um: DW = 5 um keeps the block at
# 9,516 um2 instead of about 15,600 with a full ring.
# Dummies have both plates on vss (met4 over the whole dummy joins its top plate to the bottom plate's
# via3 strip): shorted, so LVS drops them (signoff's compare drops a device whose ends are one net), and
# grounded, so they shield. Each S or I unit has dummies on all four sides: no plate of a driven net
# (csl, vout) lies beside a plate of a held net (csr, sum) except corner to corner across the diagonals.
#
# Layers (the plates themselves shield the two kinds of net from each other):
#   met2  below   csl and vout: via2 onto the bottom plate's met3 in the margin right of the capm
#                 (the capm ends 1.66 um short of the met3's right side, where the kit's via3 strip is)
#   met3          bottom plates (the kit's)
#   met4          top plates (the kit's); dummies wholly covered, joined to each other and to a frame
#                 over the p-tap ring (vss)
#   met5  above   csr and sum: a via4 just above each top plate, on a met4 stub from the plate (Magic
#                 stacks no via on the kit's capm contact, which fills the top plate)
# csr leaves at the top, sum (a U joining the four Ci) at the bottom; vout (a U under the Ci) at the
# top, csl at the bottom. A driven line and a held line cross only under and over a dummy, or over a
# gap beside a Ci's own margin (sum to vout, 0.67 fF extracted: a ratio error of 0.016%).
# The p-tap ring (the kit's subconn_guard_draw) makes the substrate under the bottom plates vss, so
# the extracted bottom-plate loads land on vss; via stacks join the ring to the met4 frame.
# Ports are labelled at the lines' ends outside the ring: csr, sum on met5; csl, vout on met2; vss on
# the met4 frame.

# name the block and its output folder (LAYOUT_OUT overrides it)
set cell int_caps
set outdir build/layout
if {[info exists ::env(LAYOUT_OUT)]} {set outdir $::env(LAYOUT_OUT)}

# ---- the units (xschem/int_caps.sch; cap_mim_m3_1, w = l = 22.2 um, 1 pF) ------------------------
set UW 22.2        ;# unit capm side (um)
set DW 5.0         ;# edge dummies' capm width across the edge
set GAPX 1.2       ;# met3 to met3 between columns (capm.2b: 1.2 between bottom plates; capm.11)
set GAPY 1.6       ;# between rows: room above each plate for its top plate's via4 (below)
# the middle 3 x 3, top row first: S Cs, I Ci, d dummy
set plan {
    {I d I}
    {d S d}
    {I d I}
}
# plate nets of each letter: top (capm, met4), bottom (met3)
set nets {S {csr csl} I {sum vout} d {vss vss}}
set ports {csl csr sum vout vss}
set RING 3.0       ;# p-tap ring's centre line beyond the edge dummies' met3
set FRAME 3.6      ;# met4 frame's outer edge beyond the edge dummies' met3
set OUT 1.5        ;# port lines' ends beyond the frame

# ---- the helpers, the output folder and the unit (layout/start.tcl, as draw.tcl has them) --------
source [file join [file dirname [info script]] start.tcl]

# ---- draw each capacitor size once with the kit's procedure and measure it -----------------------
# M(name) = {m3 box} {capm box} {mimcc box} relative to the cell's origin
proc mim_cell {name w l} {
    load $name -silent
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    set r {}
    foreach t {m3 mimcap mimcc} {
        box values -1000000 -1000000 1000000 1000000
        select clear
        select area $t
        lappend r [lmap v [select bbox] {i2um $v}]
    }
    select clear
    save $name
    set ::M($name) $r
}
mim_cell ${cell}_unit $UW $UW
mim_cell ${cell}_edgeh $UW $DW
mim_cell ${cell}_edgev $DW $UW
mim_cell ${cell}_corner $DW $DW

# ---- place them: columns and rows of met3 boxes, the edge dummies round the middle ---------------
proc size {name k} {
    set b [lindex $::M($name) 0]
    return [expr {[lindex $b [expr {$k + 2}]] - [lindex $b $k]}]
}
set colw [list [size ${cell}_edgev 0] {*}[lrepeat 3 [size ${cell}_unit 0]] [size ${cell}_edgev 0]]
set rowh [list [size ${cell}_edgeh 1] {*}[lrepeat 3 [size ${cell}_unit 1]] [size ${cell}_edgeh 1]]
# met3 left edges (x from 0 rightwards) and top edges (y from 0 downwards)
set XL {}; set x 0
foreach w $colw {lappend XL $x; set x [expr {$x + $w + $GAPX}]}
set XR [expr {$x - $GAPX}]
set YT {}; set y 0
foreach h $rowh {lappend YT $y; set y [expr {$y - $h - $GAPY}]}
set YB [expr {$y + $GAPY}]

load $cell -silent
set PLACED {}
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        set edge [expr {$r == 0 || $r == 4 || $c == 0 || $c == 4}]
        if {$edge} {
            if {($r == 0 || $r == 4) && ($c == 0 || $c == 4)} {set cn ${cell}_corner} elseif {$r == 0 || $r == 4} {set cn ${cell}_edgeh} else {set cn ${cell}_edgev}
            set kind e
        } else {
            set cn ${cell}_unit
            set kind [lindex $plan [expr {$r - 1}] [expr {$c - 1}]]
        }
        foreach {m3 cap cc} $M($cn) break
        # origin so that the met3 box's upper left corner lands on (XL, YT)
        set ox [g [expr {[lindex $XL $c] - [lindex $m3 0]}]]
        set oy [g [expr {[lindex $YT $r] - [lindex $m3 3]}]]
        boxum $ox $oy $ox $oy
        getcell $cn child 0 0
        set sh {}
        foreach b [list $m3 $cap $cc] {lappend sh [list [expr {$ox + [lindex $b 0]}] [expr {$oy + [lindex $b 1]}] [expr {$ox + [lindex $b 2]}] [expr {$oy + [lindex $b 3]}]]}
        set U($r,$c) [list $kind {*}$sh]
    }
}
# count the capacitors of each net pair against the schematic (1 Cs, 4 Ci)
set ns 0; set ni 0
foreach k [array names U] {
    switch [lindex $U($k) 0] {S {incr ns} I {incr ni}}
}
if {$ns != 1 || $ni != 4} {die "the plan holds $ns Cs and $ni Ci units, not 1 and 4"}

# ---- dummies: met4 over each whole dummy (its top plate joined to its via3 strip, so shorted) ----
# the edge dummies and the gaps between them lie under one met4 frame, which reaches FRAME um beyond
# them over the p-tap ring; each middle dummy joins the frame by a met4 bridge over its gap
set fx0 [expr {-$FRAME}]; set fx1 [expr {$XR + $FRAME}]
set fy1 $FRAME;           set fy0 [expr {$YB - $FRAME}]
# the frame's inner edge is the edge dummies' inner met3 edge
set ex0 [expr {[lindex $XL 0] + [lindex $colw 0]}]
set ex1 [lindex $XL 4]
set ey1 [expr {[lindex $YT 0] - [lindex $rowh 0]}]
set ey0 [lindex $YT 4]
rect m4 $fx0 $ey1 $fx1 $fy1
rect m4 $fx0 $fy0 $fx1 $ey0
rect m4 $fx0 $ey0 $ex0 $ey1
rect m4 $ex1 $ey0 $fx1 $ey1
for {set r 1} {$r <= 3} {incr r} {
    for {set c 1} {$c <= 3} {incr c} {
        foreach {kind m3 cap cc} $U($r,$c) break
        if {$kind ne "d"} continue
        foreach {x0 y0 x1 y1} $m3 break
        rect m4 $x0 $y0 $x1 $y1
        # bridge to the frame on the side where the dummy meets the edge row or column
        if {$r == 1} {rect m4 $x0 $y1 $x1 $ey1}
        if {$r == 3} {rect m4 $x0 $ey0 $x1 $y0}
        if {$c == 1} {rect m4 $ex0 $y0 $x0 $y1}
        if {$c == 3} {rect m4 $x1 $y0 $ex1 $y1}
        if {$r == 2 && $c == 2} {die "a dummy in the middle has no path to the frame"}
    }
}

# ---- the p-tap ring and its via stacks up to the met4 frame --------------------------------------
set rx0 [g [expr {-$RING}]]; set rx1 [g [expr {$XR + $RING}]]
set ry1 [g $RING];           set ry0 [g [expr {$YB - $RING}]]
boxum $rx0 $ry0 $rx1 $ry1
sky130::subconn_guard_draw
foreach xr [list $rx0 $rx1] {
    rect mcon [expr {$xr - 0.085}] [expr {$ry0 + 0.4}] [expr {$xr + 0.085}] [expr {$ry1 - 0.4}]
    rect m1 [expr {$xr - 0.16}] [expr {$ry0 + 0.3}] [expr {$xr + 0.16}] [expr {$ry1 - 0.3}]
}
foreach yr [list $ry0 $ry1] {
    rect mcon [expr {$rx0 + 0.4}] [expr {$yr - 0.085}] [expr {$rx1 - 0.4}] [expr {$yr + 0.085}]
    rect m1 [expr {$rx0 + 0.3}] [expr {$yr - 0.16}] [expr {$rx1 - 0.3}] [expr {$yr + 0.16}]
}
proc stack {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# on the left and right sides, clear of the port lines (which cross the top and bottom sides)
foreach xr [list $rx0 $rx1] {
    foreach yf {0.1 0.5 0.9} {stack $xr [g [expr {$ry0 + 1.0 + $yf * ($ry1 - $ry0 - 2.0)}]]}
}

# ---- the plates' nets: met2 below, met5 above ----------------------------------------------------
set V2X 0.53       ;# via2 column's centre right of the capm (capm.8: via2 0.1 from the capm)
set M2W 0.5        ;# met2 line width
set M5W 2.0        ;# met5 line width (met5.1: 1.6)
# the connection points of unit (r,c): bottom (via2 column) and top (via4) centres
proc bot_at {r c} {
    foreach {kind m3 cap cc} $::U($r,$c) break
    return [list [g [expr {[lindex $cap 2] + $::V2X}]] [g [expr {([lindex $cap 1] + [lindex $cap 3]) / 2}]]]
}
# the top plate's via4 sits just above the plate, clear of the capm contact (mimcc, which Magic
# can't stack a via under or over) and 0.4 um from the met4 of the dummy above; a met4 stub joins it
# to the top plate, as draw.tcl's stubs do
proc top_at {r c} {
    foreach {kind m3 cap cc} $::U($r,$c) break
    return [list [g [expr {([lindex $cc 0] + [lindex $cc 2]) / 2}]] [g [expr {[lindex $cap 3] + 0.7}]]]
}
# a line of width w on layer from (x0,y0) to (x1,y1), horizontal or vertical, square ends reaching w/2 beyond
proc line {layer w x0 y0 x1 y1} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x0,$x1) - $h}] [expr {min($y0,$y1) - $h}] [expr {max($x0,$x1) + $h}] [expr {max($y0,$y1) + $h}]
}
# every S and I unit: a via2 column down to met2 and a via4 up to met5
for {set r 1} {$r <= 3} {incr r} {
    for {set c 1} {$c <= 3} {incr c} {
        set kind [lindex $U($r,$c) 0]
        if {$kind eq "d"} continue
        foreach {bx by} [bot_at $r $c] break
        foreach dy {-8 -4 0 4 8} {
            rect via2 [expr {$bx - 0.14}] [expr {$by + $dy - 0.14}] [expr {$bx + 0.14}] [expr {$by + $dy + 0.14}]
        }
        line m2 $M2W $bx [expr {$by - 8}] $bx [expr {$by + 8}]
        foreach {tx ty} [top_at $r $c] break
        foreach {kind m3 cap cc} $U($r,$c) break
        rect m4 [expr {$tx - 0.59}] [expr {[lindex $cc 3] - 0.1}] [expr {$tx + 0.59}] [expr {$ty + 0.59}]
        rect via4 [expr {$tx - 0.59}] [expr {$ty - 0.59}] [expr {$tx + 0.59}] [expr {$ty + 0.59}]
        line m5 $M5W $tx $ty $tx $ty
    }
}
set ytop [expr {$fy1 + $OUT}]
set ybot [expr {$fy0 - $OUT}]
# the port lines' ends: {net layer width x y}, labelled below
set ENDS {}
# csr (met5): Cs straight up, over the dummy above it
foreach {tx ty} [top_at 2 2] break
line m5 $M5W $tx $ty $tx $ytop
lappend ENDS [list csr m5 $tx $ytop]
# sum (met5): a U over the Ci, down the left and right columns (over the dummies between them), across
# the bottom row (over the dummy there), then straight down
foreach {ax ay} [top_at 1 1] break
foreach {bx by} [top_at 3 1] break
foreach {cx cy} [top_at 1 3] break
foreach {dx dy} [top_at 3 3] break
set yc [g [expr {([lindex $U(3,1) 2 1] + [lindex $U(3,1) 2 3]) / 2}]]
line m5 $M5W $ax $ay $bx $yc
line m5 $M5W $cx $cy $dx $yc
line m5 $M5W $bx $yc $dx $yc
foreach {mx my} [top_at 3 2] break
line m5 $M5W $mx $yc $mx $ybot
lappend ENDS [list sum m5 $mx $ybot]
# csl (met2): Cs straight down, under the dummy below it
foreach {sx sy} [bot_at 2 2] break
line m2 $M2W $sx $sy $sx $ybot
lappend ENDS [list csl m2 $sx $ybot]
# vout (met2): a U under the Ci, up the left and right columns, across under the top edge dummies,
# then straight up
foreach {ax ay} [bot_at 1 1] break
foreach {bx by} [bot_at 3 1] break
foreach {cx cy} [bot_at 1 3] break
foreach {dx dy} [bot_at 3 3] break
set yu [g [expr {([lindex $YT 0] + $ey1) / 2}]]
line m2 $M2W $ax $by $ax $yu
line m2 $M2W $cx $dy $cx $yu
line m2 $M2W $ax $yu $cx $yu
foreach {ux uy} [bot_at 1 2] break
line m2 $M2W $ux $yu $ux $ytop
lappend ENDS [list vout m2 $ux $ytop]

# ---- label the ports -----------------------------------------------------------------------------
foreach e $ENDS {
    foreach {n layer x y} $e break
    boxum $x [expr {$y - 0.1}] $x [expr {$y - 0.1}]
    label $n c $layer
}
# vss on the frame's upper left corner, clear of the via stacks
boxum [expr {$fx0 + 0.3}] [expr {$fy1 - 0.3}] [expr {$fx0 + 0.3}] [expr {$fy1 - 0.3}]
label vss c m4
foreach p $ports {
    if {$p ne "vss" && [lsearch -index 0 $ENDS $p] < 0} {die "port $p has no line to carry its label"}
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
