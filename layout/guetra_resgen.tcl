# guetra_resgen.tcl: the residue generator of the weight-8 stage (spice/guetra_resgen.spice), drawn as
# hand-placed gate cells in Magic. proc draw_resgen makes the cell guetra_rgen (guetra_lib.tcl and
# guetra_unit.tcl sourced, guetra_unit drawn by draw_unit) and sets RESGEN_W and
# PIN_guetra_resgen(port) = {layer x y}. Sizes are typed in from the SPICE file; no SPICE is read.
# The cell holds the residue generator but its load copy XRL, which the stage places at the far end of
# the line row beside the line's load unit, so that ay's wire runs beside dd's and as long (ax and s are
# short alike); hence the cell's name differs from the schematic's guetra_resgen, and LVS flattens both.
# Frame (shared with guetra_trig): two rows level with the line row. Row 0: VSS rail y = 0, VDD rail
# y = 3.53; row 1 is row 0 mirrored (VDD 3.53 shared, VSS 7.06). One nwell band y = 1.765..5.295 holds
# both rows' PMOS. In each row (row-local y) the NMOS stand under 1.425 (down to 0.025, under the VSS
# rail, for the a1 latch's 1.4 um devices), the PMOS over 2.06 (up to 3.395: PMOS over 1.335 um wide
# are split in two fingers), and the gates' poly contacts sit at y = 1.70 between them: a gate's inputs
# are poly contacts there, its output an li column across that gap, and a net between neighbours runs
# on li along it. Taps: columns of rail taps (rs_tap) at most 12.3 um apart; the units carry their own.
# Floorplan, left to right (x in um):
#   row 1: tap (clrb) b-latch               |     |  tap C-element(cb keepers ab)  tap bbar nn neg  tap
#   row 0: tap s-latch(+s) i0 a1-latch(+ax) tap | XRU | tap xrl2 a-latch fb f  tap abar pn pos dout  tap
#          0 ........................... 13.0 | 14.4 .. 26.2 | 27.5 ...................................... 45.3
# XRU (guetra_unit, 11.80 x 7.06, VSS at 0 and VDD at 7.06) stands between the two sections, 1.3 um
# clear of the rows' wells, its VDD strapped on m1 to the rows' 3.53 in each gap; ax reaches XRU's
# input on m1 at y = 0.86, and ay leaves its output on m1 at y = 0.86 to a tap in the gap after it, the
# ay pin (m3), where the stage takes ay on to XRL. The vbn (y = -0.80), vbp (0.86) and clrb (7.06) m3
# lines run from the cell's left edge over the unit, as along the stage's line row. m3 runs (absolute
# y): din 1.70, s 2.96, dd 5.36 to the left edge pads (x = 0); pos 1.70, a 2.96, neg 5.36, b 6.00 to the
# right edge pads; se 4.22 and b 6.00 span the block, ay 2.33 from its tap; m2 drops to the gates. dout
# and f: m2 pads under the bottom rail (y = -0.60).
# Helpers are named rs_*, gate cells gate_*; every gate proc returns its right diffusion edge and
# records its pins in GP(inst.pin) = {x y row} (absolute um).

# ---- row-local drawing (y mirrored about 3.53 in row 1) ----
set RS_ROW 0
set RS_NT 1.425     ;# NMOS diffusion top (0.34 under the well at 1.765)
set RS_PB 2.06      ;# PMOS diffusion bottom (0.275 from the gap's poly contacts: licon.9 + psdm.5a)
set RS_PC 1.70      ;# poly contacts and the li run between the rows
set RS_H 7.06       ;# the two rows' height (VSS to VSS)
proc rs_f {e} { uplevel 1 [list expr $e] }
proc rs_ry {y} { global RS_ROW RS_H; if {$RS_ROW} { return [expr {$RS_H - $y}] }; return $y }
proc rs_R {layer x1 y1 x2 y2} {
    set a [rs_ry $y1]; set b [rs_ry $y2]
    r $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}
