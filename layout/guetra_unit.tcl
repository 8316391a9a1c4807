# guetra_unit.tcl: the unit cell (spice/guetra_unit.spice) and the line's dummy driver, drawn by hand.
# Both cells are 6.73 um tall (VSS rail at y = 0, VDD rail at y = 6.25) and abut in one row, one
# orientation: a cell's output leaves on m1 at y = 1.62 through its right edge and is the next
# cell's input, which rises on m1 to the poly contact of its input gates.
# The starved node a is kept tiny: the cascode's drain contact, the restore PMOS's drain contact
# straight above it, one li strap between them and a short li branch to the poly contact of the
# NOR's a gates (XNA, XPA share one vertical poly line). No metal touches a.
# Bias lines run along the row on m3 (drawn in the top cell): vbp at y = 0.86 (under the NMOS row,
# where MK's and XMQ's gates meet on a poly bar), vbn at y = 2.55 (the starvers' gates meet on a
# poly bar above their row), clr at y = 3.25 (the poly bridge of the two clr PMOS fingers).
set UNIT_W 10.40
set DRV_W 2.40
set YNB 1.40          ;# NMOS diffusion bottom
set YPB 3.65          ;# PMOS diffusion bottom
set YVDD 6.25         ;# VDD rail

# rails, taps and well of a cell of width w
proc cell_rails {w} {
    global YVDD
    r m1 0 -0.24 $w 0.24
    r psd 0.2 -0.2 [expr {$w - 0.2}] 0.2
    r psc 0.32 -0.085 [expr {$w - 0.32}] 0.085
    r li 0.2 -0.2 [expr {$w - 0.2}] 0.2
    r mcon 0.32 -0.085 [expr {$w - 0.32}] 0.085
    r m1 0 [expr {$YVDD - 0.24}] $w [expr {$YVDD + 0.24}]
    r nsd 0.2 [expr {$YVDD - 0.2}] [expr {$w - 0.2}] [expr {$YVDD + 0.2}]
    r nsc 0.32 [expr {$YVDD - 0.085}] [expr {$w - 0.32}] [expr {$YVDD + 0.085}]
    r li 0.2 [expr {$YVDD - 0.2}] [expr {$w - 0.2}] [expr {$YVDD + 0.2}]
    r mcon 0.32 [expr {$YVDD - 0.085}] [expr {$w - 0.32}] [expr {$YVDD + 0.085}]
    r nwell 0 3.05 $w [expr {$YVDD + 0.45}]
}
# a diffusion contact (type dc) at x0..x0+0.17, y0..y1, with its li
proc dcon {dc x0 y0 y1} {
    r $dc $x0 $y0 [expr {$x0 + 0.17}] $y1
    r li $x0 [expr {$y0 - 0.08}] [expr {$x0 + 0.17}] [expr {$y1 + 0.08}]
}
# a poly contact centred at (x, y) with its poly pad and li pad
proc pcon {x y} {
    r poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    r pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
}
# li -> m3 stack at (x, y), its m3 a short piece of the bias line
proc stack_li_m3 {x y} {
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r m1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m3 [expr {$x - 0.38}] [expr {$y - 0.165}] [expr {$x + 0.38}] [expr {$y + 0.165}]
}
proc mcon_at {x y} { r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }

