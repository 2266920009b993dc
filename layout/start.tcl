# Layout start-up shared by the block scripts (layout/draw.tcl sources it; so does layout/int_caps.tcl,
# which draws its own block): the grid and box helpers, an empty output folder for the block, Magic's
# internal unit checked. Needs cell and outdir set.

# ---- define the grid and box helpers -------------------------------------------------------------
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
proc die {msg} {puts stderr "$::cell.tcl: $msg"; exit 1}

# start from nothing: Magic would read an older CELL.mag and paint over it (this block's own files
# only: the other blocks' lie beside them)
file mkdir $outdir
foreach f [glob -nocomplain -directory $outdir $cell.mag ${cell}_*.mag $cell.gds] {file delete $f}
cd $outdir
drc off
snap internal
# measure Magic's internal unit
box values 0 0 0 0
box width 1um
set ::ISC [expr {1.0 / [lindex [box values] 2]}]   ;# um per internal unit
if {abs($::ISC - 0.005) > 1e-9} {die "internal unit is $::ISC um, not 0.005"}
proc i2um {v} {return [expr {$v * $::ISC}]}