# diffusion of an NMOS (top at RS_NT) or a PMOS (bottom at RS_PB) island of width w, x0..x1
proc rs_nd {x0 x1 w} { global RS_NT; rs_R ndiff $x0 [rs_f {$RS_NT - $w}] $x1 $RS_NT }
proc rs_pd {x0 x1 w} { global RS_PB; rs_R pdiff $x0 $RS_PB $x1 [rs_f {$RS_PB + $w}] }
# a diffusion contact column at xc on an NMOS island of width w; a VSS contact's li runs down to the
# rail, any other keeps 0.17 from the rail's li and from the poly contacts' li. Returns its li's y0 y1.
proc rs_nc {xc w net} {
    global RS_NT
    set y0 [rs_f {$RS_NT - $w + 0.06}]
    if {$net ne "VSS"} { set y0 [rs_f {max($y0, 0.49)}] }
    set y1 [rs_f {min($RS_NT - 0.06, 1.275)}]
    rs_R ndc [rs_f {$xc - 0.085}] $y0 [rs_f {$xc + 0.085}] $y1
    rs_R li [rs_f {$xc - 0.085}] [rs_f {$y0 - 0.08}] [rs_f {$xc + 0.085}] [rs_f {$y1 + 0.08}]
    if {$net eq "VSS"} { rs_R li [rs_f {$xc - 0.085}] 0 [rs_f {$xc + 0.085}] $y1 }
    return [list [rs_f {$y0 - 0.08}] [rs_f {$y1 + 0.08}]]
}
proc rs_pcn {xc w net} {
    global RS_PB
    set y1 [rs_f {$RS_PB + $w - 0.06}]
    if {$net ne "VDD"} { set y1 [rs_f {min($y1, 3.04)}] }
    set y0 [rs_f {max($RS_PB + 0.06, 2.125)}]
    rs_R pdc [rs_f {$xc - 0.085}] $y0 [rs_f {$xc + 0.085}] $y1
    rs_R li [rs_f {$xc - 0.085}] [rs_f {$y0 - 0.08}] [rs_f {$xc + 0.085}] [rs_f {$y1 + 0.08}]
    if {$net eq "VDD"} { rs_R li [rs_f {$xc - 0.085}] $y0 [rs_f {$xc + 0.085}] 3.53 }
    return [list [rs_f {$y0 - 0.08}] [rs_f {$y1 + 0.08}]]
}
# gate poly of length l centred at xc from y0 to y1
proc rs_gp {xc l y0 y1} { rs_R poly [rs_f {$xc - $l / 2.0}] $y0 [rs_f {$xc + $l / 2.0}] $y1 }
# poly contact at (x, y): poly pad, contact, li pad
proc rs_pcg {x y} {
    rs_R poly [rs_f {$x - 0.135}] [rs_f {$y - 0.165}] [rs_f {$x + 0.135}] [rs_f {$y + 0.165}]
    rs_R pc [rs_f {$x - 0.085}] [rs_f {$y - 0.085}] [rs_f {$x + 0.085}] [rs_f {$y + 0.085}]
    rs_R li [rs_f {$x - 0.085}] [rs_f {$y - 0.175}] [rs_f {$x + 0.085}] [rs_f {$y + 0.175}]
}
# li -> m1 (mcon and m1 pad) at (x, y)
proc rs_mc {x y} {
    rs_R mcon [rs_f {$x - 0.085}] [rs_f {$y - 0.085}] [rs_f {$x + 0.085}] [rs_f {$y + 0.085}]
    rs_R m1 [rs_f {$x - 0.13}] [rs_f {$y - 0.16}] [rs_f {$x + 0.13}] [rs_f {$y + 0.16}]
}
# an li column from an NMOS contact's li up to a PMOS contact's li (a gate's output across the gap)
proc rs_licol {xc ny py} { rs_R li [rs_f {$xc - 0.085}] [lindex $ny 0] [rs_f {$xc + 0.085}] [lindex $py 1] }
# li along the gap row from xa to xb (a net between neighbouring gates)
proc rs_gapli {xa xb} { global RS_PC; rs_R li [rs_f {min($xa,$xb) - 0.085}] [rs_f {$RS_PC - 0.085}] [rs_f {max($xa,$xb) + 0.085}] [rs_f {$RS_PC + 0.085}] }
# a gate's pin: GP(inst.pin) = {x y_abs row}
proc rs_pin {inst p x ylocal} { global GP RS_ROW; set GP($inst.$p) [list [g $x] [g [rs_ry $ylocal]] $RS_ROW] }
proc rs_px {ip} { global GP; return [lindex $GP($ip) 0] }
proc rs_py {ip} { global GP; return [lindex $GP($ip) 1] }

# ---- gate cells: x0 is the left edge of the diffusion, row 0 or 1; each returns its right edge ----
# Columns: contact centre to gate centre 0.26 (so that a poly contact moved 0.10 off its gate keeps
# 0.21 from the next gate and 0.19 li spacing from an li column); diffusion ends 0.145 past a contact.

# inverter: pins in (poly contact in the gap), out (li column); nf = 2 splits both devices in two
# fingers around one output column, their gates joined by a poly bar in the gap under it
proc gate_inv {name x0 row wn wp {nf 1}} {
    global RS_ROW RS_NT RS_PB RS_PC
    set RS_ROW $row
    set fn [rs_f {$wn / $nf}]; set fp [rs_f {$wp / $nf}]
    set c0 [rs_f {$x0 + 0.145}]
    set c1 [rs_f {$c0 + 0.52}]
    set g0 [rs_f {$c0 + 0.26}]
    set x1 [rs_f {$c0 + 0.52 * $nf + 0.145}]
    rs_nd $x0 $x1 $fn; rs_pd $x0 $x1 $fp
    rs_nc $c0 $fn VSS; rs_pcn $c0 $fp VDD
    rs_licol $c1 [rs_nc $c1 $fn out] [rs_pcn $c1 $fp out]
    set gy0 [rs_f {$RS_NT - $fn - 0.13}]; set gy1 [rs_f {$RS_PB + $fp + 0.13}]
    rs_gp $g0 0.15 $gy0 $gy1
    if {$nf == 2} {
        set c2 [rs_f {$c1 + 0.52}]; set g1 [rs_f {$c1 + 0.26}]
        rs_nc $c2 $fn VSS; rs_pcn $c2 $fp VDD
        rs_gp $g1 0.15 $gy0 $gy1
        rs_R poly [rs_f {$g0 - 0.075}] [rs_f {$RS_PC - 0.075}] [rs_f {$g1 + 0.075}] [rs_f {$RS_PC + 0.075}]
    }
    rs_pcg [rs_f {$g0 - 0.10}] $RS_PC
    rs_pin $name in [rs_f {$g0 - 0.10}] $RS_PC
    rs_pin $name out $c1 $RS_PC
    return $x1
}

# a two-input gate's end: its two output contacts c0 and c2 joined on m1 at y = ym, the inputs' poly
# contacts (B on gate L0, A on L1) in the gap, and its pins recorded
proc rs_gate2_out {name c0 c2 L0 L1 ym} {
    global RS_PC
    rs_mc $c0 $ym; rs_mc $c2 $ym
    rs_R m1 $c0 [rs_f {$ym - 0.07}] $c2 [rs_f {$ym + 0.07}]
    rs_pcg [rs_f {$L0 - 0.10}] $RS_PC; rs_pcg [rs_f {$L1 - 0.10}] $RS_PC
    rs_pin $name B [rs_f {$L0 - 0.10}] $RS_PC
    rs_pin $name A [rs_f {$L1 - 0.10}] $RS_PC
    rs_pin $name out $c2 $RS_PC
}