proc draw_unit {} {
    global UNIT_W YNB YPB YVDD
    load guetra_unit -force
    cell_rails $UNIT_W
    set n0 $YNB; set n1 [expr {$YNB + 0.45}]; set nm [expr {$YNB + 0.42}]
    set p0 $YPB; set p1 [expr {$YPB + 0.42}]; set p2 [expr {$YPB + 2.0}]
    # ---- NMOS strip: [VSS] N3 [s] N2 [VSS] N1 [s] MS [m] MK [a]. Starvers 0.45/1.8, MS 0.42/0.15 lvt,
    # MK 0.45/0.18. The strip is 0.42 tall around MS (its width), 0.45 elsewhere; MS stands 0.6 um
    # from its neighbours' gates (the lvt implant's spacing)
    r ndiff 0.20 $n0 6.70 $n1
    r ndiff 6.70 $n0 7.50 $nm
    r ndiff 7.50 $n0 8.265 $n1
    foreach {gx0 gx1} {0.49 2.29 2.57 4.37 4.65 6.45} { r poly $gx0 [expr {$n0 - 0.13}] $gx1 2.715 }
    # vbn: the starvers' gates joined above their row, one poly contact
    r poly 0.49 2.385 6.45 2.715
    pcon 3.47 2.55
    stack_li_m3 3.47 2.55
    r ndc 0.26 [expr {$n0 + 0.06}] 0.43 [expr {$n1 - 0.06}]
    r li 0.18 [expr {$n0 + 0.06}] 0.51 [expr {$n1 - 0.06}]
    dcon ndc 2.345 [expr {$n0 + 0.06}] [expr {$n1 - 0.06}]
    r ndc 4.425 [expr {$n0 + 0.06}] 4.595 [expr {$n1 - 0.06}]
    r li 4.345 [expr {$n0 + 0.06}] 4.675 [expr {$n1 - 0.06}]
    dcon ndc 6.505 [expr {$n0 + 0.06}] [expr {$nm - 0.06}]
    dcon ndc 8.035 [expr {$n0 + 0.06}] [expr {$n1 - 0.06}]
    # VSS straps down to the rail; s strap above the row
    r li 0.26 0 0.43 [expr {$n0 + 0.3}]
    r li 4.425 0 4.595 [expr {$n0 + 0.3}]
    r li 2.345 $n1 2.515 2.13
    r li 6.505 1.76 6.675 2.13
    r li 2.345 1.96 6.675 2.13
    # MS (in) and its poly up to XMP's gate; the input's poly contact at (7.125, 2.40)
    r poly 7.05 [expr {$n0 - 0.13}] 7.20 $p0
    r nfetlvt 7.05 $n0 7.20 $nm
    pcon 7.125 2.40
    mcon_at 7.125 2.40
    r m1 6.995 1.55 7.255 2.565
    # the input arrives on m1 at y = 1.62 from the cell's left edge
    r m1 0 1.55 7.255 1.69
    # MK (vbp) down to the vbp poly bar under the row
    r poly 7.80 0.695 7.98 [expr {$n1 + 0.13}]
    # ---- NMOS island 2: [out] XNA(a) [VSS] XNC(clr) [out] XMQ(vbp) [out], 0.42/0.15 each
    set d0 8.535
    r ndiff $d0 $n0 [expr {$d0 + 1.665}] $nm
    foreach cx {0.06 0.575 1.005 1.435} { dcon ndc [expr {$d0 + $cx}] [expr {$n0 + 0.06}] [expr {$nm - 0.06}] }
    r li [expr {$d0 + 0.575}] 0 [expr {$d0 + 0.745}] $n0
    set ym [expr {$n0 + 0.21}]
    foreach cx {0.145 1.09 1.52} { mcon_at [expr {$d0 + $cx}] $ym }
    # out: m1 over the island's out contacts, up to XPA's drain, and on through the right edge
    r m1 $d0 [expr {$ym - 0.115}] $UNIT_W [expr {$ym + 0.115}]
    # vbp bar: MK and XMQ gates joined under the row, contact at (7.89, 0.86)
    r poly 7.80 0.695 [expr {$d0 + 1.38}] 1.025
    r poly [expr {$d0 + 1.23}] 0.695 [expr {$d0 + 1.38}] [expr {$nm + 0.13}]
    pcon 7.89 0.86
    stack_li_m3 7.89 0.86
    # a: XNA and XPA on one vertical poly line, its contact at (d0 + 0.36, 2.60)
    set ax0 [expr {$d0 + 0.285}]; set ax1 [expr {$d0 + 0.435}]; set axc [expr {$d0 + 0.36}]
    r poly $ax0 [expr {$n0 - 0.13}] $ax1 [expr {$p1 + 0.13}]
    pcon $axc 2.60
    # clr: XNC and C1 on one vertical poly line, C2 joined by a bridge, contact at (d0 + 1.09, 3.25)
    set cx0 [expr {$d0 + 0.80}]; set cx1 [expr {$d0 + 0.95}]
    r poly $cx0 [expr {$n0 - 0.13}] $cx1 [expr {$p2 + 0.13}]
    r poly [expr {$d0 + 1.23}] 3.085 [expr {$d0 + 1.38}] [expr {$p2 + 0.13}]
    r poly $cx0 3.085 [expr {$d0 + 1.38}] 3.415
    pcon [expr {$d0 + 1.09}] 3.25
    stack_li_m3 [expr {$d0 + 1.09}] 3.25
    # ---- PMOS: XMP [VDD] (in, 0.42/1.35) [a]; island 2 [out] XPA(a) [xp] C1(clr) [VDD] C2(clr) [xp],
    # XPA 0.42/0.15, C1 and C2 2.0/0.15 (the schematic's 4/0.15 clr PMOS as two parallel fingers)
    r pdiff 6.345 $p0 8.265 $p1
    r poly 6.63 [expr {$p0 - 0.13}] 7.98 [expr {$p1 + 0.13}]
    dcon pdc 6.405 [expr {$p0 + 0.06}] [expr {$p1 - 0.06}]
    dcon pdc 8.035 [expr {$p0 + 0.06}] [expr {$p1 - 0.06}]
    r li 6.405 $p1 6.575 $YVDD
    # a: one li strap from MK's drain up to XMP's drain, and a branch to the a poly contact
    r li 8.035 [expr {$n1 - 0.06}] 8.205 [expr {$p0 + 0.06}]
    r li 8.035 2.515 [expr {$axc + 0.085}] 2.685
    # island 2
    r pdiff $d0 $p0 [expr {$d0 + 0.515}] $p1
    r pdiff [expr {$d0 + 0.515}] $p0 [expr {$d0 + 1.665}] $p2
    dcon pdc [expr {$d0 + 0.06}] [expr {$p0 + 0.06}] [expr {$p1 - 0.06}]
    foreach cx {0.575 1.005 1.435} { dcon pdc [expr {$d0 + $cx}] [expr {$p0 + 0.06}] [expr {$p2 - 0.06}] }
    r li [expr {$d0 + 1.005}] $p2 [expr {$d0 + 1.175}] $YVDD
    # out: m1 from the NMOS out contacts up to XPA's drain
    mcon_at [expr {$d0 + 0.145}] [expr {$p0 + 0.21}]
    r m1 $d0 $ym [expr {$d0 + 0.29}] [expr {$p0 + 0.21 + 0.115}]
    # xp: the two xp contacts joined on m1
    mcon_at [expr {$d0 + 0.66}] 5.00
    mcon_at [expr {$d0 + 1.52}] 5.00
    r m1 [expr {$d0 + 0.515}] 4.885 [expr {$d0 + 1.665}] 5.115
    # labels for the extraction (not ports: the top cell has the stage's)
    lab in m1 0.2 1.62
    lab out m1 [expr {$UNIT_W - 0.2}] 1.62
    lab a li 8.12 2.8
    lab VSS m1 1 0
    lab VDD m1 1 $YVDD
    lab vbn m3 3.47 2.55
    lab vbp m3 7.89 0.86
    lab clr m3 [expr {$d0 + 1.09}] 3.25
    save guetra_unit
}

