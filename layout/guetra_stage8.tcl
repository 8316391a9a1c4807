# guetra_stage8.tcl: draws the GUETRA weight-8 stage (spice/guetra_stage8.spice) in Magic and
# writes build/layout/guetra_stage8.gds.  Run from the project's root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/guetra_stage8.tcl
# The script is the floorplan written out; it reads no SPICE. Left to right, on one VSS rail (y = 0):
#   XRL | load u8 u7 ... u1 drv | residue generator (guetra_rgen) | the stage's glue | triggers (guetra_trig)
# - The line row: the 8-unit line with its dummy driver and dummy load, ten unit cells alike, abutted, in
#   one orientation (mirrored: a unit's input enters its right edge), so the line's input s meets the
#   residue generator's left edge and its output dd is taken at the far end, in the load unit.
# - XRL, the residue generator's copy of the line's load unit, stands at that far end, 1.0 um beyond the
#   load unit: the a path's ay (the output of XRU, the driver's copy inside guetra_rgen) runs beside dd on
#   m4 over the row to it, so ay and dd carry alike wiring, as s and ax do (both a few um).
# - The logic block, two rows level with the line row (VSS 0, VDD 3.53, VSS 7.06): the residue generator
#   (layout/guetra_resgen.tcl), the stage's kit glue in row 0 (the clear OR, the kill OR and the idle
#   sense), the triggers (layout/guetra_trig.tcl). a, b, pos and neg cross the glue on m3 lanes.
# - Bias and clear lines on m3 along the row, as the unit cell expects (guetra_unit.tcl): vbn at y = -0.80,
#   vbp at 0 (over the VSS rail), the internal clear clrb (active low) at 7.06; they run on into guetra_rgen
#   over XRU.
# - Long runs on m4 over the row, above the cells (y over 8): ay and dd, s with the stub that gives ax
#   the same wire, and z; e runs on m4 under the row (y = -2.20) from the triggers to the idle sense.
#   docs/notes-layout.md has the floorplan and its figures.
set ROOT [pwd]
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
source $ROOT/layout/guetra_lib.tcl
source $ROOT/layout/guetra_unit.tcl
source $ROOT/layout/guetra_resgen.tcl
source $ROOT/layout/guetra_trig.tcl
file mkdir $ROOT/build/layout
cd $ROOT/build/layout
# start from nothing: no .mag of an earlier run is read back
foreach f [glob -nocomplain *.mag] { file delete $f }

draw_unit
draw_resgen
draw_trig
load guetra_stage8 -force