# two-input NAND, out = !(A & B), A next to the output in the NMOS stack; pins A, B (poly contacts
# in the gap: B reachable along the gap from the left, A from below on m1), out (li column).
# nfp = 1: N [VSS] B A [out], P [out] B [VDD] A [out], the PMOS out contacts joined on m1.
# nfp = 2 (each PMOS in two fingers): P [VDD] B [out] B [VDD] A [out] A [VDD], N [VSS] B A [out]
# under the middle two gates; the B gates joined by a poly bar over the PMOS, the A gates too.
proc gate_nand2 {name x0 row wn wp {nfp 1}} {
    global RS_ROW RS_NT RS_PB RS_PC
    set RS_ROW $row
    set c0 [rs_f {$x0 + 0.145}]
    for {set i 0} {$i <= 4} {incr i} { set c($i) [rs_f {$c0 + 0.52 * $i}]; set L($i) [rs_f {$c($i) + 0.26}] }
    set ny0 [rs_f {$RS_NT - $wn - 0.13}]
    if {$nfp == 1} {
        set x1 [rs_f {$c(2) + 0.145}]
        rs_nd $x0 $x1 $wn; rs_pd $x0 $x1 $wp
        rs_nc $c(0) $wn VSS
        set pyo [rs_pcn $c(0) $wp out]; rs_pcn $c(1) $wp VDD
        rs_licol $c(2) [rs_nc $c(2) $wn out] [rs_pcn $c(2) $wp out]
        set py1 [rs_f {$RS_PB + $wp + 0.13}]
        rs_gp $L(0) 0.15 $ny0 $py1; rs_gp $L(1) 0.15 $ny0 $py1
        set ym [g [rs_f {([lindex $pyo 0] + [lindex $pyo 1]) / 2.0}]]
        rs_gate2_out $name $c(0) $c(2) $L(0) $L(1) $ym
        return $x1
    }
    set fp [rs_f {$wp / 2.0}]
    set x1 [rs_f {$c(4) + 0.145}]
    rs_pd $x0 $x1 $fp
    rs_nd [rs_f {$c(1) - 0.145}] [rs_f {$c(3) + 0.145}] $wn
    foreach i {0 2 4} { rs_pcn $c($i) $fp VDD }
    set pyo [rs_pcn $c(1) $fp out]
    rs_nc $c(1) $wn VSS
    rs_licol $c(3) [rs_nc $c(3) $wn out] [rs_pcn $c(3) $fp out]
    set pt [rs_f {$RS_PB + $fp}]
    set by0 [rs_f {$pt + 0.075}]; set by1 [rs_f {$pt + 0.255}]
    rs_gp $L(0) 0.15 [rs_f {$RS_PC - 0.165}] $by1
    rs_gp $L(1) 0.15 $ny0 $by1
    rs_gp $L(2) 0.15 $ny0 $by1
    rs_gp $L(3) 0.15 [rs_f {$RS_PB - 0.13}] $by1
    rs_R poly [rs_f {$L(0) - 0.075}] $by0 [rs_f {$L(1) + 0.075}] $by1
    rs_R poly [rs_f {$L(2) - 0.075}] $by0 [rs_f {$L(3) + 0.075}] $by1
    set ym [g [rs_f {([lindex $pyo 0] + [lindex $pyo 1]) / 2.0}]]
    rs_mc $c(1) $ym; rs_mc $c(3) $ym
    rs_R m1 $c(1) [rs_f {$ym - 0.07}] $c(3) [rs_f {$ym + 0.07}]
    rs_pcg $L(0) $RS_PC; rs_pcg [rs_f {$L(2) - 0.10}] $RS_PC
    rs_pin $name B $L(0) $RS_PC
    rs_pin $name A [rs_f {$L(2) - 0.10}] $RS_PC
    rs_pin $name out $c(3) $RS_PC
    return $x1
}

# two-input NOR, out = !(A | B), A next to the output in the PMOS stack; pins A, B (poly contacts in
# the gap: B reachable along the gap from the left, A from above on m2), out (li column).
# N [out] B [VSS] A [out], the NMOS out contacts joined on m1; P [VDD] B A [out]
proc gate_nor2 {name x0 row wn wp} {
    global RS_ROW RS_NT RS_PB RS_PC
    set RS_ROW $row
    set c0 [rs_f {$x0 + 0.145}]
    for {set i 0} {$i <= 2} {incr i} { set c($i) [rs_f {$c0 + 0.52 * $i}]; set L($i) [rs_f {$c($i) + 0.26}] }
    set x1 [rs_f {$c(2) + 0.145}]
    rs_nd $x0 $x1 $wn; rs_pd $x0 $x1 $wp
    set nyo [rs_nc $c(0) $wn out]; rs_nc $c(1) $wn VSS
    rs_pcn $c(0) $wp VDD
    rs_licol $c(2) [rs_nc $c(2) $wn out] [rs_pcn $c(2) $wp out]
    set ny0 [rs_f {$RS_NT - $wn - 0.13}]; set py1 [rs_f {$RS_PB + $wp + 0.13}]
    rs_gp $L(0) 0.15 $ny0 $py1; rs_gp $L(1) 0.15 $ny0 $py1
    set ym [g [rs_f {max([lindex $nyo 0] + 0.16, 0.57)}]]
    rs_gate2_out $name $c(0) $c(2) $L(0) $L(1) $ym
    return $x1
}

# a latch's or C-element's output inverter: source contact c5, output contact c6, gate g; its input
# from contact `from` along the gap; the output taken back on li and m1 at y = yq to a gate contact at fbx.
# Returns its right diffusion edge
proc rs_outinv {c5 c6 g wno wpo from fbx yq} {
    global RS_NT RS_PB RS_PC
    set xe [rs_f {$c6 + 0.145}]
    rs_nd [rs_f {$c5 - 0.145}] $xe $wno; rs_pd [rs_f {$c5 - 0.145}] $xe $wpo
    rs_nc $c5 $wno VSS; rs_pcn $c5 $wpo VDD
    rs_licol $c6 [rs_nc $c6 $wno out] [rs_pcn $c6 $wpo out]
    rs_gp $g 0.15 [rs_f {$RS_NT - $wno - 0.13}] [rs_f {$RS_PB + $wpo + 0.13}]
    rs_pcg [rs_f {$g - 0.10}] $RS_PC
    rs_gapli $from [rs_f {$g - 0.10}]
    rs_R li [rs_f {$c6 - 0.085}] [rs_f {$yq - 0.2}] [rs_f {$c6 + 0.085}] [rs_f {$yq + 0.2}]
    rs_mc $c6 $yq; rs_mc $fbx $yq
    rs_R m1 $fbx [rs_f {$yq - 0.07}] $c6 [rs_f {$yq + 0.07}]
    return $xe
}

