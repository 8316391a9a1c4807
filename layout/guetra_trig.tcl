# guetra_trig.tcl: the trigger block of the GUETRA weight-8 stage (spice/guetra_trig.spice), drawn by hand
# as gate cells in the logic block's two-row frame: `draw_trig` makes the Magic cell guetra_trig (it assumes
# layout/guetra_lib.tcl is sourced, and addpath to the kit's sky130_fd_sc_hd mag folder for the kit cells).
# Frame: row 0 VSS rail at y = 0, VDD at 3.53 (shared), row 1 mirrored with VSS at 7.06; one nwell band
# 1.765..5.295; NMOS from y = 0.47 up, PMOS from 3.095 down (row-local y; row 1 is y -> 7.06 - y).
# In each gate the NMOS and PMOS of one input share a vertical poly line with its contact at y = 1.70
# (some moved to 1.26, 1.89 or 2.25 so that a wire can pass), outputs cross on li, inner nets on li/m1.
# Floorplan, left to right (ports pos neg a b clrb at the left edge):
#   row 1: replica NAND(a,b) | inv | filter (long-L inv, inv) | tr latch | r2 NOR | inv | binb inv | AOI22 bitd |
#          mutex NAND g2b | grant filter g2 | z latch | gopen NOR |   | kit dlygate (upside down)
#   row 0: clrb's way up | pos filter | tp latch | neg filter | tn latch | r1 NOR | inv |
#          mutex NAND g1b | grant filter g1 | e latch |   | kit a21o | kit dlxtp (mirrored)
# The AOI stands over tn's latch (tn rises straight to it), the two mutex halves over each other (g1b and
# g2b cross on m2 columns and one m3 hop). Long nets: clrb on an m3 spine over the VDD rail with m2 drops
# to each latch's clear gate; tp (y = 1.95), e (2.3), z (4.76), bitd (6.75) and neg (1.0) on m3 lanes.
# Sets PIN_guetra_trig(port) = {layer x y} and TRIG_W (the cell's width).