# getcell puts the cell's FIXED_BBOX at the box; sideways mirrors it in place (input on the right)
proc place_cell {name x y id {mirror 0}} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $name
    identify $id
    if {$mirror} { sideways }
}
# m3 -> m4 via at (x, y); via34big also gives the m3 its least area (a stack with no m3 run)
proc via34big {x y} {
    r m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via34 $x $y
}
proc via34 {x y} {
    r m3 [expr {$x - 0.19}] [expr {$y - 0.22}] [expr {$x + 0.19}] [expr {$y + 0.22}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    r m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
# a wire on one layer from (x1, y1) to (x2, y2), one of them equal, width w, its ends w/2 past them
proc wire_on {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    r $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}
proc m2v {x y0 y1} { wire_on m2 0.14 $x $y0 $x $y1 }
proc m3h {y x0 x1} { wire_on m3 0.30 $x0 $y $x1 $y }
proc m4h {y x0 x1} { wire_on m4 0.30 $x0 $y $x1 $y }
proc m4v {x y0 y1} { wire_on m4 0.30 $x $y0 $x $y1 }
# a unit's input tap (m1 at y = YIN) up on m2 to an m4 run at y4
proc tap_to_m4 {x y4} {
    global YIN
    via12 $x $YIN
    m2v $x $YIN $y4
    via23 $x $y4
    via34big $x $y4
}

# ---- the line row (mirrored units) and XRL ----
set G2 1.40                 ;# the line row's end to guetra_rgen's left edge: the wells 1.27 um apart
set G1 1.00                 ;# XRL to the load unit: XRL's input and the load's open output 1 um apart
set XDRV [expr {-$G2 - $UNIT_W}]
set XLOAD [expr {-$G2 - 10 * $UNIT_W}]
set XRL [expr {$XLOAD - $G1 - $UNIT_W}]
set TAPM [expr {$UNIT_W - $UNIT_TAPX}]   ;# a mirrored cell's input tap, from its left edge
place_cell guetra_unit $XDRV 0 xdrv 1
for {set i 1} {$i <= 8} {incr i} {
    place_cell guetra_unit [expr {$XDRV - $i * $UNIT_W}] 0 xu$i 1
}
place_cell guetra_unit $XLOAD 0 xld 1
place_cell guetra_unit $XRL 0 xrl 1
# between XRL and the load unit: the rails and the well go on
set xg0 [expr {$XLOAD - $G1}]
r m1 $xg0 -0.24 $XLOAD 0.24
r m1 $xg0 [expr {$YVDD - 0.24}] $XLOAD [expr {$YVDD + 0.24}]
r nwell $xg0 2.20 $XLOAD [expr {$YVDD + 0.45}]
# bias and clear lines on m3 from XRL's left end into guetra_rgen's (which start at its x = 0.15); vbp
# from unit u8 on: the dummy loads XRL and XLD have their cascode's gate on VSS (spice/guetra_line8.spice),
# so their vbp stacks land on an m3 piece of their own over the VSS rail, taken down to it in the gap
# between them
foreach y [list $YVBN $YVDD] { m3h $y [expr {$XRL + 0.3}] 0.3 }
set XVBP0 [expr {$XLOAD + $UNIT_W + 0.35}]
m3h $YVBP $XVBP0 0.3
m3h $YVBP [expr {$XRL + 0.3}] [expr {$XLOAD + $UNIT_W - 0.35}]
set XDV [expr {$XLOAD - $G1 / 2.0}]
via23 $XDV $YVBP
via12 $XDV $YVBP
# the VSS rails meet across the gap to guetra_rgen; the row's VDD rail (7.06) runs 1 um into the gap
# and an m2 strap takes it down to the logic block's VDD rail (3.53)
r m1 [expr {-$G2}] -0.24 0.2 0.24
r m1 [expr {-$G2}] [expr {$YVDD - 0.24}] -0.40 [expr {$YVDD + 0.24}]
r m1 -0.85 3.29 0.2 3.77
via12 -0.62 $YVDD
via12 -0.62 3.53
m2v -0.62 3.53 $YVDD

# ---- guetra_rgen, the residue generator (its left edge at x = 0) ----
place_cell guetra_rgen 0 0 xrg
proc rgpin {p} { global PIN_guetra_resgen; return [lrange $PIN_guetra_resgen($p) 1 2] }
# s: the driver unit's input tap, up on m2 to the s pad's m3 run at 2.96
set XS [expr {$XDRV + $TAPM}]
lassign [rgpin s] sx sy
via12 $XS $YIN
m2v $XS $YIN $sy
via23 $XS $sy
m3h $sy $XS $sx
# dd: the load unit's input tap up to m4 (y = 9.06), along the row to the gap, down on m2 to the dd
# pad's m3 run (5.36)
set Y4DD 9.06
set XDD [expr {$XLOAD + $TAPM}]
lassign [rgpin dd] ddx ddy
tap_to_m4 $XDD $Y4DD
set XDDG -1.10
m4h $Y4DD $XDD $XDDG
via23 $XDDG $Y4DD
via34big $XDDG $Y4DD
m2v $XDDG $ddy $Y4DD
via23 $XDDG $ddy
m3h $ddy $XDDG $ddx
# ay: from guetra_rgen's ay pin (m3) up on m4 to y = 8.26, along the row to XRL's input tap
set Y4AY 8.26
lassign [rgpin ay] ayx ayy
via34 $ayx $ayy
m4v $ayx $ayy $Y4AY
set XAY [expr {$XRL + $TAPM}]
# AY_STUB: the run goes on past XRL's tap as a stub, so that ay's wiring is dd's: with none the
# extraction gave ay 26.42 fF against dd 30.75, with 67 um 31.60 against 31.60 (docs/notes-layout.md)
set AY_STUB 67.0
m4h $Y4AY [expr {$XAY - $AY_STUB}] $ayx
tap_to_m4 $XAY $Y4AY

# ---- the stage's glue: kit cells in row 0, right of guetra_rgen ----
# [tap] xi1 (nor4: s a b f -> n1) xi3 (inv: dd -> n3) xi4 (and3: n1 n2 n3 -> idle) [tap] xi2 (nor4:
# pos neg e z -> n2) [tap] xclr (nor2_4: clr kin -> clrb) xko (or2_1: kin z -> kout) [tap]
# Row 1 over the glue holds no device; its rails and the well band go on. Each kit pin is taken up on
# m2 from a hand-picked point inside its li shape (KITPINS, guetra_lib.tcl) to the m3 lane or m4 run
# of its net: the lanes (m3) pos 1.70, a 2.96, n3 and kin 3.60, n1 4.25, neg 5.36, b 6.00, clrb 7.06,
# f and n2 -0.60 and clrb's way to the triggers -1.60; the m4 runs s 9.86, z 11.46, e -2.20.
set XG0 [expr {$RESGEN_W + 1.0}]
proc kitcell {model x id} {
    box [g $x]um 0um [g $x]um 0um
    getcell $model
    identify $id
    # its VPWR rail (2.72) joined to the rows' VDD rail (3.53)
    r m1 $x 2.72 [expr {$x + $::KITW($model)}] 3.77
}
proc tapcell {x id} { kitcell sky130_fd_sc_hd__tapvpwrvgnd_1 $x $id }
# a kit pin's point: {x y via_y}
proc kpin {model x pin} {
    global KITPINS
    array set pt $KITPINS($model)
    lassign $pt($pin) px py vy
    if {$vy eq ""} { set vy $py }
    return [list [g [expr {$x + $px}]] $py $vy]
}
# li -> m2 at a kit pin (mcon, m1 pad, via1); returns {x via_y}
proc kup {model x pin} {
    lassign [kpin $model $x $pin] cx py vy
    r mcon [expr {$cx-0.085}] [expr {$py-0.085}] [expr {$cx+0.085}] [expr {$py+0.085}]
    if {$vy == $py} {
        r m1 [expr {$cx-0.13}] [expr {$py-0.165}] [expr {$cx+0.13}] [expr {$py+0.165}]
    } else {
        r m1 [expr {$cx-0.185}] [expr {$py-0.115}] [expr {$cx+0.185}] [expr {$py+0.115}]
        r m1 [expr {$cx-0.13}] [expr {min($vy,$py)-0.16}] [expr {$cx+0.13}] [expr {max($vy,$py)}]
    }
    via12 $cx $vy
    return [list $cx $vy]
}
# a kit pin up (or down) on m2 to an m3 lane at y
proc kto3 {model x pin y} {
    lassign [kup $model $x $pin] cx vy
    m2v $cx $vy $y
    via23 $cx $y
    return $cx
}
# a kit pin on m2 to an m4 run at y
proc kto4 {model x pin y} {
    set cx [kto3 $model $x $pin $y]
    via34big $cx $y
    return $cx
}
set NOR4 sky130_fd_sc_hd__nor4_1
set INV sky130_fd_sc_hd__inv_1
set AND3 sky130_fd_sc_hd__and3_1
set NOR24 sky130_fd_sc_hd__nor2_4
set OR21 sky130_fd_sc_hd__or2_1
set x $XG0
tapcell $x tg0;             set x [expr {$x + 0.46}]
set X1 $x; kitcell $NOR4 $X1 xi1; set x [expr {$x + 2.30}]
set X3 $x; kitcell $INV $X3 xi3;  set x [expr {$x + 1.38}]
set X4 $x; kitcell $AND3 $X4 xi4; set x [expr {$x + 2.30}]
tapcell $x tg1;             set x [expr {$x + 0.46}]
set X2 $x; kitcell $NOR4 $X2 xi2; set x [expr {$x + 2.30}]
tapcell $x tg2;             set x [expr {$x + 0.46}]
set XC $x; kitcell $NOR24 $XC xclr; set x [expr {$x + 4.14}]
set XK $x; kitcell $OR21 $XK xko;  set x [expr {$x + 2.30}]
tapcell $x tg3;             set x [expr {$x + 0.46}]
set XGE $x

# ---- the jogs to the triggers' left-edge pins, then guetra_trig ----
set JP 0.80
set XJN [expr {$XGE + 0.5}]
set XJA [expr {$XJN + $JP}]
set XJB [expr {$XJA + $JP}]
set XJP [expr {$XJB + $JP}]
set XJC [expr {$XJP + $JP}]
set XT0 [expr {$XJC + 0.6}]
place_cell guetra_trig $XT0 0 xtr
proc trpin {p} { global PIN_guetra_trig XT0; lassign $PIN_guetra_trig($p) l x y; return [list [expr {$XT0 + $x}] $y] }

# rails and the well band from guetra_rgen's right edge to guetra_trig's left edge
foreach y {0 3.53 7.06} { r m1 [expr {$RESGEN_W - 0.2}] [expr {$y - 0.24}] [expr {$XT0 + 0.2}] [expr {$y + 0.24}] }
r nwell [expr {$RESGEN_W - 0.1}] 1.765 [expr {$XT0 + 0.1}] 5.295

# lanes out of guetra_rgen's right edge (m3)
lassign [rgpin pos] px0 ypos
lassign [rgpin a] ax0 ya
lassign [rgpin neg] nx0 yneg
lassign [rgpin b] bx0 yb
# pos: lane to its jog, up on m2 to the triggers' pos pin (m2)
lassign [trpin pos] tpx tpy
m3h $ypos $px0 $XJP
via23 $XJP $ypos
m2v $XJP $ypos $tpy
wire_on m2 0.14 $XJP $tpy $tpx $tpy
# a: lane to its jog, up on m2 to 5.36, m3 into the triggers' a pin (m2)
lassign [trpin a] tax tay
m3h $ya $ax0 $XJA
via23 $XJA $ya
m2v $XJA $ya $tay
via23 $XJA $tay
m3h $tay $XJA $tax
via23 $tax $tay
# neg: lane to the first jog, down on m2 to 1.00, m3 into the triggers' neg pin (m3)
lassign [trpin neg] tnx tny
m3h $yneg $nx0 $XJN
via23 $XJN $yneg
m2v $XJN $tny $yneg
via23 $XJN $tny
m3h $tny $XJN $tnx
# b: lane to its jog, down on m2 to 4.60, m2 into the triggers' b pin (m2)
lassign [trpin b] tbx tby
m3h $yb $bx0 $XJB
via23 $XJB $yb
m2v $XJB $tby $yb
wire_on m2 0.14 $XJB $tby $tbx $tby

# the glue's inputs from the lanes
kto3 $NOR4 $X1 B $ya
kto3 $NOR4 $X1 C $yb
kto3 $NOR4 $X2 A $ypos
kto3 $NOR4 $X2 B $yneg
# f: guetra_rgen's f pad (m2 under its VSS rail) on m3 at -0.60 to xi1's D
lassign [rgpin f] fx fy
via23 $fx $fy
set cf [kto3 $NOR4 $X1 D $fy]
m3h $fy $fx $cf
# n1, n2, n3 to the and3
set c1 [kto3 $NOR4 $X1 Y 4.25]; set c2 [kto3 $AND3 $X4 A 4.25]; m3h 4.25 $c1 $c2
set c1 [kto3 $NOR4 $X2 Y -0.60]; set c2 [kto3 $AND3 $X4 B -0.60]; m3h -0.60 $c1 $c2
set c1 [kto3 $INV $X3 Y 3.60];  set c2 [kto3 $AND3 $X4 C 3.60]; m3h 3.60 $c1 $c2
# kin to both ORs
set c1 [kto3 $NOR24 $XC B 3.60]; set c2 [kto3 $OR21 $XK A 3.60]; m3h 3.60 $c1 $c2
# clrb: the NOR's output up to the clear line (7.06, guetra_rgen's, carried on from XRU's end) and down
# to -1.60, along under the row to the last jog, up on m2 to the triggers' clrb pin (m2)
set cc [kto3 $NOR24 $XC Y $YVDD]
m3h $YVDD 26.0 $cc
m2v $cc -1.60 [lindex [kpin $NOR24 $XC Y] 2]
via23 $cc -1.60
m3h -1.60 $cc $XJC
via23 $XJC -1.60
lassign [trpin clrb] tcx tcy
m2v $XJC -1.60 $tcy
wire_on m2 0.14 $XJC $tcy $tcx $tcy
# dd: its m4 run goes on from the gap over guetra_rgen to the idle sense's inverter
set c [kto4 $INV $X3 A $Y4DD]
m4h $Y4DD $XDDG $c
# s: from the driver unit's tap on up on m2 to m4 (9.86), over to the idle sense's nor4
set Y4S 9.86
m2v $XS $sy $Y4S
via23 $XS $Y4S
via34big $XS $Y4S
set c [kto4 $NOR4 $X1 A $Y4S]
m4h $Y4S $XS $c
# ax: guetra_rgen's ax wire (m1 at y = 0.86, a1 latch to XRU) tapped in the gap before XRU, up on m2
# to an m4 stub at 10.66 over the line row, as long as s's m4 run and its second m2 riser and AX_MORE:
# with none more the extraction gave ax 10.01 fF against s 14.44 (s's m2 risers cross the glue's lanes),
# with 46 um more 14.41 against 14.44
set Y4AX 10.66
set XAX 13.70
set AX_MORE 46.0
set LAX [expr {($c - $XS) + ($Y4S - $sy) + ($Y4S - 1.16) - ($Y4AX - $YIN) + $AX_MORE}]
via12 $XAX $YIN
m2v $XAX $YIN $Y4AX
via23 $XAX $Y4AX
via34big $XAX $Y4AX
m4h $Y4AX [expr {$XAX - $LAX}] $XAX
# z: the triggers' z pin up on m4 to 11.46, along to xi2's D and xko's B
set Y4Z 11.46
lassign [trpin z] zx zy
via34 $zx $zy
m4v $zx $zy $Y4Z
set c1 [kto4 $NOR4 $X2 D $Y4Z]
kto4 $OR21 $XK B $Y4Z
m4h $Y4Z $c1 $zx
# e: the triggers' e pin down on m4 to -2.20 (under the row), along to xi2's C
set Y4E -2.20
lassign [trpin e] ex ey
via34 $ex $ey
m4v $ex $Y4E $ey
set c1 [kto4 $NOR4 $X2 C $Y4E]
m4h $Y4E $c1 $ex

# ---- ports and probe labels, in the top cell, on metal ----
# a port on a pad drawn here over the subcell's or the glue's pad
proc portpad {name layer x y k} {
    if {$layer eq "m2"} { r m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] } \
    else { r $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
    lab $name $layer $x $y $k
}
lassign [rgpin din] x y;  portpad din m3 $x $y 1
lassign [trpin bin] x y;  portpad bin m2 $x $y 2
lassign [kup $NOR24 $XC A] x y; portpad clr m2 $x $y 3
lassign [kpin $NOR24 $XC B] x y vy; portpad kin m2 $x $vy 4
lassign [rgpin dout] x y; portpad dout m2 $x $y 5
lassign [trpin bout] x y; portpad bout m2 $x $y 6
lassign [kup $OR21 $XK X] x y; portpad kout m2 $x $y 7
portpad z m4 $zx $Y4Z 8
portpad e m4 $ex $Y4E 9
lassign [kup $AND3 $X4 X] x y; portpad idle m2 $x $y 10
lab vbn m3 [expr {$XRL + 1.0}] $YVBN 11
lab vbp m3 [expr {$XVBP0 + 1.0}] $YVBP 12
lab VDD m1 -0.9 $YVDD 13
lab VSS m1 -0.7 0 14
lab s m3 [expr {$XS + 1.0}] $sy
lab dd m4 [expr {$XDD + 2.0}] $Y4DD
lab clrb m3 [expr {$XRL + 1.0}] $YVDD

save guetra_stage8
select top cell
puts "guetra_stage8: [box values] (internal units of 5 nm)"
gds write $ROOT/build/layout/guetra_stage8.gds