# set/clear latch, qb = !(en & (x | q)), and its output inverter q = !qb (a second inverter on qb,
# out2, when wn2 > 0). Pins en, x (poly contacts in the gap; reach them from above or below on m2),
# q, out2 (li columns), qb (the li run in the gap). Columns:
#   N  [VSS] en [m] x [qb]  |  [qb] q [m]      |  [VSS] qb [q]  |  [VSS] qb [out2]
#   P  [VDD] en [qb] x (k)    q [VDD]          |  [VDD] qb [q]  |  [VDD] qb [out2]
# (x and en one island of width wx, the feedback NMOS its own island); m's two contacts joined on m1
# over the NMOS, qb on li from the NMOS up the gap to the PMOS reset's drain and along the gap to the
# output inverter; q fed back on m1 to the q gates' contact over the PMOS.
proc gate_latch {name x0 row wx wf wp wno wpo {wn2 0} {wp2 0}} {
    global RS_ROW RS_NT RS_PB RS_PC
    set RS_ROW $row
    set c0 [rs_f {$x0 + 0.145}]
    set c1 [rs_f {$c0 + 0.52}]; set c2 [rs_f {$c1 + 0.52}]; set c3 [rs_f {$c2 + 0.56}]
    set c4 [rs_f {$c3 + 0.52}]; set c5 [rs_f {$c4 + 0.56}]; set c6 [rs_f {$c5 + 0.52}]
    set L0 [rs_f {$c0 + 0.26}]; set L1 [rs_f {$c1 + 0.26}]; set L2 [rs_f {$c3 + 0.26}]; set g3 [rs_f {$c5 + 0.26}]
    set yq 2.86
    # NMOS: en and x on one island, the feedback NMOS on its own
    rs_nd [rs_f {$c0 - 0.145}] [rs_f {$c2 + 0.145}] $wx
    rs_nc $c0 $wx VSS
    set nm1 [rs_nc $c1 $wx m]
    set nq [rs_nc $c2 $wx qb]
    rs_nd [rs_f {$c3 - 0.145}] [rs_f {$c4 + 0.145}] $wf
    set nb [rs_nc $c3 $wf qb]
    rs_nc $c4 $wf m
    # PMOS: reset, and the keeper pair in series (k without contact)
    rs_pd [rs_f {$c0 - 0.145}] [rs_f {$c4 + 0.145}] $wp
    rs_pcn $c0 $wp VDD
    set pq [rs_pcn $c1 $wp qb]
    rs_pcn $c4 $wp VDD
    # gates: en and x through both rows, q from the feedback NMOS over the PMOS to its contact
    set ny [rs_f {$RS_NT - $wx - 0.13}]; set pt [rs_f {$RS_PB + $wp + 0.13}]
    rs_gp $L0 0.15 $ny $pt
    rs_gp $L1 0.15 $ny $pt
    rs_gp $L2 0.15 [rs_f {$RS_NT - $wf - 0.13}] [rs_f {$yq + 0.165}]
    rs_pcg [rs_f {$L0 - 0.10}] $RS_PC
    rs_pcg [rs_f {$L1 - 0.10}] $RS_PC
    rs_pcg [rs_f {$L2 - 0.10}] $yq
    # qb: the two NMOS drains bridged on li, up the gap at c2, along the PMOS row to the reset's drain
    rs_R li [rs_f {$c2 - 0.085}] [lindex $nb 0] [rs_f {$c3 + 0.085}] [lindex $nb 1]
    rs_R li [rs_f {$c2 - 0.085}] [lindex $nq 1] [rs_f {$c2 + 0.085}] [lindex $pq 1]
    rs_R li [rs_f {$c1 - 0.085}] [lindex $pq 0] [rs_f {$c2 + 0.085}] [lindex $pq 1]
    # m: the two NMOS contacts joined on m1 over the NMOS
    set ym 1.17
    rs_mc $c1 $ym; rs_mc $c4 $ym
    rs_R m1 $c1 [rs_f {$ym - 0.07}] $c4 [rs_f {$ym + 0.07}]
    # output inverter, q back to the feedback gates
    set xe [rs_outinv $c5 $c6 $g3 $wno $wpo $c2 [rs_f {$L2 - 0.10}] $yq]
    rs_pin $name en [rs_f {$L0 - 0.10}] $RS_PC
    rs_pin $name x [rs_f {$L1 - 0.10}] $RS_PC
    rs_pin $name qb $c2 $RS_PC
    rs_pin $name q $c6 $RS_PC
    if {$wn2 > 0} {
        set c7 [rs_f {$c6 + 0.56}]; set c8 [rs_f {$c7 + 0.52}]; set g4 [rs_f {$c7 + 0.26}]
        set xe [rs_f {$c8 + 0.145}]
        rs_nd [rs_f {$c7 - 0.145}] $xe $wn2; rs_pd [rs_f {$c7 - 0.145}] $xe $wp2
        rs_nc $c7 $wn2 VSS; rs_pcn $c7 $wp2 VDD
        rs_licol $c8 [rs_nc $c8 $wn2 out2] [rs_pcn $c8 $wp2 out2]
        rs_gp $g4 0.15 [rs_f {$RS_NT - $wn2 - 0.13}] [rs_f {$RS_PB + $wp2 + 0.13}]
        rs_R poly [rs_f {$g3 - 0.075}] [rs_f {$RS_PC - 0.075}] [rs_f {$g4 + 0.075}] [rs_f {$RS_PC + 0.075}]
        rs_pin $name out2 $c8 $RS_PC
    }
    return $xe
}

