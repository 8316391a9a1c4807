# guetra_stage8.tcl: draws the GUETRA weight-8 stage (spice/guetra_stage8.spice) in Magic and
# writes build/layout/guetra_stage8.gds.  Run from the project's root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/guetra_stage8.tcl
# Floorplan: one row on one VSS rail. On the left the line row: the dummy driver unit, 8 unit cells and
# the dummy load unit, ten alike, abutted, one orientation (guetra_unit.tcl). On the right the logic
# block: residue generator (with its a path's two unit cells where its SPICE calls them), the stage's
# kit glue, triggers (an NMOS row on the VSS rail, a channel of m1 tracks for the short nets, a PMOS
# row under a VDD rail, a second channel over that rail for the nets over 20 um; guetra_lib.tcl).
# docs/notes-layout.md has the floorplan and its figures.
set ROOT [pwd]
set ST $ROOT/spice
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
source $ROOT/layout/guetra_lib.tcl
source $ROOT/layout/guetra_unit.tcl
file mkdir $ROOT/build/layout
cd $ROOT/build/layout
# start from nothing: no .mag of an earlier run is read back
foreach f [glob -nocomplain *.mag] { file delete $f }

# ---- the devices of the stage, less its line, from the SPICE ----
# In the order: residue generator (guetra_resgen), the stage's kit glue, triggers (guetra_trig): the
# residue generator's outputs meet the triggers' inputs across the glue, and its s and dd latches sit
# next to the line's taps at the block's left end. The residue generator's guetra_unit calls (XRU, XRL)
# stay in its list and are placed as unit cells (unit_in_block, guetra_unit.tcl).
set part(trig) {}; set part(glue) {}; set part(resgen) {}
foreach d [spice_devices $ST/guetra_stage8.spice guetra_stage8 {} ""] {
    lassign $d kind name nets params
    if {$kind ne "sub"} { lappend part(glue) $d; continue }
    array set p $params
    if {$p(model) eq "guetra_line8"} continue
    set f [open $ST/$p(model).spice]; set t [read $f]; close $f
    regexp "\\.subckt $p(model) (\[^\\n\]*)" $t -> ports
    set map {}
    foreach a [regexp -all -inline {\S+} $ports] b $nets { lappend map $a $b }
    set part([string range $p(model) 7 end]) [spice_devices $ST/$p(model).spice $p(model) $map "${name}_"]
}
set devs [concat $part(resgen) $part(glue) $part(trig)]

# ---- the unit cell (guetra_unit.tcl) ----
draw_unit

# ---- top cell ----
load guetra_stage8 -force
set PORTS {din bin clr kin dout bout kout z e idle vbn vbp VDD VSS}
set ext {din bin clr kin dout bout kout z e idle s dd clri}
# the line row stands left of the logic block on the same VSS rail; its taps reach the block's
# first tracks in the 3.2 um between them: clri (drop at -2.4), s (-1.6), dd (from inside the load unit)
set XL0 [expr {- 10 * $UNIT_W - 3.2}]
set XR0 $XL0
set XLOAD [expr {$XR0 + 9 * $UNIT_W}]
set XEND [expr {$XLOAD + $UNIT_W}]
set XC [expr {$XEND + 0.8}]
set XS [expr {$XEND + 1.6}]
set XV [expr {$XEND + 2.4}]
set XDD [expr {$XLOAD + $UNIT_TAPX}]
lassign [logic_block $devs $ext [list dd [expr {$XDD}] clri [expr {$XC}] s [expr {$XS}]] 0] LX LTOP

# ---- the line row: driver unit, u1..u8, load unit, abutted, one orientation ----
set RY 0
# getcell puts the cell's FIXED_BBOX (its origin: guetra_unit.tcl) at the box
proc place_cell {name x y id} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $name
    identify $id
}
place_cell guetra_unit $XR0 $RY xdrv
for {set i 1} {$i <= 8} {incr i} {
    place_cell guetra_unit [expr {$XR0 + $i * $UNIT_W}] $RY xu$i
}
place_cell guetra_unit $XLOAD $RY xld

# bias and clear lines along the row on m3, over the units only:
# vbp under the NMOS row, vbn under the VSS rail, clr over the VDD rail (guetra_unit.tcl); they start
# 1.5 um into the driver unit, clear of s's m3 riser at its input tap
set XB0 [expr {$XR0 + 1.5}]
set YVBP [expr {$RY + $YIN}]
set YVBN [expr {$RY + $YVBN}]
set YCLR [expr {$RY + $YVDD}]
r m3 $XB0 [expr {$YVBP - 0.165}] [expr {$XEND - 0.1}] [expr {$YVBP + 0.165}]
r m3 $XB0 [expr {$YVBN - 0.165}] [expr {$XEND - 0.1}] [expr {$YVBN + 0.165}]
r m3 $XB0 [expr {$YCLR - 0.165}] [expr {$XC + 0.165}] [expr {$YCLR + 0.165}]

