# tgate layout: the transmission-gate switch by script

# name the block and its output folder (LAYOUT_OUT overrides it)
set cell tgate
set outdir build/layout
if {[info exists ::env(LAYOUT_OUT)]} {set outdir $::env(LAYOUT_OUT)}

# ---- list the devices (xschem/tgate.sch; the reasons for the sizes are there) --------------------
#   name   kind     W      L     nf  dnf drain  gate   source body
set devices {
    M1     nfetlvt  1.2    0.15  2   2   b      en     a      vss
    M2     pfetlvt  1.68   0.35  1   1   b      en_b   a      vdd
}
set ports {a b en en_b vdd vss}

# ---- plan the groups (layout/ota_cfc.tcl explains the tables) --------------------------------------
# M1's two fingers share their drain strip, on b (the held side: half the junction there, as the
# schematic says). Each device has a dummy island beside it with every terminal on its ring's net:
# LVS drops it, and it gives the ring net a rail that the supply trunk takes.
set floorplan {
    {P nwell vdd 0 0 {
        {{- {- M2} vdd} {A {A M2}}}
    }}
    {N ptap vss 0 below:P:2.5 {
        {{- {- M1} vss} {AA {A M1}}}
    }}
}

# Join each net's rails by trunks (m3): {NET X GROUPS ?WIDTH?}; the first trunk of a port carries its label.
# a and b apart (the gate trunks between them, a supply rail between their rails): what couples a
# to b bypasses the open switch onto the held node
set trunks {
    {vdd   P.l+0.35  P  0.5}
    {vss   N.l+0.35  N  0.5}
    {a     P.r-2.2   {P N}}
    {en    P.r-1.5   N}
    {en_b  P.r-0.8   P}
    {b     P.r-0.1   {P N}}
}
set railorder {a * b}

# ---- draw the block (layout/draw.tcl) ------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