set TRIG_YN 0.47    ;# NMOS diffusion bottom (local row y)
set TRIG_YP 3.095   ;# PMOS diffusion top
set TRIG_YC 1.70    ;# poly contacts between the rows of a gate
set TRIG_YR 3.53    ;# the shared VDD rail
proc trig_y {row y} { if {$row} { return [expr {7.06 - $y}] }; return $y }
proc trig_r {row layer x1 y1 x2 y2} {
    set a [trig_y $row $y1]; set b [trig_y $row $y2]
    r $layer $x1 [expr {min($a,$b)}] $x2 [expr {max($a,$b)}]
}
# m1 rails of both rows over x0..x1 (VSS at 0 and 7.06, VDD at 3.53, 0.48 wide) and the one well band;
# draw_trig adds the li rails, taps and mcon strips where no kit cell stands
proc trig_rails {x0 x1} {
    foreach y {0 3.53 7.06} {
        r m1 $x0 [expr {$y - 0.24}] $x1 [expr {$y + 0.24}]
    }
    r nwell $x0 1.765 $x1 5.295
}
# diffusion strips: n from TRIG_YN up w, p from TRIG_YP down w
proc trig_nd {row x0 x1 w} { trig_r $row ndiff $x0 $::TRIG_YN $x1 [expr {$::TRIG_YN + $w}] }
proc trig_pd {row x0 x1 w} { trig_r $row pdiff $x0 [expr {$::TRIG_YP - $w}] $x1 $::TRIG_YP }
# a diffusion contact at x (left edge) on the n or p strip of width w; rail: strap to the row's rail
proc trig_ct {row t x w {rail 0}} {
    if {$t eq "n"} { set y0 $::TRIG_YN; set y1 [expr {$y0 + $w}]; set dc ndc } else { set y1 $::TRIG_YP; set y0 [expr {$y1 - $w}]; set dc pdc }
    trig_r $row $dc $x [expr {$y0 + 0.06}] [expr {$x + 0.17}] [expr {$y1 - 0.06}]
    trig_r $row li $x [expr {$y0 - 0.02}] [expr {$x + 0.17}] [expr {$y1 + 0.02}]
    if {$rail} {
        if {$t eq "n"} { trig_r $row li $x 0 [expr {$x + 0.17}] $y1 } else { trig_r $row li $x $y0 [expr {$x + 0.17}] $::TRIG_YR }
    }
}
# a gate line centred at gc: over the n strip (length ln, width wn) and the p strip (lp, wp), meeting at
# the contact row; wn or wp 0: no device in that strip
proc trig_gate {row gc ln wn lp wp {yc ""}} {
    if {$yc eq ""} { set yc $::TRIG_YC }
    if {$wn > 0} { trig_r $row poly [expr {$gc - $ln/2.0}] [expr {$::TRIG_YN - 0.13}] [expr {$gc + $ln/2.0}] [expr {$yc}] }
    if {$wp > 0} { trig_r $row poly [expr {$gc - $lp/2.0}] $yc [expr {$gc + $lp/2.0}] [expr {$::TRIG_YP + 0.13}] }
}
# a poly contact at (x, y), li pad along y
proc trig_pc {row x {y ""}} {
    if {$y eq ""} { set y $::TRIG_YC }
    trig_r $row poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    trig_r $row pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    trig_r $row li [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
}
# mcon with its m1 pad at (x, y)
proc trig_mc {row x y} {
    trig_r $row mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    trig_r $row m1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
}
# li strap (vertical) at x (left edge) from y0 to y1
proc trig_lv {row x y0 y1} { trig_r $row li $x $y0 [expr {$x + 0.17}] $y1 }

# inverter: VSS|in|out over VDD|in|out; in: poly contact at (gc, YC); out: li strap at outx..+0.17
# returns {xright gc outx}
proc trig_inv {row x ln wn lp wp} {
    set l [expr {max($ln, $lp)}]
    set gc [expr {$x + 0.29 + $l / 2.0}]
    set outx [expr {max($gc + $l / 2.0 + 0.06, $gc + 0.255)}]
    set xr [expr {$outx + 0.23}]
    trig_nd $row [expr {$gc - $ln/2.0 - 0.29}] $xr $wn
    trig_pd $row [expr {$gc - $lp/2.0 - 0.29}] $xr $wp
    trig_ct $row n [expr {$gc - $ln/2.0 - 0.23}] $wn 1
    trig_ct $row p [expr {$gc - $lp/2.0 - 0.23}] $wp 1
    trig_ct $row n $outx $wn
    trig_ct $row p $outx $wp
    trig_lv $row $outx [expr {$::TRIG_YN + $wn}] [expr {$::TRIG_YP - $wp}]
    trig_gate $row $gc $ln $wn $lp $wp
    trig_pc $row $gc
    return [list $xr $gc $outx]
}
# li -> m2 stack at (x, y) (local y)
proc trig_st {row x y} {
    trig_r $row mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    trig_r $row m1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    trig_r $row via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    trig_r $row m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
# li lane (0.17) from x1 to x2 at local y; m1 line (0.14) likewise
proc trig_lane {row x1 x2 {y ""}} {
    if {$y eq ""} { set y $::TRIG_YC }
    trig_r $row li [expr {min($x1,$x2)}] [expr {$y - 0.085}] [expr {max($x1,$x2)}] [expr {$y + 0.085}]
}
proc trig_m1h {row x1 x2 y} { trig_r $row m1 [expr {min($x1,$x2) - 0.07}] [expr {$y - 0.07}] [expr {max($x1,$x2) + 0.07}] [expr {$y + 0.07}] }
proc trig_m1v {row x y1 y2} { trig_r $row m1 [expr {$x - 0.07}] [expr {min($y1,$y2) - 0.07}] [expr {$x + 0.07}] [expr {max($y1,$y2) + 0.07}] }
# local y of the middle of an n or p contact of width w
proc trig_yn {w} { expr {$::TRIG_YN + $w / 2.0} }
proc trig_yp {w} { expr {$::TRIG_YP - $w / 2.0} }

# inverter with its p side in two fingers (the clear inverter): VSS|in|out over VDD|in|out|in|VDD, the
# two gates joined by a poly bar at the contact row; returns {xr g o}
proc trig_inv2 {row x wn wp} {
    set g1 [expr {$x + 0.365}]; set o [expr {$g1 + 0.255}]; set g2 [expr {$o + 0.425}]
    set xr [expr {$g2 + 0.365}]
    trig_nd $row $x [expr {$o + 0.23}] $wn
    trig_pd $row $x $xr $wp
    trig_ct $row n [expr {$x + 0.06}] $wn 1
    trig_ct $row p [expr {$x + 0.06}] $wp 1
    trig_ct $row p [expr {$g2 + 0.135}] $wp 1
    trig_ct $row n $o $wn
    trig_ct $row p $o $wp
    trig_lv $row $o [expr {$::TRIG_YN + $wn}] [expr {$::TRIG_YP - $wp}]
    trig_gate $row $g1 0.15 $wn 0.15 $wp
    trig_gate $row $g2 0.15 0 0.15 $wp
    trig_r $row poly [expr {$g1 - 0.075}] [expr {$::TRIG_YC - 0.165}] [expr {$g2 + 0.075}] [expr {$::TRIG_YC + 0.165}]
    trig_pc $row $g1
    return [list $xr $g1 $o]
}

# grant filter: an inverter whose p source is the other grant's NAND (src): VSS|in|out over src|in|out;
# src's contact has no rail strap; returns {xr g o s} (s: the src contact's left edge)
proc trig_gf {row x wn wp} {
    set g [expr {$x + 0.365}]; set o [expr {$g + 0.255}]; set xr [expr {$o + 0.23}]
    trig_nd $row $x $xr $wn
    trig_pd $row $x $xr $wp
    trig_ct $row n [expr {$x + 0.06}] $wn 1
    trig_ct $row p [expr {$x + 0.06}] $wp 0
    trig_ct $row n $o $wn
    trig_ct $row p $o $wp
    trig_lv $row $o [expr {$::TRIG_YN + $wn}] [expr {$::TRIG_YP - $wp}]
    trig_gate $row $g 0.15 $wn 0.15 $wp
    trig_pc $row $g
    return [list $xr $g $o [expr {$x + 0.06}]]
}

# NAND2: VSS|a|m|b|out over VDD|a|out|b|VDD (a on the VSS side); out: li from the p middle contact down
# to the n row and along to the n out contact, which rises to the contact row for the next gate's lane
# returns {xr ga gb o}
proc trig_nand2 {row x wn wp} {
    set ga [expr {$x + 0.365}]; set pm [expr {$ga + 0.255}]; set gb [expr {$ga + 0.68}]
    set o [expr {$gb + 0.255}]; set xr [expr {$o + 0.23}]
    trig_nd $row $x $xr $wn
    trig_pd $row $x [expr {$gb + 0.365}] $wp
    trig_ct $row n [expr {$x + 0.06}] $wn 1
    trig_ct $row p [expr {$x + 0.06}] $wp 1
    trig_ct $row p $pm $wp
    trig_ct $row p [expr {$gb + 0.135}] $wp 1
    trig_ct $row n $o $wn
    trig_lv $row $pm 0.45 [expr {$::TRIG_YP - $wp}]
    trig_r $row li $pm 0.45 [expr {$o + 0.17}] 0.62
    trig_lv $row $o 0.45 [expr {$::TRIG_YC + 0.085}]
    trig_gate $row $ga 0.15 $wn 0.15 $wp
    trig_gate $row $gb 0.15 $wn 0.15 $wp
    trig_pc $row $ga
    trig_pc $row $gb
    return [list $xr $ga $gb $o]
}
# NOR2: VSS|a|out|b|VSS over VDD|a|m|b|out (a on the VDD side); out: li from the n middle contact up to
# the p row and along to the p out contact, which falls to the contact row; returns {xr ga gb o}
proc trig_nor2 {row x wn wp} {
    set ga [expr {$x + 0.365}]; set nm [expr {$ga + 0.255}]; set gb [expr {$ga + 0.68}]
    set o [expr {$gb + 0.255}]; set xr [expr {$o + 0.23}]
    trig_nd $row $x [expr {$gb + 0.365}] $wn
    trig_pd $row $x $xr $wp
    trig_ct $row n [expr {$x + 0.06}] $wn 1
    trig_ct $row p [expr {$x + 0.06}] $wp 1
    trig_ct $row n $nm $wn
    trig_ct $row n [expr {$gb + 0.135}] $wn 1
    trig_ct $row p $o $wp
    trig_lv $row $nm [expr {$::TRIG_YN + $wn}] 3.115
    trig_r $row li $nm 2.945 [expr {$o + 0.17}] 3.115
    trig_lv $row $o [expr {$::TRIG_YC - 0.085}] 3.115
    trig_gate $row $ga 0.15 $wn 0.15 $wp
    trig_gate $row $gb 0.15 $wn 0.15 $wp
    trig_pc $row $ga
    trig_pc $row $gb
    return [list $xr $ga $gb $o]
}
# trigger latch (set-dominant, set from a phase; tp, tn, tr) and its output inverter, columns s (set),
# f (feedback q), c (clrb), i (inverter, gate qb):
#   n: VSS|s|qb|f|m|c|VSS|i|q          p: qb|s|k|f|VDD|c|k   VDD|i|q
# qb on m1 (n row level, up to the p contact left of s and to i's gate), k on m1 at the p row's top,
# q back to f's gate on m1 at y = 2.25 (f's contact above the row's contact line), clrb's contact at the
# contact row with an m2 stack. Widths: n s f c i, p s f c i. Returns {xr gs gf gc gi o}
proc trig_tlatch {row x wns wnf wnc wni wps wpf wpc wpi} {
    set yf 2.25
    # f stands 0.65 from s: s's wide diffusion runs 0.25 past its gate (poly.7), f's contact 0.235 from it
    set gs [expr {$x + 0.365}]; set c2 [expr {$gs + 0.135}]; set gf [expr {$gs + 0.65}]
    set c3 [expr {$gf + 0.135}]; set gc [expr {$c3 + 0.305}]; set d4 [expr {$gc + 0.135}]
    set x2 [expr {$d4 + 0.23 + 0.27}]; set gi [expr {$x2 + 0.365}]; set o [expr {$gi + 0.255}]
    set xr [expr {$o + 0.23}]
    set wn1 [expr {min($wnf, $wnc)}]; set wp1 [expr {min($wpf, $wpc)}]
    # n strip: s wide up to qb's contact, then f and c, then the inverter
    trig_nd $row $x [expr {$gs + 0.325}] $wns
    trig_nd $row [expr {$gs + 0.325}] [expr {$gi - 0.325}] $wn1
    trig_nd $row [expr {$gi - 0.325}] $xr $wni
    trig_ct $row n [expr {$x + 0.06}] $wns 1
    trig_ct $row n $c2 [expr {min($wns, $wn1)}]
    trig_ct $row n [expr {$gc + 0.25}] [expr {min($wn1, $wni)}] 1
    trig_ct $row n $o $wni
    # p strips
    trig_pd $row $x [expr {$gs + 0.325}] $wps
    trig_pd $row [expr {$gs + 0.325}] [expr {$d4 + 0.23}] $wp1
    trig_pd $row $x2 $xr $wpi
    trig_ct $row p [expr {$x + 0.06}] $wps
    trig_ct $row p $c2 [expr {min($wps, $wp1)}]
    trig_ct $row p $c3 $wp1 1
    trig_ct $row p $d4 $wp1
    trig_ct $row p [expr {$x2 + 0.06}] $wpi 1
    trig_ct $row p $o $wpi
    trig_lv $row $o [expr {$::TRIG_YN + $wni}] [expr {$::TRIG_YP - $wpi}]
    # gates and their contacts
    trig_gate $row $gs 0.15 $wns 0.15 $wps
    trig_gate $row $gf 0.15 $wnf 0.15 $wpf $yf
    trig_gate $row $gc 0.15 $wnc 0.15 $wpc
    trig_gate $row $gi 0.15 $wni 0.15 $wpi
    trig_pc $row $gs
    trig_pc $row $gf $yf
    trig_pc $row $gc
    trig_pc $row $gi
    # qb: m1 along the n row from the p contact left of s to i's gate
    set yn 0.68; set ypq [trig_yp $wps]; set ypk [trig_yp $wp1]
    trig_mc $row [expr {$c2 + 0.085}] $yn
    trig_mc $row [expr {$x + 0.145}] $ypq
    trig_mc $row $gi $::TRIG_YC
    trig_m1h $row [expr {$x + 0.145}] $gi $yn
    trig_m1v $row [expr {$x + 0.145}] $yn $ypq
    trig_m1v $row $gi $yn $::TRIG_YC
    # k: m1 along the p row's top
    set ypk 2.885
    trig_mc $row [expr {$c2 + 0.085}] $ypk
    trig_mc $row [expr {$d4 + 0.085}] $ypk
    trig_m1h $row [expr {$c2 + 0.085}] [expr {$d4 + 0.085}] $ypk
    # q back to f's gate
    trig_mc $row $gf $yf
    trig_mc $row [expr {$o + 0.085}] $yf
    trig_m1h $row $gf [expr {$o + 0.085}] $yf
    # clrb: an m2 stack on c's contact (the spine's drop lands on it)
    trig_st $row $gc $::TRIG_YC
    return [list $xr $gs $gf $gc $gi $o]
}

# grant latch (e, z: set by a grant, held until the clear) and its output inverter, columns f (feedback q),
# s (set, the grant), c (clrb), i:
#   n: m|f|qb|s|m|c|VSS|i|q            p: VDD|f|k|s|qb|c|VDD|i|q
# m on m1 along the n row; qb on li (n contact up to the contact row, along it under s's contact, up to
# the p contact), then on m1 along the p row's top to i's gate; q back to f's gate (contact low, at
# y = 1.26) on m1; the grant arrives on m1 at y = 2.25 (s's contact high). Returns {xr gf gs gc gi o}
proc trig_glatch {row x wnf wns wnc wni wpf wps wpc wpi} {
    set yfl 1.26; set ysh 2.25
    set gf [expr {$x + 0.365}]; set c2 [expr {$gf + 0.255}]; set gs [expr {$gf + 0.62}]
    set c3 [expr {$gs + 0.135}]; set d3 [expr {$gs + 0.255}]; set gc [expr {$d3 + 0.425}]
    set c4 [expr {$gc + 0.135}]; set gi [expr {$gc + 0.48}]; set o [expr {$gi + 0.255}]
    set xr [expr {$o + 0.23}]
    # n strip
    trig_nd $row $x [expr {$gs - 0.325}] $wnf
    trig_nd $row [expr {$gs - 0.325}] [expr {$gc + 0.325}] [expr {max($wns, $wnc)}]
    trig_nd $row [expr {$gc + 0.325}] $xr $wni
    trig_ct $row n [expr {$x + 0.06}] $wnf
    trig_ct $row n $c2 [expr {min($wnf, $wns)}]
    trig_ct $row n $c3 [expr {min($wns, $wnc)}]
    trig_ct $row n $c4 [expr {min($wnc, $wni)}] 1
    trig_ct $row n $o $wni
    # p strip
    trig_pd $row $x [expr {$gc - 0.325}] [expr {max($wpf, $wps)}]
    trig_pd $row [expr {$gc - 0.325}] [expr {$gi - 0.325}] $wpc
    trig_pd $row [expr {$gi - 0.325}] $xr $wpi
    trig_ct $row p [expr {$x + 0.06}] $wpf 1
    trig_ct $row p $d3 [expr {min($wps, $wpc)}]
    trig_ct $row p $c4 [expr {min($wpc, $wpi)}] 1
    trig_ct $row p $o $wpi
    trig_lv $row $o [expr {$::TRIG_YN + $wni}] [expr {$::TRIG_YP - $wpi}]
    trig_gate $row $gf 0.15 $wnf 0.15 $wpf $yfl
    trig_gate $row $gs 0.15 $wns 0.15 $wps $ysh
    trig_gate $row $gc 0.15 $wnc 0.15 $wpc
    trig_gate $row $gi 0.15 $wni 0.15 $wpi
    trig_pc $row $gf $yfl
    trig_pc $row $gs $ysh
    trig_pc $row $gc
    trig_pc $row $gi
    # m: the two n contacts either side of qb's
    set yn 0.68
    trig_mc $row [expr {$x + 0.145}] $yn
    trig_mc $row [expr {$c3 + 0.085}] $yn
    trig_m1h $row [expr {$x + 0.145}] [expr {$c3 + 0.085}] $yn
    # qb on li, then m1 to i's gate
    trig_lv $row $c2 0.45 [expr {$::TRIG_YC + 0.085}]
    trig_lane $row $c2 [expr {$d3 + 0.17}]
    trig_lv $row $d3 [expr {$::TRIG_YC - 0.085}] 3.0
    set ypk 2.885
    trig_mc $row [expr {$d3 + 0.085}] $ypk
    trig_mc $row $gi $::TRIG_YC
    trig_m1h $row [expr {$d3 + 0.085}] $gi $ypk
    trig_m1v $row $gi $ypk $::TRIG_YC
    # q back to f's gate
    trig_mc $row $gf $yfl
    trig_mc $row [expr {$o + 0.085}] [expr {$yfl - 0.06}]
    trig_m1h $row $gf [expr {$o + 0.085}] $yfl
    # clrb's m2 stack; the grant's m1 pad on s's contact
    trig_st $row $gc $::TRIG_YC
    trig_mc $row $gs $ysh
    return [list $xr $gf $gs $gc $gi $o]
}

# AOI22 (bitd = !(bin & tn | binb & tp)), columns tn, bin, binb, tp:
#   n: VSS|tn|m1|bin|bitd|binb|m2|tp|VSS     p: k|tn|VDD|bin|k|binb|bitd|tp|k
# bitd on li (n contact up to a lane at y = 1.40, along under binb's contact (at 1.89), up to the p
# contact); k on m1 along the p row's top. Inputs: m2 stacks on tn, bin, tp (contact row); binb's contact
# at y = 1.89 takes an m1 pad. Returns {xr gt1 gb1 gb2 gt2 o}: o is bitd's p contact
proc trig_aoi22 {row x wn wp} {
    set yl 1.40; set yb2 1.89
    set gt1 [expr {$x + 0.365}]; set d2 [expr {$gt1 + 0.135}]; set gb1 [expr {$gt1 + 0.48}]
    set c3 [expr {$gb1 + 0.255}]; set gb2 [expr {$c3 + 0.305}]; set d4 [expr {$gb2 + 0.255}]
    set gt2 [expr {$d4 + 0.425}]; set xr [expr {$gt2 + 0.365}]
    trig_nd $row $x $xr $wn
    trig_pd $row $x $xr $wp
    trig_ct $row n [expr {$x + 0.06}] $wn 1
    trig_ct $row n $c3 $wn
    trig_ct $row n [expr {$gt2 + 0.135}] $wn 1
    trig_ct $row p [expr {$x + 0.06}] $wp
    trig_ct $row p $d2 $wp 1
    trig_ct $row p $c3 $wp
    trig_ct $row p $d4 $wp
    trig_ct $row p [expr {$gt2 + 0.135}] $wp
    foreach g [list $gt1 $gb1 $gt2] { trig_gate $row $g 0.15 $wn 0.15 $wp; trig_pc $row $g }
    trig_gate $row $gb2 0.15 $wn 0.15 $wp $yb2
    trig_pc $row $gb2 $yb2
    # bitd
    trig_lv $row $c3 0.45 [expr {$yl + 0.085}]
    trig_lane $row $c3 [expr {$d4 + 0.17}] $yl
    trig_lv $row $d4 [expr {$yl - 0.085}] 3.0
    # k
    set ypk 2.885
    foreach cx [list [expr {$x + 0.06}] $c3 [expr {$gt2 + 0.135}]] { trig_mc $row [expr {$cx + 0.085}] $ypk }
    trig_m1h $row [expr {$x + 0.145}] [expr {$gt2 + 0.22}] $ypk
    foreach g [list $gt1 $gb1 $gt2] { trig_st $row $g $::TRIG_YC }
    trig_mc $row $gb2 $yb2
    return [list $xr $gt1 $gb1 $gb2 $gt2 $d4]
}

# ---- the block ----
# kit cell at (x, row): row 0 VGND on y = 0, row 1 upside down with VGND on 7.06; flip x with side 1
proc trig_kit {model x row side id} {
    global KITW
    set w $KITW($model)
    set y [expr {$row ? 4.34 : 0}]
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $model
    identify $id
    if {$row} { upsidedown }
    if {$side} { sideways }
    # VPWR strapped on m1 to the VDD rail
    if {$row} { r m1 $x 3.53 [expr {$x + $w}] 4.58 } else { r m1 $x 2.48 [expr {$x + $w}] 3.53 }
}
# a kit pin point (the kit cell's own coordinates) in the block
proc trig_kpin {x row side w px py} {
    set ax [expr {$side ? $x + $w - $px : $x + $px}]
    set ay [expr {$row ? 7.06 - $py : $py}]
    return [list [g $ax] $ay]
}
# mcon + m1 + via1 + m2 at an absolute point (a kit pin)
proc trig_kst {x y} {
    r mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r m1 [expr {$x - 0.13}] [expr {$y - 0.165}] [expr {$x + 0.13}] [expr {$y + 0.165}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}
# m2 (0.14) vertical at x, horizontal at y, m3 (0.33) horizontal at y; absolute coordinates
proc trig_m2v {x y1 y2} { r m2 [expr {$x - 0.07}] [expr {min($y1,$y2) - 0.07}] [expr {$x + 0.07}] [expr {max($y1,$y2) + 0.07}] }
proc trig_m2h {x1 x2 y} { r m2 [expr {min($x1,$x2) - 0.07}] [expr {$y - 0.07}] [expr {max($x1,$x2) + 0.07}] [expr {$y + 0.07}] }
proc trig_m3h {x1 x2 y} { r m3 [expr {min($x1,$x2) - 0.165}] [expr {$y - 0.165}] [expr {max($x1,$x2) + 0.165}] [expr {$y + 0.165}] }
# absolute y of a row-local y
proc trig_ay {row y} { trig_y $row $y }

proc draw_trig {} {
    global PIN_guetra_trig TRIG_W KITW TRIG_YC
    load guetra_trig -force
    set yc $TRIG_YC
    set sp 0.27
    # ---------------- row 0: clear, pos filter, tp, neg filter, tn, r1 ----------------
    # sizes from spice/guetra_trig.spice: filters Mf*1n 0.42/1.5,
    # Mf*1p 0.84, Mf*2 0.42/0.84; trigger latches n s f c i 0.84 0.42 0.42 0.5, p 0.84 0.42 0.42 1.0;
    # request NORs n 0.42, p 0.84; their inverters 0.42/0.84
    # the row starts where it did beside the clear inverter of the earlier cut (0.5 .. 1.91, now only the
    # clear's way up to its spine; the clear comes active low from the stage)
    set x 1.91
    lassign [trig_inv 0 [expr {$x + $sp}] 1.5 0.42 0.15 0.84] x fp1_g fp1_o
    lassign [trig_inv 0 [expr {$x + $sp}] 0.15 0.42 0.15 0.84] x fp2_g fp2_o
    lassign [trig_tlatch 0 [expr {$x + $sp}] 0.84 0.42 0.42 0.5 0.84 0.42 0.42 1.0] x tp_s tp_f tp_c tp_i tp_o
    lassign [trig_inv 0 [expr {$x + $sp}] 1.5 0.42 0.15 0.84] x fn1_g fn1_o
    lassign [trig_inv 0 [expr {$x + $sp}] 0.15 0.42 0.15 0.84] x fn2_g fn2_o
    lassign [trig_tlatch 0 [expr {$x + $sp}] 0.84 0.42 0.42 0.5 0.84 0.42 0.42 1.0] x tn_s tn_f tn_c tn_i tn_o
    lassign [trig_nor2 0 [expr {$x + $sp}] 0.42 0.84] x r1_a r1_b r1_o
    lassign [trig_inv 0 [expr {$x + $sp}] 0.15 0.42 0.15 0.84] x r1i_g r1i_o
    set x0end $x
    foreach {a b} [list $fp1_o $fp2_g $fp2_o $tp_s $fn1_o $fn2_g $fn2_o $tn_s $tn_o $r1_a $r1_o $r1i_g] { trig_lane 0 $a $b }
    # ---------------- row 1: replica NAND, its inverter and filter, tr, r2, binb, bit AOI ----------------
    lassign [trig_nand2 1 0.5 0.84 0.84] x ra_a ra_b ra_o
    lassign [trig_inv 1 [expr {$x + $sp}] 0.15 0.42 0.15 0.84] x rp_g rp_o
    lassign [trig_inv 1 [expr {$x + $sp}] 1.5 0.42 0.15 0.84] x fr1_g fr1_o
    lassign [trig_inv 1 [expr {$x + $sp}] 0.15 0.42 0.15 0.84] x fr2_g fr2_o
    lassign [trig_tlatch 1 [expr {$x + $sp}] 0.84 0.42 0.42 0.5 0.84 0.42 0.42 1.0] x tr_s tr_f tr_c tr_i tr_o
    set r2x [expr {$x + $sp}]
    lassign [trig_nor2 1 $r2x 0.42 0.84] x r2_a r2_b r2_o
    lassign [trig_inv 1 [expr {$x + $sp}] 0.15 0.42 0.15 0.84] x r2i_g r2i_o
    # the AOI's tn gate stands over tn's output strap (one straight m2 column)
    set xa [expr {$tn_o + 0.085 - 0.365}]
    set xb [expr {$xa - $sp - 0.85}]
    if {$xb < $x + $sp} { error "row 1: binb inverter overlaps r2's ($xb < [expr {$x + $sp}])" }
    lassign [trig_inv 1 $xb 0.15 0.42 0.15 0.84] x bb_g bb_o
    lassign [trig_aoi22 1 $xa 0.64 0.84] x ao_t1 ao_b1 ao_b2 ao_t2 ao_o
    set x1end $x
    foreach {a b} [list $ra_o $rp_g $rp_o $fr1_g $fr1_o $fr2_g $fr2_o $tr_s $r2_o $r2i_g] { trig_lane 1 $a $b }
    # r2's VDD-side gate is tied to VSS (the replica of the request NOR's idle input)
    trig_r 1 li [expr {$r2x + 0.06}] 0 [expr {$r2_a + 0.085}] [expr {$yc + 0.175}]
    puts "row 0 ends at $x0end, row 1 at $x1end"
    # ---------------- the mutex (both rows), grant filters, e and z latches ----------------
    # mutex NANDs 0.84/0.84; grant filters n 0.42, p 0.84; grant latches n f s c i 0.42 0.84 0.84 0.5,
    # p 0.42 0.42 0.84 1.0; gopen NOR n 0.42, p 0.84; AOI n 0.64, p 0.84 (row 1 above)
    set xm [expr {max($x0end, $x1end) + $sp}]
    lassign [trig_nand2 0 $xm 0.84 0.84] x m1_a m1_b m1_o
    lassign [trig_gf 0 [expr {$xm + 1.8}] 0.42 0.84] x f1_g f1_o f1_s
    lassign [trig_nand2 1 $xm 0.84 0.84] x m2_a m2_b m2_o
    lassign [trig_gf 1 [expr {$xm + 2.4}] 0.42 0.84] x f2_g f2_o f2_s
    trig_lane 0 $m1_o $f1_g
    trig_lane 1 $m2_o $f2_g
    set xe [expr {$xm + 2.65 + $sp}]
    set xz [expr {$xm + 3.25 + $sp}]
    lassign [trig_glatch 0 $xe 0.42 0.84 0.84 0.5 0.42 0.42 0.84 1.0] x e_f e_s e_c e_i e_o
    set e_end $x
    lassign [trig_glatch 1 $xz 0.42 0.84 0.84 0.5 0.42 0.42 0.84 1.0] x z_f z_s z_c z_i z_o
    lassign [trig_nor2 1 [expr {$x + $sp}] 0.42 0.84] x go_a go_b go_o
    set go_end $x
    trig_lane 1 $z_o $go_a
    # g1b: row 0's NAND out, up on m2 (x = xm + 1.5) to row 1's NAND gate a and (an m3 hop) f2's source
    set xg1 [expr {$xm + 1.5}]
    trig_st 0 $xg1 $yc
    trig_m2v $xg1 $yc [trig_ay 1 0.86]
    trig_m2h $xg1 $m2_a [trig_ay 1 0.86]
    trig_m2v $m2_a [trig_ay 1 0.86] [trig_ay 1 $yc]
    trig_st 1 $m2_a $yc
    set yh [trig_ay 1 [trig_yp 0.84]]
    via23 $xg1 $yh
    set xs2 [expr {$f2_s + 0.085}]
    r m3 [expr {$xg1 - 0.165}] [expr {$yh - 0.165}] [expr {$xs2 + 0.165}] [expr {$yh + 0.165}]
    via23 $xs2 $yh
    trig_st 1 $xs2 [trig_yp 0.84]
    # g2b: row 1's lane, down on m2 (x = f1's source) to f1's source and along under row 0 to NAND gate a
    set xs1 [expr {$f1_s + 0.085}]
    trig_st 1 $xs1 $yc
    trig_st 0 $xs1 [trig_yp 0.84]
    trig_m2v $xs1 [trig_ay 1 $yc] 0.85
    trig_m2h $xs1 $m1_a 0.85
    trig_m2v $m1_a 0.85 $yc
    trig_st 0 $m1_a $yc
    # r1 and r2 on m1 along the n rows to the NANDs' gate b
    foreach row {0 1} io [list $r1i_o $r2i_o] gb [list $m1_b $m2_b] {
        trig_mc $row [expr {$io + 0.085}] 0.86
        trig_m1h $row [expr {$io + 0.085}] $gb 0.86
        trig_m1v $row $gb 0.86 $yc
        trig_mc $row $gb $yc
    }
    # g1, g2 on m1 (y = 2.25) to the latches' set gates
    foreach row {0 1} fo [list $f1_o $f2_o] gs [list $e_s $z_s] {
        trig_mc $row [expr {$fo + 0.085}] 2.25
        trig_m1h $row [expr {$fo + 0.085}] $gs 2.25
    }
    # tr on m1 (y = 1.2) to r2's gate b
    trig_mc 1 [expr {$tr_o + 0.085}] 1.2
    trig_m1h 1 [expr {$tr_o + 0.085}] $r2_b 1.2
    trig_m1v 1 $r2_b 1.2 $yc
    trig_mc 1 $r2_b $yc
    # ---------------- kit cells ----------------
    set xka [expr {$e_end + 1.1}]
    set xkd [expr {$xka + $KITW(sky130_fd_sc_hd__a21o_1)}]
    set xkg [expr {$xkd + 5.31 - 2.615}]
    if {$xkg < $go_end + 0.6} { error "dlygate overlaps gopen" }
    trig_kit sky130_fd_sc_hd__a21o_1 $xka 0 0 xbo
    trig_kit sky130_fd_sc_hd__dlxtp_1 $xkd 0 1 xbl
    trig_kit sky130_fd_sc_hd__dlygate4sd1_1 $xkg 1 0 xgd
    # the width on the 0.01 um grid, so that the abutment box below is exact
    set W [expr {ceil((max($xkd + 5.52, $xkg + 3.22) + 0.6) * 100 - 1e-6) / 100.0}]
    set wa $KITW(sky130_fd_sc_hd__a21o_1); set wd 5.52; set wg 3.22
    lassign [trig_kpin $xka 0 0 $wa 1.8 1.17] a1x a1y
    lassign [trig_kpin $xka 0 0 $wa 2.515 1.16] a2x a2y
    lassign [trig_kpin $xka 0 0 $wa 1.25 1.17] b1x b1y
    lassign [trig_kpin $xka 0 0 $wa 0.225 1.3] bx by
    lassign [trig_kpin $xkd 0 1 $wd 1.625 1.14] dx dy
    lassign [trig_kpin $xkd 0 1 $wd 0.21 1.3] gtx gty
    lassign [trig_kpin $xkd 0 1 $wd 5.35 1.2] qx qy
    lassign [trig_kpin $xkg 1 0 $wg 0.32 1.335] gax gay
    lassign [trig_kpin $xkg 1 0 $wg 2.615 1.16] gxx gxy
    # ---------------- rails, taps, well ----------------
    trig_rails 0 $W
    # li rails and substrate taps stop short of the kit cells (their own li and diffusion reach their rails)
    r li 0 6.82 [expr {$xkg - 0.3}] 7.30
    r li 0 -0.24 [expr {$xka - 0.3}] 0.24
    r li 0 3.29 $W 3.77
    r psd 0.2 -0.165 [expr {$xka - 0.5}] 0.165
    r psc 0.32 -0.085 [expr {$xka - 0.62}] 0.085
    r psd 0.2 6.895 [expr {$xkg - 0.5}] 7.225
    r psc 0.32 6.975 [expr {$xkg - 0.62}] 7.145
    r nsd 0.2 3.365 [expr {$W - 0.2}] 3.695
    r nsc 0.32 3.445 [expr {$W - 0.32}] 3.615
    # li rails meet the m1 rails through mcon strips
    r mcon 0.32 -0.085 [expr {$xka - 0.62}] 0.085
    r mcon 0.32 6.975 [expr {$xkg - 0.62}] 7.145
    r mcon 0.32 3.445 [expr {$W - 0.32}] 3.615
    # the two VSS rails joined on m2 at the right end
    via12 [expr {$W - 0.3}] 0
    via12 [expr {$W - 0.3}] 7.06
    trig_m2v [expr {$W - 0.3}] 0 7.06
    # ---------------- long nets and inputs ----------------
    # clrb: port pad (m2) at the left edge, on m2 to x = 1.205, up on m3 to the spine over the VDD rail,
    # down on m2 to each latch's clear gate
    set xcn 1.205
    r m2 0.12 [expr {$yc - 0.16}] 0.38 [expr {$yc + 0.16}]
    r m2 0.12 [expr {$yc - 0.07}] $xcn [expr {$yc + 0.07}]
    via23 $xcn $yc
    r m3 [expr {$xcn - 0.15}] $yc [expr {$xcn + 0.15}] 3.53
    via23 $xcn 3.53
    set drops [list [list 0 $tp_c] [list 0 $tn_c] [list 1 $tr_c] [list 0 $e_c] [list 1 $z_c]]
    set xmax $xcn
    foreach d $drops {
        lassign $d row gcx
        via23 $gcx 3.53
        trig_m2v $gcx 3.53 [trig_ay $row $yc]
        set xmax [expr {max($xmax, $gcx)}]
    }
    trig_m3h $xcn $xmax 3.53
    # pos: m2 from the left edge at y = 2.45 to the pos filter's gate
    trig_st 0 $fp1_g $yc
    trig_m2h 0.25 $fp1_g 2.45
    trig_m2v $fp1_g 2.45 $yc
    r m2 0.1 2.3 0.4 2.6
    # neg: m3 from the left edge at y = 1.0 to the neg filter's gate
    trig_st 0 $fn1_g $yc
    via23 $fn1_g 1.0
    trig_m2v $fn1_g 1.0 $yc
    trig_m3h 0.3 $fn1_g 1.0
    # a: li from the left edge to the replica NAND's gate a; b: m2 at y = 4.6, up to its gate b
    trig_st 1 0.25 $yc
    trig_lane 1 0.25 $ra_a
    trig_st 1 $ra_b $yc
    trig_m2h 0.25 $ra_b 4.6
    trig_m2v $ra_b 4.6 [trig_ay 1 $yc]
    r m2 0.1 4.45 0.4 4.75
    # tp: from its strap (stack at the p contact, y = 2.75) down to an m3 lane (y = 1.95, clear of clrb's spine), down to r1's gate b, up to the AOI's tp gate
    set xtp [expr {$tp_o + 0.085}]; set ytp 1.95
    trig_st 0 $xtp 2.75
    r m2 [expr {$xtp - 0.13}] $ytp [expr {$xtp + 0.13}] 2.75
    via23 $xtp $ytp
    trig_m3h $xtp [expr {max($r1_b, $ao_t2)}] $ytp
    foreach {gx row} [list $r1_b 0 $ao_t2 1] {
        via23 $gx $ytp
        trig_m2v $gx $ytp [trig_ay $row $yc]
        trig_st $row $gx $yc
    }
    # tn: straight up on m2 from its strap (y = 2.75) to the AOI's tn gate
    set xtn [expr {$tn_o + 0.085}]
    trig_st 0 $xtn 2.75
    trig_m2v $xtn 2.75 [trig_ay 1 $yc]
    # bin: port pad at the top over the binb inverter; m2 to the inverter's gate and the AOI's bin gate
    trig_st 1 $bb_g $yc
    trig_m2v $bb_g [trig_ay 1 $yc] 6.9
    trig_m2h $bb_g $ao_b1 6.45
    trig_m2v $ao_b1 6.45 [trig_ay 1 $yc]
    r m2 [expr {$bb_g - 0.15}] 6.75 [expr {$bb_g + 0.15}] 7.05
    # binb: m1 at y = 2.45 from the inverter's strap to the AOI's binb gate (contact at 1.89)
    trig_mc 1 [expr {$bb_o + 0.085}] 2.45
    trig_m1h 1 [expr {$bb_o + 0.085}] $ao_b2 2.45
    trig_m1v 1 $ao_b2 2.45 1.89
    # bitd: m2 stack on its lane under the binb gate, up to an m3 lane at the top (y = 6.75), down to D
    trig_st 1 $ao_b2 1.40
    trig_m2v $ao_b2 [trig_ay 1 1.40] 6.75
    via23 $ao_b2 6.75
    trig_m3h $ao_b2 $dx 6.75
    via23 $dx 6.75
    trig_m2v $dx 6.75 $dy
    trig_kst $dx $dy
    # e: from its strap up to an m3 lane (y = 2.3): to gopen's gate b (row 1) and the a21o's A1
    set xeo [expr {$e_o + 0.085}]
    trig_st 0 $xeo 2.3
    via23 $xeo 2.3
    trig_m3h $xeo $a1x 2.3
    via23 $go_b 2.3
    trig_m2v $go_b 2.3 [trig_ay 1 $yc]
    trig_st 1 $go_b $yc
    via23 $a1x 2.3
    trig_m2v $a1x 2.3 $a1y
    trig_kst $a1x $a1y
    # z: from its strap (row 1, local 2.3) along an m3 lane to the a21o's B1
    set xzo [expr {$z_o + 0.085}]
    set yz [trig_ay 1 2.3]
    trig_st 1 $xzo 2.3
    via23 $xzo $yz
    trig_m3h $xzo $b1x $yz
    via23 $b1x $yz
    trig_m2v $b1x $yz $b1y
    trig_kst $b1x $b1y
    # gopen to the delay gate's A on m1 (local y = 2.2, then down to the pin)
    trig_mc 1 [expr {$go_o + 0.085}] 2.2
    trig_m1h 1 [expr {$go_o + 0.085}] $gax 2.2
    trig_r 1 m1 [expr {$gax - 0.13}] 2.13 [expr {$gax + 0.13}] [expr {7.06 - $gay}]
    trig_mc 1 $gax [expr {7.06 - $gay}]
    # gopend: the delay gate's X straight down on m2 to the latch's GATE
    trig_kst $gxx $gxy
    trig_kst $gtx $gty
    trig_m2v $gxx $gxy $gty
    # bq: m1 from the latch's Q to the a21o's A2
    foreach {px py} [list $qx $qy $a2x $a2y] {
        r mcon [expr {$px - 0.085}] [expr {$py - 0.085}] [expr {$px + 0.085}] [expr {$py + 0.085}]
        r m1 [expr {$px - 0.13}] [expr {$py - 0.165}] [expr {$px + 0.13}] [expr {$py + 0.165}]
    }
    r m1 [expr {min($qx,$a2x)}] [expr {$qy - 0.07}] [expr {max($qx,$a2x)}] [expr {$qy + 0.07}]
    # bout: the a21o's X down on m2 to a pad at the bottom edge
    trig_kst $bx $by
    trig_m2v $bx $by 0.25
    r m2 [expr {$bx - 0.15}] 0.05 [expr {$bx + 0.15}] 0.35
    # ---------------- ports ----------------
    foreach {p l px py} [list pos m2 0.25 2.45 neg m3 0.3 1.0 a m2 0.25 [trig_ay 1 $yc] b m2 0.25 4.6 \
            clrb m2 0.25 $yc bin m2 $bb_g 6.9 e m3 [expr {$xeo + 0.5}] 2.3 z m3 [expr {$xzo + 0.5}] $yz \
            bout m2 $bx 0.2 VDD m1 [expr {$W / 2}] 3.53 VSS m1 [expr {$W / 2}] 0] {
        set PIN_guetra_trig($p) [list $l [g $px] [g $py]]
    }
    set k 0
    foreach p {pos neg a b bin clrb z e bout VDD VSS} {
        incr k
        lassign $PIN_guetra_trig($p) l px py
        lab $p $l $px $py $k
    }
    set TRIG_W [g $W]
    # the abutment box (origin at the VSS rail's centre); Magic writes it to the GDS (235/4) in lambda
    # (0.01 um here), not in the internal units that `box values` reports
    property FIXED_BBOX "0 0 [expr {round($W * 100)}] 706"
    save guetra_trig
}