# Muller C-element cb = C(a, b) inverted, with weak keepers and its output inverter ab. Each keeper is a
# least-size switch S on ab at cb and, at the rail, a long device R (L = lk) whose gate is on the other rail,
# so always on: R makes the keeper weak and takes no charge from ab. Pins a, b (poly contacts in the gap,
# reach from above or below on m2), cb (li column; the gap run towards the output inverter), ab (li
# column). Columns:
#   N  [VSS] b (cb_n) a [cb]  |  [cb] S(ab) (ck_n) R(VDD) [VSS]  |  R_p's strip  |  [VSS] cb [ab]
#   P  [cb]  b (cb_m) a [VDD] |  [cb] S(ab) (ck_p) R(VSS) [VDD]  |  R_p's strip  |  [VDD] cb [ab]
# S's gates: one poly column, contact over the PMOS (y = 2.86), where ab comes back on m1 from the output
# inverter. R_n's gate: a poly contact under its island, up on m2 to the VDD rail (3.53). R_p's gate: a
# poly strip over the top of its island, down past the islands' right end to a contact under the NMOS
# island, whose li joins the R_n rail contact's li to VSS. cb's PMOS contacts joined on m1 over the PMOS.
proc gate_celem {name x0 row wn wp wk lk wno wpo} {
    global RS_ROW RS_NT RS_PB RS_PC
    set RS_ROW $row
    set c0 [rs_f {$x0 + 0.145}]; set c2 [rs_f {$c0 + 1.04}]
    set L0 [rs_f {$c0 + 0.26}]; set L1 [rs_f {$c0 + 0.78}]
    set c3 [rs_f {$c2 + 0.56}]; set Ls [rs_f {$c3 + 0.26}]
    set Rl [rs_f {$Ls + 0.075 + 0.30}]; set Rr [rs_f {$Rl + $lk}]; set c4 [rs_f {$Rr + 0.185}]
    set xst [rs_f {$c4 + 0.30}]
    set c5 [rs_f {$c4 + 0.96}]; set g5 [rs_f {$c5 + 0.26}]; set c6 [rs_f {$c5 + 0.52}]
    set yq 2.86
    set ylo 0.62
    # series stacks
    rs_nd $x0 [rs_f {$c2 + 0.145}] $wn; rs_pd $x0 [rs_f {$c2 + 0.145}] $wp
    rs_nc $c0 $wn VSS
    set ncb [rs_nc $c2 $wn cb]
    set pcb [rs_pcn $c0 $wp cb]
    rs_pcn $c2 $wp VDD
    set ny [rs_f {$RS_NT - $wn - 0.13}]; set pt [rs_f {$RS_PB + $wp + 0.13}]
    rs_gp $L0 0.15 $ny $pt; rs_gp $L1 0.15 $ny $pt
    rs_pcg $L0 $RS_PC; rs_pcg $L1 $RS_PC
    # keepers: islands [cb] S (ck) R [rail]
    set kn0 [rs_f {$RS_NT - $wk}]; set kp1 [rs_f {$RS_PB + $wk}]
    rs_nd [rs_f {$c3 - 0.145}] [rs_f {$c4 + 0.145}] $wk; rs_pd [rs_f {$c3 - 0.145}] [rs_f {$c4 + 0.145}] $wk
    set nk [rs_nc $c3 $wk cb]
    rs_licol $c3 $nk [rs_pcn $c3 $wk cb]
    set nv [rs_nc $c4 $wk VSS]; rs_pcn $c4 $wk VDD
    # S: one column over both islands, its contact over the PMOS (ab)
    rs_gp $Ls 0.15 [rs_f {$kn0 - 0.13}] [rs_f {$yq + 0.165}]
    rs_pcg $Ls $yq
    # R_n (gate VDD): a block over the NMOS island, a pad under it, m2 up to the VDD rail
    set xrn [rs_f {$Rl + 0.50}]
    rs_R poly $Rl [rs_f {$kn0 - 0.13}] $Rr [rs_f {$RS_NT + 0.13}]
    rs_R poly [rs_f {$xrn - 0.135}] [rs_f {$ylo - 0.165}] [rs_f {$xrn + 0.135}] [rs_f {$kn0 - 0.13}]
    rs_pcg $xrn $ylo
    rs_mc $xrn $ylo
    set ya [g [rs_ry $ylo]]; set yv [g [rs_ry 3.53]]
    via12 $xrn $ya; via12 $xrn $yv
    rs_vm2 $xrn $ya $yv
    # R_p (gate VSS): a block over the PMOS island, a bar over its top to the strip right of the islands,
    # the strip down to a contact under the NMOS island, li to the R_n rail contact's VSS li
    set ytb [rs_f {$kp1 + 0.13}]
    rs_R poly $Rl [rs_f {$RS_PB - 0.13}] $Rr $ytb
    rs_R poly [rs_f {$Rr - 0.30}] $ytb [rs_f {$xst + 0.075}] [rs_f {$ytb + 0.15}]
    rs_R poly [rs_f {$xst - 0.075}] [rs_f {$ylo - 0.165}] [rs_f {$xst + 0.075}] [rs_f {$ytb + 0.15}]
    rs_pcg $xst $ylo
    rs_R li [rs_f {$c4 - 0.085}] [rs_f {$ylo - 0.175}] $xst [rs_f {$ylo + 0.175}]
    # cb: NMOS contacts bridged on li, PMOS contacts on m1
    rs_R li [rs_f {$c2 - 0.085}] [lindex $nk 0] [rs_f {$c3 + 0.085}] [lindex $nk 1]
    set ym 2.23
    rs_mc $c0 $ym; rs_mc $c3 $ym
    rs_R m1 $c0 [rs_f {$ym - 0.07}] $c3 [rs_f {$ym + 0.07}]
    # output inverter, ab back to S's contact
    set xe [rs_outinv $c5 $c6 $g5 $wno $wpo $c3 $Ls $yq]
    rs_pin $name b $L0 $RS_PC
    rs_pin $name a $L1 $RS_PC
    rs_pin $name cb $c3 $RS_PC
    rs_pin $name ab $c6 $RS_PC
    return $xe
}

