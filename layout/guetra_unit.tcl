# guetra_unit.tcl: the unit cell (spice/guetra_unit.spice), drawn by hand: the line's units, its dummy
# driver and load, and the residue generator's a-path copies of them (XRU, XRL) are all this cell.
# The cell is 7.30 um tall (VSS rail at y = 0, VDD rail at y = 7.06); units abut in one row, one
# orientation: a cell's output leaves on m1 at y = 0.86 through its right edge and is the next
# cell's input, which rises at the cell's left end and runs over the empty well above the starvers
# (y = 3.35) to the poly contact of its input gates on XMP's gate. The line's dummy
# driver and dummy load are this same cell, so every unit of the line sees a unit's edge and load.
# The starved node a is kept short: the NMOS and PMOS rows stand 0.61 um apart (the least that the
# poly contacts between them allow); the switch's drain contact (a) and the restore PMOS's drain contact
# are joined by li straps in that gap, with an li branch to the poly contact of the inverter's a gates
# (XNA, XPA on one vertical poly line, the capacitor XCA's gate joined to it on a poly bar in the gap),
# and the clear PMOS XPR (left of XMP on its diffusion, sharing its VDD contact) drops its drain onto a's
# li in the gap. No metal runs on a or over it. Device order in the first NMOS strip: starvers, s,
# cascode MK, m, switch MS, a (spice/guetra_unit.spice); MK's gate reaches the vbp line under the row,
# MS's gate is XMP's poly carried down across the gap.
# Bias lines run along the row on m3 (drawn in the top cell), away from a: vbn under the VSS rail
# (y = -0.80, far from every swinging line: s running beside it kicked it 70 mV, the clear's drops crossing
# it 14 mV), vbp over the VSS rail (y = 0), the clear clrb over the VDD rail (y = 7.06); vbn, vbp and clrb
# reach their poly contacts on m2. Each unit's out rises once a conversion and stays high, so its coupling
# to a bias line is charge that adds up over a line: with vbp over the input wire (y = 0.86) and the input
# passing under MK's vbp contact, out took 0.26 fF from vbp, and 64 units firing lifted vbp 126 mV
# (line_kick, tt); with vbp over the rail and the input over the well, 0.07 fF and 31 mV
# (docs/design-notes.md). a's li runs over the starvers' vbn poly bar, and a li finger of a stands beside
# MK's vbp contact, so that a, which falls by VDD as out rises, gives each bias line back the charge that
# out puts on it (A_VBN_X0 and A_VBP_Y0 set them: a to vbn 0.120 fF against out's 0.117, a to vbp 0.060
# against 0.061; with XPR drawn, a's li from 4.55 read 0.132 against 0.117).
set UNIT_W 11.80
set YNB 1.40          ;# NMOS diffusion bottom
set YPB 2.46          ;# PMOS diffusion bottom
set YVDD 7.06         ;# VDD rail
set YPC 2.13          ;# poly contacts in the gap between the rows
set YIN 0.86          ;# the cell's input and output wire (m1)
set YVBP 0.0          ;# the vbp line (m3), over the VSS rail
set YINU 3.35         ;# the input wire's run inside the cell (m1), over the well
set YVBN -0.80        ;# the vbn line (m3), under the VSS rail
set A_VBP_Y0 0.85     ;# lower end of a's li finger beside MK's vbp contact
set A_VBN_X0 4.80    ;# left end of a's li over the vbn poly bar
set XCA_L 0.43        ;# the capacitor XCA's length (its gate from d0 + 0.80), as spice/guetra_unit.spice
# pin points of the drawn cell (as draw_unit draws them), for the wiring outside it
set UNIT_TAPX 1.0     ;# where a tap meets the input wire (m1 at y = YIN): s, dd, ax and ay alike
set UNIT_VBPX 7.14    ;# vbp's m3 pad at y = YVBP (MK's gate)
set UNIT_CLRX 6.20    ;# clrb's m3 pad at y = YVDD (XPR's gate contact under it, at y = 4.20)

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
    r nwell 0 2.20 $w [expr {$YVDD + 0.45}]
}
# a diffusion contact (type dc) at x0..x0+0.17, y0..y1, with its li
proc dcon {dc x0 y0 y1} {
    r $dc $x0 $y0 [expr {$x0 + 0.17}] $y1
    r li $x0 [expr {$y0 - 0.08}] [expr {$x0 + 0.17}] [expr {$y1 + 0.08}]
}
# a poly contact centred at (x, y) with its poly pad and li pad (li along x when horiz is set)
proc pcon {x y {horiz 0}} {
    r poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    r pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$horiz} {
        r li [expr {$x - 0.175}] [expr {$y - 0.085}] [expr {$x + 0.175}] [expr {$y + 0.085}]
    } else {
        r li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
    }
}
# li -> m2 stack at (x, y)
proc stack_li_m2v {x y} {
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r m1 [expr {$x - 0.145}] [expr {$y - 0.165}] [expr {$x + 0.145}] [expr {$y + 0.165}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
# m2 -> m3 at (x, y), its m3 a short piece of the bias line
proc stack_m2_m3 {x y} {
    r m2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    r m3 [expr {$x - 0.38}] [expr {$y - 0.165}] [expr {$x + 0.38}] [expr {$y + 0.165}]
}
# li -> m3 stack at (x, y)
proc stack_li_m3 {x y} {
    stack_li_m2v $x $y
    stack_m2_m3 $x $y
}
proc mcon_at {x y} { r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] }

proc draw_unit {} {
    global UNIT_W YNB YPB YVDD YPC YIN YVBN YVBP YINU A_VBN_X0 A_VBP_Y0 UNIT_CLRX XCA_L
    load guetra_unit -force
    cell_rails $UNIT_W
    set n0 $YNB; set n1 [expr {$YNB + 0.45}]; set nm [expr {$YNB + 0.42}]
    set p0 $YPB; set p1 [expr {$YPB + 0.42}]
    set ym [expr {$n0 + 0.21}]
    # ---- NMOS strip: [VSS] N3 [s] N2 [VSS] N1 [s] MK [m] MS [a]. Starvers 0.45/1.8, MK 0.45/0.18,
    # MS 0.42/0.15 lvt. The strip is 0.45 tall up to 7.55 and 0.42 around MS (its width); MS stands
    # 0.6 um from MK's gate (the lvt implant's spacing)
    r ndiff 0.20 $n0 7.55 $n1
    r ndiff 7.55 $n0 8.265 $nm
    foreach {gx0 gx1} {0.49 2.29 2.57 4.37 4.65 6.45} { r poly $gx0 [expr {$n0 - 0.13}] $gx1 2.10 }
    # vbn: the starvers' gates joined on a poly bar in the gap; down on m2 to the vbn line under the
    # VSS rail, away from every line that swings
    r poly 0.49 [expr {$YPC - 0.165}] 6.20 [expr {$YPC + 0.165}]
    pcon 3.47 $YPC 1
    stack_li_m2v 3.47 $YPC
    r m2 3.40 $YVBN 3.54 $YPC
    stack_m2_m3 3.47 $YVBN
    r ndc 0.26 [expr {$n0 + 0.06}] 0.43 [expr {$n1 - 0.06}]
    r li 0.18 [expr {$n0 + 0.06}] 0.51 [expr {$n1 - 0.06}]
    dcon ndc 2.345 [expr {$n0 + 0.06}] [expr {$n1 - 0.06}]
    r ndc 4.425 [expr {$n0 + 0.06}] 4.595 [expr {$n1 - 0.06}]
    r li 4.345 [expr {$n0 + 0.06}] 4.675 [expr {$n1 - 0.06}]
    dcon ndc 6.505 [expr {$n0 + 0.06}] [expr {$n1 - 0.06}]
    dcon ndc 8.035 [expr {$n0 + 0.06}] [expr {$nm - 0.06}]
    # VSS straps down to the rail; the two s contacts joined on m1 over the row
    r li 0.26 0 0.43 [expr {$n0 + 0.3}]
    r li 4.425 0 4.595 [expr {$n0 + 0.3}]
    mcon_at 2.43 $ym
    mcon_at 6.59 $ym
    r m1 2.285 [expr {$ym - 0.115}] 6.735 [expr {$ym + 0.115}]
    # MK (vbp): its poly down to its contact under the row, down on m2 to the vbp line (m3 at y = YVBP)
    r poly 7.05 [expr {$YIN - 0.165}] 7.23 [expr {$n1 + 0.13}]
    pcon 7.14 $YIN
    stack_li_m2v 7.14 $YIN
    r m2 7.07 $YVBP 7.21 $YIN
    stack_m2_m3 7.14 $YVBP
    # MS (in): its poly from under the row up to XMP's gate, which carries the input's contact
    r poly 7.83 [expr {$n0 - 0.13}] 7.98 $p0
    r nfetlvt 7.83 $n0 7.98 $nm
    # the input arrives on m1 at y = YIN from the cell's left edge (the stage's taps meet it at x = 1.0),
    # rises at the left end, before the starvers' gates, to y = YINU over the empty well above the starvers, and
    # runs to a poly contact on XMP's gate: far from the bias lines and from s (under MK's vbp contact at
    # y = 0.47 it took about 0.16 fF from vbp a unit, and beside s's strap 0.25 fF from s)
    r m1 0 [expr {$YIN - 0.07}] 1.15 [expr {$YIN + 0.07}]
    r m1 0.20 [expr {$YIN - 0.07}] 0.34 [expr {$YINU + 0.07}]
    r m1 0.20 [expr {$YINU - 0.07}] 7.50 [expr {$YINU + 0.07}]
    # ---- NMOS island 2: [out] XNA(a) [VSS] XCA(a) [VSS]. XNA 0.46/0.15 (the LSB's trim,
    # spice/guetra_unit.spice): its part of the island is 0.02 um taller at each side, up to 0.265 um past
    # its gate (poly.7); XCA, the capacitor on a, 0.42/XCA_L with both sides on VSS
    set d0 9.25
    r ndiff $d0 $n0 [expr {$d0 + 1.685}] $nm
    r ndiff $d0 [expr {$n0 - 0.02}] [expr {$d0 + 0.70}] [expr {$nm + 0.02}]
    foreach cx {0.06 0.575 1.455} { dcon ndc [expr {$d0 + $cx}] [expr {$n0 + 0.06}] [expr {$nm - 0.06}] }
    r li [expr {$d0 + 0.575}] 0 [expr {$d0 + 0.745}] $n0
    r li [expr {$d0 + 1.455}] 0 [expr {$d0 + 1.625}] $n0
    mcon_at [expr {$d0 + 0.145}] $ym
    # out: m1 from the island's out contact, up to XPA's drain, down to y = YIN at the right edge
    r m1 $d0 [expr {$ym - 0.115}] $UNIT_W [expr {$ym + 0.115}]
    r m1 [expr {$UNIT_W - 0.30}] [expr {$YIN - 0.07}] $UNIT_W [expr {$ym + 0.115}]
    # a: XNA and XPA on one vertical poly line, its contact in the gap; XCA's gate joins it on a poly bar
    # in the gap
    set ax0 [expr {$d0 + 0.285}]; set ax1 [expr {$d0 + 0.435}]; set axc [expr {$d0 + 0.30}]
    r poly $ax0 [expr {$n0 - 0.15}] $ax1 [expr {$p0 + 1.26 + 0.13}]
    r poly [expr {$d0 + 0.80}] [expr {$n0 - 0.13}] [expr {$d0 + 0.80 + $XCA_L}] [expr {$YPC + 0.165}]
    r poly $ax0 [expr {$YPC - 0.165}] [expr {$d0 + 0.80 + $XCA_L}] [expr {$YPC + 0.165}]
    pcon $axc $YPC 1
    # ---- PMOS: island 1 [a] XPR (clrb, 0.42/0.15) [VDD] XMP (in, 0.42/1.5) [a]; island 2 [out] XPA(a)
    # [VDD], XPA 1.26/0.15
    r pdiff 6.415 $p0 8.915 $p1
    r poly 7.13 [expr {$p0 - 0.13}] 8.63 [expr {$p1 + 0.13}]
    dcon pdc 6.475 [expr {$p0 + 0.06}] [expr {$p1 - 0.06}]
    dcon pdc 6.905 [expr {$p0 + 0.06}] [expr {$p1 - 0.06}]
    dcon pdc 8.685 [expr {$p0 + 0.06}] [expr {$p1 - 0.06}]
    r li 6.905 $p1 7.075 $YVDD
    # clrb: XPR's gate up over the input wire to a poly contact at y = 4.20 left of the VDD strap, up on
    # m2 to the clear line (m3 at y = YVDD)
    r poly 6.70 [expr {$p0 - 0.13}] 6.85 4.365
    r poly 6.065 4.035 6.85 4.365
    pcon $UNIT_CLRX 4.20
    stack_li_m2v $UNIT_CLRX 4.20
    r m2 [expr {$UNIT_CLRX - 0.07}] 4.20 [expr {$UNIT_CLRX + 0.07}] $YVDD
    stack_m2_m3 $UNIT_CLRX $YVDD
    # in: XMP's gate goes on up past its diffusion to the input's poly contact, clear of the VDD strap
    r poly 7.365 $p1 7.635 $YINU
    pcon 7.50 $YINU
    mcon_at 7.50 $YINU
    r m1 7.355 [expr {$YINU - 0.165}] 7.645 [expr {$YINU + 0.165}]
    # a: li from MS's drain up into the gap, along the gap to the a contact, and down from XMP's drain
    r li 8.035 [expr {$nm - 0.06}] 8.205 [expr {$YPC + 0.085}]
    # a's li also runs left along the gap over the starvers' vbn poly bar, up to the bar's contact: a
    # falls by VDD when the unit fires as out rises by VDD, so this coupling to vbn gives back the
    # charge that out's coupling to vbn puts on it, and a fired unit leaves vbn where it was
    r li $A_VBN_X0 [expr {$YPC - 0.085}] 8.205 [expr {$YPC + 0.085}]
    # and, for vbp, a li finger of a down between MK's gate and MS's, beside MK's vbp contact
    r li 7.395 $A_VBP_Y0 7.565 [expr {$YPC + 0.085}]
    r li 8.035 [expr {$YPC - 0.085}] [expr {$axc + 0.175}] [expr {$YPC + 0.085}]
    r li 8.685 [expr {$YPC - 0.085}] 8.855 [expr {$p0 + 0.06}]
    # XPR's drain (a) down into the gap, onto a's li there
    r li 6.475 [expr {$YPC - 0.085}] 6.645 [expr {$p0 + 0.06}]
    # island 2
    set pa [expr {$p0 + 1.26}]
    r pdiff $d0 $p0 [expr {$d0 + 0.72}] $pa
    dcon pdc [expr {$d0 + 0.06}] [expr {$p0 + 0.06}] [expr {$pa - 0.06}]
    dcon pdc [expr {$d0 + 0.49}] [expr {$p0 + 0.06}] [expr {$pa - 0.06}]
    r li [expr {$d0 + 0.49}] $pa [expr {$d0 + 0.66}] $YVDD
    # out: m1 from the NMOS out contacts up to XPA's drain
    mcon_at [expr {$d0 + 0.145}] [expr {$p0 + 0.21}]
    r m1 $d0 $ym [expr {$d0 + 0.29}] [expr {$p0 + 0.21 + 0.115}]
    # labels for the extraction (not ports: the top cell has the stage's)
    lab in m1 0.2 $YIN
    lab out m1 [expr {$UNIT_W - 0.15}] $YIN
    lab a li 8.12 [expr {$YPC + 0.0}]
    lab VSS m1 1 0
    lab VDD m1 1 $YVDD
    lab vbn m3 3.47 $YVBN
    lab vbp m3 7.14 $YVBP
    lab clrb m3 $UNIT_CLRX $YVDD
    # the cell's box is its abutment box (origin at the VSS rail's centre), as the kit's cells have;
    # Magic reads the property in its 10 nm units (x100 an um; at x200 the GDS boundary came out twice the size)
    property FIXED_BBOX "0 0 [expr {round($UNIT_W * 100)}] [expr {round($YVDD * 100)}]"
    save guetra_unit
}