# m3 -> m1 drop onto a logic track at x
proc drop_to_track {x y} {
    via23 $x $y
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
# clri: the clear line leaves the row's end and drops to its track
r m3 [expr {$XC - 0.165}] $TRACKY(clri) [expr {$XC + 0.165}] $YCLR
drop_to_track $XC $TRACKY(clri)
# dd: the load unit's input (m1 at y = YIN), up on m2 to its track
via12 $XDD [expr {$RY + $YIN}]
r m2 [expr {$XDD - 0.07}] [expr {$RY + $YIN}] [expr {$XDD + 0.07}] $TRACKY(dd)
via12 $XDD $TRACKY(dd)
# s: from the driver unit's input (m1 at y = YIN, tapped at UNIT_TAPX as dd is on the load unit) up on
# m3 over the row, along to the gap, down to its track (its long run on m4, 1.2 um over the VDD rail,
# far from vbn and vbp, which it would kick)
set YS [expr {$RY + $YVDD + 1.2}]
proc via34 {x y} {
    r m3 [expr {$x - 0.19}] [expr {$y - 0.22}] [expr {$x + 0.19}] [expr {$y + 0.22}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
set XSD [expr {$XR0 + $UNIT_TAPX}]
via12 $XSD [expr {$RY + $YIN}]
via23 $XSD [expr {$RY + $YIN}]
r m3 [expr {$XSD - 0.165}] [expr {$RY + $YIN}] [expr {$XSD + 0.165}] $YS
via34 $XSD $YS
r m4 $XSD [expr {$YS - 0.15}] $XS [expr {$YS + 0.15}]
via34 $XS $YS
r m3 [expr {$XS - 0.165}] $TRACKY(s) [expr {$XS + 0.165}] $YS
drop_to_track $XS $TRACKY(s)
# supplies: the VSS rails meet across the gap; the row's VDD rail runs into the gap and an m2 strap
# takes it up to the logic block's VDD rail
r m1 $XEND -0.24 0 0.24
r m1 $XEND [expr {$YVDD - 0.24}] [expr {$XV + 0.2}] [expr {$YVDD + 0.24}]
r m1 [expr {$XV - 0.2}] [expr {$LTOP - 0.24}] 0 [expr {$LTOP + 0.24}]
via12 $XV $YVDD
via12 $XV $LTOP
r m2 [expr {$XV - 0.07}] $YVDD [expr {$XV + 0.07}] $LTOP

# vbn and vbp to the residue generator's a-path unit cells in the logic block (BLOCKUNITS, placed by
# unit_in_block): vbn's line runs on from the row under the VSS rail; vbp leaves the row's line in the
# gap on m2, crosses under vbn and runs on m3 0.7 um below it (no swinging wire beside either), and
# rises on m2 to the vbp pad of the block's first unit; over the block's units vbp and vbn lie as over
# the line's. No clr line here: each unit's clr pad rises on its own column to clri's track (a clr
# line over them added 1.9 fF to clri and moved the timed unit's a by 0.01 fF)
if {[llength $BLOCKUNITS]} {
    set UX0 [lindex $BLOCKUNITS 0 0]
    set UX1 [expr {[lindex $BLOCKUNITS end 0] + $UNIT_W}]
    set YVBP2 [expr {$YVBN - 0.70}]
    set XVP [expr {$XEND + 0.4}]
    r m3 [expr {$XEND - 0.2}] [expr {$YVBN - 0.165}] [expr {$UX1 - 0.1}] [expr {$YVBN + 0.165}]
    r m3 [expr {$XEND - 0.2}] [expr {$YVBP - 0.165}] [expr {$XVP + 0.165}] [expr {$YVBP + 0.165}]
    via23 $XVP $YVBP
    r m2 [expr {$XVP - 0.07}] $YVBP2 [expr {$XVP + 0.07}] $YVBP
    via23 $XVP $YVBP2
    set XVR [expr {$UX0 + $UNIT_VBPX}]
    r m3 $XVP [expr {$YVBP2 - 0.165}] $XVR [expr {$YVBP2 + 0.165}]
    via23 $XVR $YVBP2
    r m2 [expr {$XVR - 0.07}] $YVBP2 [expr {$XVR + 0.07}] $YVBP
    r m3 [expr {$UX0 + 1.5}] [expr {$YVBP - 0.165}] [expr {$UX1 - 0.1}] [expr {$YVBP + 0.165}]
}

# ---- ports and probe labels, in the top cell, on metal ----
set k 0
foreach pn {din bin clr kin dout bout kout z e idle} {
    incr k
    lab $pn m1 [lindex $TRACKX($pn) 0] $TRACKY($pn) $k
}
lab vbn m3 [expr {$XEND - 0.5}] $YVBN 11
lab vbp m3 [expr {$XEND - 0.5}] $YVBP 12
lab VDD m1 [expr {$LX - 0.5}] $LTOP 13
lab VSS m1 [expr {$LX - 0.5}] 0 14
foreach pn {s dd a b f clri} { lab $pn m1 [lindex $TRACKX($pn) 0] $TRACKY($pn) }

save guetra_stage8
select top cell
puts "guetra_stage8: [box values] (internal units of 5 nm)"
gds write $ROOT/build/layout/guetra_stage8.gds