# ---- block furniture ----
# rails (m1 and li, 0.48 wide, at 0, 3.53, 7.06) and the nwell band, x0..x1; nolix: x intervals with
# no li rail at y = 0 (a kit cell's own li there)
proc rs_rails {x0 x1 {nolix {}}} {
    foreach y {0 3.53 7.06} {
        r m1 $x0 [rs_f {$y - 0.24}] $x1 [rs_f {$y + 0.24}]
        if {$y != 0} { r li $x0 [rs_f {$y - 0.24}] $x1 [rs_f {$y + 0.24}]; continue }
        set a $x0
        foreach iv [concat [lsort -real -index 0 $nolix] [list [list $x1 $x1]]] {
            lassign $iv b c
            if {$b > $a} { r li $a -0.24 $b 0.24 }
            set a $c
        }
    }
    r nwell $x0 1.765 $x1 5.295
}
# a tap column at x (0.45 wide): substrate taps in both VSS rails, a well tap in the VDD rail, each
# with its li -> m1 contacts; keep 0.27 of clear diffusion-free field on each side
proc rs_tap {x} {
    foreach {y d c} {0 psd psc 3.53 nsd nsc 7.06 psd psc} {
        r $d $x [rs_f {$y - 0.2}] [rs_f {$x + 0.45}] [rs_f {$y + 0.2}]
        r $c [rs_f {$x + 0.14}] [rs_f {$y - 0.085}] [rs_f {$x + 0.31}] [rs_f {$y + 0.085}]
        r mcon [rs_f {$x + 0.14}] [rs_f {$y - 0.085}] [rs_f {$x + 0.31}] [rs_f {$y + 0.085}]
    }
}
# a wire on one layer from (x1, y1) to (x2, y2) (one of them equal), width w, its ends w/2 past them
proc rs_wire {layer w x1 y1 x2 y2} {
    set h [rs_f {$w / 2.0}]
    r $layer [rs_f {min($x1,$x2) - $h}] [rs_f {min($y1,$y2) - $h}] [rs_f {max($x1,$x2) + $h}] [rs_f {max($y1,$y2) + $h}]
}
# absolute-coordinate contacts: li -> m1 -> m2 at a pin, m2 -> m3
proc rs_at_m2 {x y} { stack_li_m2 $x $y }
proc rs_at_m3 {x y} { via23 $x $y }

# ---- the block ----
proc rs_stk {ip} { rs_at_m2 [rs_px $ip] [rs_py $ip] }                       ;# li -> m2 at a pin
proc rs_stk3 {ip} { rs_at_m2 [rs_px $ip] [rs_py $ip]; rs_at_m3 [rs_px $ip] [rs_py $ip] } ;# li -> m3 at a pin
proc rs_vm2 {x y0 y1} { rs_wire m2 0.14 $x $y0 $x $y1 }                 ;# m2 column
proc rs_hm3 {y x0 x1} { rs_wire m3 0.30 $x0 $y $x1 $y }                 ;# m3 run