# the dummy driver: two inverters, PMOS 1.5/0.15, NMOS 0.42/0.15. in on m3 at (0.565, 0.86) under the
# NMOS row; out (c0) on m1 at y = 1.62 through the right edge, as a unit's out
proc draw_driver {} {
    global DRV_W YNB YPB YVDD
    load guetra_drv -force
    cell_rails $DRV_W
    set n0 $YNB; set nm [expr {$YNB + 0.42}]; set p0 $YPB; set p1 [expr {$YPB + 1.5}]
    # first inverter: [dn] gate [rail], its rail contact 0.2 um further out (room for the input contact)
    r ndiff 0.20 $n0 1.08 $nm
    r pdiff 0.20 $p0 1.08 $p1
    r poly 0.49 0.695 0.64 [expr {$p1 + 0.13}]
    dcon ndc 0.26 [expr {$n0 + 0.06}] [expr {$nm - 0.06}]
    dcon ndc 0.85 [expr {$n0 + 0.06}] [expr {$nm - 0.06}]
    dcon pdc 0.26 [expr {$p0 + 0.06}] [expr {$p1 - 0.06}]
    dcon pdc 0.85 [expr {$p0 + 0.06}] [expr {$p1 - 0.06}]
    r li 0.85 0 1.02 $n0
    r li 0.85 $p1 1.02 $YVDD
    pcon 0.565 0.86
    stack_li_m3 0.565 0.86
    # dn: li strap between the first inverter's drains, branch to the second gate's contact
    r li 0.26 [expr {$nm - 0.06}] 0.43 [expr {$p0 + 0.06}]
    r li 0.26 2.515 1.80 2.685
    # second inverter: [rail] gate [c0]
    r ndiff 1.35 $n0 2.075 $nm
    r pdiff 1.35 $p0 2.075 $p1
    r poly 1.64 [expr {$n0 - 0.13}] 1.79 [expr {$p1 + 0.13}]
    dcon ndc 1.41 [expr {$n0 + 0.06}] [expr {$nm - 0.06}]
    dcon ndc 1.845 [expr {$n0 + 0.06}] [expr {$nm - 0.06}]
    dcon pdc 1.41 [expr {$p0 + 0.06}] [expr {$p1 - 0.06}]
    dcon pdc 1.845 [expr {$p0 + 0.06}] [expr {$p1 - 0.06}]
    r li 1.41 0 1.58 $n0
    r li 1.41 $p1 1.58 $YVDD
    pcon 1.715 2.60
    # c0: second inverter's drains on m1, out through the right edge at y = 1.62
    set ym [expr {$n0 + 0.21}]
    mcon_at 1.93 $ym
    mcon_at 1.93 [expr {$p0 + 0.21}]
    r m1 1.785 [expr {$ym - 0.115}] 2.075 [expr {$p0 + 0.21 + 0.165}]
    r m1 1.785 [expr {$ym - 0.115}] $DRV_W [expr {$ym + 0.115}]
    lab in m3 0.565 0.86
    lab out m1 [expr {$DRV_W - 0.1}] 1.62
    lab VSS m1 0.5 0
    lab VDD m1 0.5 $YVDD
    save guetra_drv
}