proc draw_resgen {} {
    global UNIT_W UNIT_TAPX YIN YVBN YVBP YVDD RESGEN_W PIN_guetra_resgen GP RS_PC
    array unset GP
    load guetra_rgen -force
    # m3 tracks (absolute y), 0.63 apart (a via's 0.33 pad to the next run): vbn -0.80, vbp 0 (over the VSS rail), clrb 7.06
    # (the stage's lines, carried on over the units); din and pos 1.70 and dd and neg 5.36 (the rows' gap
    # rows, where the pins' contacts stand), ay 2.33, s and a 2.96, se 4.22, b 6.00 (ay at 3.59, beside
    # se, took 1.5 fF from se)
    set Ydin 1.70; set Ys 2.96; set Yay 2.33; set Yse 4.22; set Ydd 5.36; set Yb 6.00
    set Ypos 1.70; set Ya 2.96; set Yneg 5.36

    # ==== left section: taps at 0.30 and 12.30 ====
    set xL1 13.02
    rs_rails 0 $xL1
    rs_tap 0.30; rs_tap 12.30
    # row 0: s latch (x = din, en = clrb, q = se, out2 = s), i0, a1 latch (x = dn, en = se, q = a1e, out2 = ax)
    set x [gate_latch sl 1.02 0 1.0 0.42 0.42 0.64 1.26 0.42 0.84]
    set x [gate_inv i0 [rs_f {$x + 0.27}] 0 1.0 2.0 2]
    set x [gate_latch a1 [rs_f {$x + 0.27}] 0 1.4 0.42 0.42 0.64 1.26 0.42 0.84]
    # row 1: b latch (x = dd, en = se, q = b), where it stood beside the clear inverter of the earlier cut (the
    # clear now comes active low from the stage: 1.02 .. 1.83 holds only the clear's m2 drop), so that b's
    # wiring stays as extracted
    set x [gate_latch bl [rs_f {1.83 + 0.27}] 1 1.0 0.42 0.42 0.5 1.0]

    # din: left edge pad on m3, down to the s latch's set gate and i0's input
    rs_stk3 sl.x; rs_stk3 i0.in
    rs_hm3 $Ydin 0.15 [rs_px i0.in]
    # dn: i0's output up its li column, on m1 over the PMOS to the a1 latch's set gate
    set ::RS_ROW 0
    set yd 2.95
    rs_mc [rs_px i0.out] $yd
    rs_mc [rs_px a1.x] $RS_PC
    rs_wire m1 0.14 [rs_px i0.out] $yd [rs_px a1.x] $yd
    rs_wire m1 0.14 [rs_px a1.x] $RS_PC [rs_px a1.x] $yd
    # clrb: from the m3 line at 7.06 down on m2 to the s latch's enable
    set xcb 1.685
    rs_at_m3 $xcb 7.06
    rs_stk sl.en
    rs_vm2 $xcb 7.06 2.30
    rs_wire m2 0.14 [rs_px sl.en] 2.30 $xcb 2.30
    rs_vm2 [rs_px sl.en] [rs_py sl.en] 2.30
    # s: the line's input, from the second inverter up on m2 to m3 and out at the left edge
    rs_at_m2 [rs_px sl.out2] $Ys
    rs_at_m3 [rs_px sl.out2] $Ys
    rs_hm3 $Ys 0.15 [rs_px sl.out2]
    # se: the s latch's q (its feedback pad over the PMOS) up on m2 to the se spine
    set yq 2.86
    via12 [rs_px sl.q] $yq
    rs_vm2 [rs_px sl.q] $yq $Yse
    rs_at_m3 [rs_px sl.q] $Yse
    foreach ip {a1.en bl.en} {
        rs_stk $ip; rs_vm2 [rs_px $ip] [rs_py $ip] $Yse; rs_at_m3 [rs_px $ip] $Yse
    }
    # dd: left edge pad on m3 to the b latch's set gate
    rs_stk3 bl.x
    rs_hm3 $Ydd 0.15 [rs_px bl.x]
    # b: the b latch's q pad (row 1, y = 7.06 - 2.86) up on m2 to the b spine
    set yqb [rs_f {7.06 - $yq}]
    via12 [rs_px bl.q] $yqb
    rs_vm2 [rs_px bl.q] $yqb $Yb
    rs_at_m3 [rs_px bl.q] $Yb
    # ax: the a1 latch's second output on m1 at y = 0.86 into XRU's input wire
    set xa [rs_px a1.out2]
    r li [rs_f {$xa - 0.085}] 0.70 [rs_f {$xa + 0.085}] 1.10
    mcon_at $xa $YIN
    r m1 [rs_f {$xa - 0.13}] [rs_f {$YIN - 0.16}] [rs_f {$xa + 0.13}] [rs_f {$YIN + 0.16}]

    # ==== the driver unit's copy XRU, 1.38 um clear of the left rows' well ====
    set xU 14.40
    set xUE [rs_f {$xU + $UNIT_W}]
    rs_wire m1 0.14 $xa $YIN $xU $YIN
    box [g $xU]um 0um [g $xU]um 0um
    getcell guetra_unit
    identify xru
    # VDD: the rows' rail (3.53) to the units' rail (7.06) on m1 in each gap
    r m1 $xL1 3.29 13.75 3.77
    r m1 13.45 3.29 13.75 7.30
    r m1 13.45 6.82 $xU 7.30
    set xR0 [rs_f {$xUE + 1.30}]
    r m1 [rs_f {$xUE + 0.55}] 3.29 $xR0 3.77
    r m1 [rs_f {$xUE + 0.55}] 3.29 [rs_f {$xUE + 0.85}] 7.30
    r m1 $xUE 6.82 [rs_f {$xUE + 0.85}] 7.30
    # bias and clear lines on m3 from the cell's left edge over the unit (its pads lie on them)
    rs_hm3 $YVBN 0.15 [rs_f {$xUE - 0.1}]
    rs_hm3 $YVBP 0.15 [rs_f {$xUE - 0.1}]
    rs_hm3 $YVDD 0.15 [rs_f {$xUE - 0.1}]
    # ay: XRU's output, on m1 at y = 0.86 out of its right edge to a tap 0.40 um into the gap, up on m2
    # to its m3 run (the ay pin; the stage carries ay on m4 to XRL)
    set xt [rs_f {$xUE + 0.40}]
    rs_wire m1 0.14 [rs_f {$xUE - 0.1}] $YIN $xt $YIN
    via12 $xt $YIN
    rs_vm2 $xt $YIN $Yay
    rs_at_m3 $xt $Yay

    # ==== right section: taps at xR0 + 0.27, by the middle, and at the end ====
    # row 1: C-element (a, b -> cb, ab) | tap | bbar, nn, neg
    # row 0: xrl2 (kit inv_1 on ay), a latch (ay -> a), fb = !(cb & se), f | tap | abar, pn, pos, dout
    # fb stands under the end of cb's run along the C-element's gap (one m2 column), nn over dout's B
    set t2 [rs_f {$xR0 + 0.27}]
    set xk [rs_f {$xR0 + 1.0}]
    box [g $xk]um 0um [g $xk]um 0um
    getcell sky130_fd_sc_hd__inv_1
    identify xrl2
    r m1 $xk 2.48 [rs_f {$xk + 1.38}] 3.77
    set x [gate_latch al [rs_f {$xk + 2.0}] 0 1.0 0.42 0.42 0.5 1.0]
    set y [gate_celem ce [rs_f {$xR0 + 1.0}] 1 0.64 0.84 0.42 4.0 0.42 0.84]
    # cb's contact: on its gap run just short of the output inverter's contact (0.235 left of it)
    set xcb [rs_f {[rs_px ce.ab] - 0.52 - 0.075}]
    set x [gate_nand2 fb [rs_f {max($x + 0.27, $xcb - 0.825)}] 0 0.42 0.42]
    if {abs([rs_px fb.A] - $xcb) > 0.003} { error "fb.A [rs_px fb.A] is not under cb's contact $xcb" }
    set x [gate_inv fi [rs_f {$x + 0.27}] 0 0.42 0.84]
    set tm [g [rs_f {max($x, $y) + 0.27}]]
    set x [gate_inv abi [rs_f {$tm + 0.72}] 0 0.84 1.68 2]
    set x [gate_nand2 pn [rs_f {$x + 0.27}] 0 0.84 1.68 2]
    set x [gate_inv poi [rs_f {$x + 0.27}] 0 0.42 0.84]
    set x [gate_nand2 do [rs_f {$x + 0.27}] 0 1.26 1.26]
    # row 1's phase group: neg's input contact right over dout's B
    set xng [rs_f {[rs_px do.B] - 0.305}]
    set xnn [rs_f {$xng - 0.27 - 2.37}]
    set y [gate_inv bbi [rs_f {$xnn - 0.27 - 1.33}] 1 0.84 1.68 2]
    if {$y > $xnn - 0.27 + 0.001 || [rs_px bbi.in] < $tm + 0.72} { error "row 1's phase group does not fit" }
    set y [gate_nand2 nn $xnn 1 0.84 1.68 2]
    set y [gate_inv ngi [rs_f {$y + 0.27}] 1 0.42 0.84]
    set t3 [g [rs_f {max($x, $y) + 0.27}]]
    set xE [rs_f {$t3 + 0.72}]
    rs_rails $xR0 $xE [list [list $xk [rs_f {$xk + 1.38}]]]
    rs_tap $t2; rs_tap $tm; rs_tap $t3
    # the rows' VSS rail at 0 runs on under the units (theirs) and across the gaps
    r m1 $xL1 -0.24 $xR0 0.24

    # neighbours on li along the gap: abar -> pn.B, pn -> pos, fb -> f; bbar -> nn.B, nn -> neg
    global RS_ROW
    set RS_ROW 0
    rs_gapli [rs_px abi.out] [rs_px pn.B]
    rs_gapli [rs_px pn.out] [rs_px poi.in]
    rs_gapli [rs_px fb.out] [rs_px fi.in]
    set RS_ROW 1
    rs_gapli [rs_px bbi.out] [rs_px nn.B]
    rs_gapli [rs_px nn.out] [rs_px ngi.in]
    # cb -> fb's A: one m2 column from cb's run (row 1) down to fb's A contact (row 0)
    rs_at_m2 $xcb [rs_py ce.cb]; rs_stk fb.A; rs_vm2 $xcb [rs_py ce.cb] [rs_py fb.A]
    # ay: its m3 run to xrl2's input and the a latch's set gate
    set ax [g [rs_f {$xk + 0.485}]]
    rs_at_m2 $ax 1.195
    rs_vm2 $ax 1.195 $Yay
    rs_at_m3 $ax $Yay
    rs_stk al.x; rs_vm2 [rs_px al.x] [rs_py al.x] $Yay; rs_at_m3 [rs_px al.x] $Yay
    rs_hm3 $Yay $xt [rs_px al.x]
    # se: spine on to the a latch's enable and the f gate's se input
    foreach ip {al.en fb.B} {
        rs_stk $ip; rs_vm2 [rs_px $ip] [rs_py $ip] $Yse; rs_at_m3 [rs_px $ip] $Yse
    }
    rs_hm3 $Yse [rs_px bl.en] [rs_px fb.B]
    # a: the a latch's q pad up to its m3 run (2.96), down to the C-element's a, abar and nn.A
    via12 [rs_px al.q] $yq
    rs_vm2 [rs_px al.q] $yq $Ya
    rs_at_m3 [rs_px al.q] $Ya
    foreach ip {ce.a abi.in nn.A} {
        rs_stk $ip; rs_vm2 [rs_px $ip] [rs_py $ip] $Ya; rs_at_m3 [rs_px $ip] $Ya
    }
    rs_hm3 $Ya [rs_px ce.a] [rs_f {$xE - 0.15}]
    # b: spine from the b latch to the C-element's b, bbar, pn.A and the right edge
    foreach ip {ce.b bbi.in pn.A} {
        rs_stk $ip; rs_vm2 [rs_px $ip] [rs_py $ip] $Yb; rs_at_m3 [rs_px $ip] $Yb
    }
    rs_hm3 $Yb [rs_px bl.q] [rs_f {$xE - 0.15}]
    # pos and neg: up from their li columns to m3 runs to the right edge
    rs_stk3 poi.out; rs_hm3 $Ypos [rs_px poi.out] [rs_f {$xE - 0.15}]
    rs_stk3 ngi.out; rs_hm3 $Yneg [rs_px ngi.out] [rs_f {$xE - 0.15}]
    # nn -> dout's B: from the nn/neg run down on m2 to m1 at y = 1.10 over row 0's NMOS, up to do.B
    set xn [rs_f {[rs_px nn.out] + 0.065}]
    rs_at_m2 $xn [rs_py nn.out]; rs_vm2 $xn [rs_py nn.out] 1.10; via12 $xn 1.10
    set RS_ROW 0
    rs_mc [rs_px do.B] $RS_PC
    rs_wire m1 0.14 $xn 1.10 [rs_px do.B] 1.10
    rs_wire m1 0.14 [rs_px do.B] 1.10 [rs_px do.B] $RS_PC
    # pn -> dout's A: from the pn/pos run down on m2 to y = 0.60, along to do.A
    set xp [rs_f {([rs_px pn.out] + [rs_px poi.in]) / 2.0}]
    set ylo 0.60
    rs_at_m2 $xp [rs_py pn.out]; rs_vm2 $xp [rs_py pn.out] $ylo
    rs_stk do.A; rs_vm2 [rs_px do.A] [rs_py do.A] $ylo
    rs_wire m2 0.14 $xp $ylo [rs_px do.A] $ylo
    # dout and f: m2 pads under the bottom rail (dout's contact on its NMOS drain, clear of do.A's pad)
    foreach ip {do.out fi.out} yy [list 0.95 [rs_py fi.out]] {
        rs_at_m2 [rs_px $ip] $yy
        rs_vm2 [rs_px $ip] $yy -0.55
        r m2 [rs_f {[rs_px $ip] - 0.15}] -0.75 [rs_f {[rs_px $ip] + 0.15}] -0.45
    }
    # VSS of the rows' top rail (7.06) to the bottom rail on m2 at the outer tap columns
    foreach tx [list 0.525 [rs_f {$t3 + 0.225}]] {
        via12 $tx 0; via12 $tx 7.06; rs_vm2 $tx 0 7.06
    }

    # ==== ports (SPICE order), on metal in this cell; PIN_guetra_resgen(port) = {layer x y} ====
    set RESGEN_W [g $xE]
    array unset PIN_guetra_resgen
    set pins [list \
        din m3 0.20 $Ydin  dd m3 0.20 $Ydd  clrb m3 0.20 $YVDD  s m3 0.20 $Ys \
        a m3 [rs_f {$xE - 0.20}] $Ya  b m3 [rs_f {$xE - 0.20}] $Yb \
        f m2 [rs_px fi.out] -0.60  dout m2 [rs_px do.out] -0.60 \
        pos m3 [rs_f {$xE - 0.20}] $Ypos  neg m3 [rs_f {$xE - 0.20}] $Yneg \
        vbn m3 0.20 $YVBN  vbp m3 0.20 $YVBP  VDD m1 0.20 3.53  VSS m1 0.20 0  ay m3 $xt $Yay]
    set k 0
    foreach {pn ly lx lyy} $pins {
        incr k
        lab $pn $ly $lx $lyy $k
        set PIN_guetra_resgen($pn) [list $ly [g $lx] [g $lyy]]
    }
    property FIXED_BBOX "0 0 [expr {round($xE * 100)}] [expr {round(7.06 * 100)}]"
    save guetra_rgen
    return $xE
}
