# guetra_lib.tcl: small drawing helpers for the GUETRA weight-8 stage (Magic, sky130A).
# Hand-written geometry: rectangles in um, one MOSFET island, the kit's standard cells with a
# table of pin points, and m1 tracks in two channels: a local one between an NMOS row and a PMOS row,
# and a global one over the VDD rail for the runs over 20 um.
# No router: devices (and the unit cells that a SPICE file calls, guetra_unit.tcl) stand in the order
# that their SPICE files list them (an NMOS may share its x with a PMOS among the next six; such a
# pair's gates meet on one poly strap across the local channel, and a source/drain that both share
# on one li strap), every other terminal rises or falls straight on m2 to
# its net's track, and each net's track is one straight run, given the first free track of its channel
# in the order of the runs' left ends.

# ---- basic shapes (um, snapped to the 5 nm grid) ----
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
set DRY 0   ;# 1: place only (no paint), to learn the columns before the tracks are known
proc r {layer x1 y1 x2 y2} {
    global DRY
    if {$DRY} return
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# a label on a layer, made a port when port is given
proc lab {name layer x y {port 0}} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    if {$port > 0} { port make $port }
}
# li -> m1 -> m2 stack centred at (x, y): mcon, m1 pad, via1 (Magic draws via1 0.26 with its enclosures)
proc stack_li_m2 {x y} {
    r li   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r m1   [expr {$x-0.13}]  [expr {$y-0.165}] [expr {$x+0.13}]  [expr {$y+0.165}]
    r via1 [expr {$x-0.13}]  [expr {$y-0.13}]  [expr {$x+0.13}]  [expr {$y+0.13}]
    r m2   [expr {$x-0.13}]  [expr {$y-0.16}]  [expr {$x+0.13}]  [expr {$y+0.16}]
}
# m1 -> m2 via at (x, y)
proc via12 {x y} {
    r m1   [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    r m2   [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
}
# m2 -> m3 via at (x, y)
proc via23 {x y} {
    r m2   [expr {$x-0.185}] [expr {$y-0.16}] [expr {$x+0.185}] [expr {$y+0.16}]
    r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
    r m3   [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
}

# ---- SPICE reading: the devices of one subcircuit, with their nets renamed for this instance ----
# Returns a list of {kind name nets params} with kind mos or kit. map: {port net ...} for the instance;
# nets that are not ports get prefix.
proc spice_devices {file subckt map prefix} {
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set inside 0; set out {}
    array set m $map
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s+\$.*$} $line {} line
        set w [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $w 0]]
        if {$first eq ".subckt"} {
            if {[lindex $w 1] eq $subckt} { set inside 1; set ports [lrange $w 2 end] }
            continue
        }
        if {$first eq ".ends"} { set inside 0; continue }
        if {!$inside} continue
        # a capacitor is a schematic's estimated wire load: the drawing is its own wiring
        if {[string index $first 0] eq "c"} continue
        set nets {}; set params {}; set model ""
        foreach t [lrange $w 1 end] {
            if {[string first = $t] >= 0} { lassign [split $t =] k v; lappend params $k $v; continue }
            lappend nets $t
        }
        set model [lindex $nets end]; set nets [lrange $nets 0 end-1]
        set rn {}
        foreach n $nets {
            if {[info exists m($n)]} { lappend rn $m($n) } elseif {$n in {VDD VSS}} { lappend rn $n } else { lappend rn ${prefix}$n }
        }
        if {[string match sky130_fd_pr__* $model]} {
            lappend out [list mos [lindex $w 0] $rn [concat model $model $params]]
        } elseif {[string match sky130_fd_sc_hd__* $model]} {
            lappend out [list kit [lindex $w 0] $rn [list model $model]]
        } else {
            lappend out [list sub [lindex $w 0] $rn [list model $model]]
        }
    }
    return $out
}

# ---- the kit's cells: SPICE port order and one contact point (mcon centre) a signal pin ----
# Points chosen by hand inside each pin's li1 shape (the kit's LEF), at least 0.40 um apart in x and
# clear of the rails, so that each pin's m2 column can rise straight to the channel.
array set KITPORTS {
    sky130_fd_sc_hd__inv_1         {A VGND VNB VPB VPWR Y}
    sky130_fd_sc_hd__or2_4         {A B VGND VNB VPB VPWR X}
    sky130_fd_sc_hd__or2_1         {A B VGND VNB VPB VPWR X}
    sky130_fd_sc_hd__nor4_1        {A B C D VGND VNB VPB VPWR Y}
    sky130_fd_sc_hd__and3_1        {A B C VGND VNB VPB VPWR X}
    sky130_fd_sc_hd__dlygate4sd1_1 {A VGND VNB VPB VPWR X}
    sky130_fd_sc_hd__dlxtp_1       {D GATE VGND VNB VPB VPWR Q}
    sky130_fd_sc_hd__a21o_1        {A1 A2 B1 VGND VNB VPB VPWR X}
}
# pin {x y [via_y]}: via_y where the via sits if the mcon is too near a rail for it
array set KITPINS {
    sky130_fd_sc_hd__inv_1         {A {0.485 1.195} Y {0.935 1.9}}
    sky130_fd_sc_hd__or2_4         {A {1.05 1.16} B {0.22 1.05} X {2.0 1.92}}
    sky130_fd_sc_hd__or2_1         {A {1.14 1.05} B {0.32 1.05} X {2.02 1.33}}
    sky130_fd_sc_hd__nor4_1        {A {2.085 1.16} B {1.575 1.8} C {1.1575 1.9} D {0.2 1.2} Y {0.62 0.74}}
    sky130_fd_sc_hd__and3_1        {A {0.36 0.83} B {0.95 2.21 1.85} C {1.39 1.0} X {2.13 1.25}}
    sky130_fd_sc_hd__dlygate4sd1_1 {A {0.32 1.335} X {2.615 1.16}}
    sky130_fd_sc_hd__dlxtp_1       {D {1.625 1.14} GATE {0.21 1.3} Q {5.35 1.2}}
    sky130_fd_sc_hd__a21o_1        {A1 {1.8 1.17} A2 {2.515 1.16} B1 {1.25 1.17} X {0.225 1.3}}
}
array set KITW {
    sky130_fd_sc_hd__inv_1 1.38 sky130_fd_sc_hd__or2_4 3.22 sky130_fd_sc_hd__or2_1 2.30
    sky130_fd_sc_hd__nor4_1 2.30 sky130_fd_sc_hd__and3_1 2.30 sky130_fd_sc_hd__dlygate4sd1_1 3.22
    sky130_fd_sc_hd__dlxtp_1 5.52 sky130_fd_sc_hd__a21o_1 2.76 sky130_fd_sc_hd__tapvpwrvgnd_1 0.46
}
set KITCOUNT 0
proc place_kit {model x y} {
    global KITCOUNT DRY
    if {$DRY} return
    incr KITCOUNT
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $model
    identify kit_${KITCOUNT}
}

# ---- the logic block: an NMOS row (y = 0 rail), a channel of m1 tracks, a PMOS row ----
# Each MOSFET is its own diffusion island, gate vertical, contacts at both ends; the rail-side
# terminal strapped on li to its rail, every other terminal (and the gate, through a poly contact
# beside the diffusion) rises or falls on its own m2 column to its net's m1 track, one track a net.
set YN 0.60          ;# NMOS diffusion bottom
set TRACK0 3.45      ;# first track
set PITCH 0.40       ;# track pitch (m1 0.14 + via pads)
set COLS {}          ;# {net x ypad}
set NOTAP {}         ;# x intervals with no tap strip (kit cells)

proc col {net x y} { global COLS; lappend COLS [list $net $x $y] }

# one MOSFET island; row n (bottom, diffusion from YN up) or p (top, diffusion from YT down)
# straps: terminals (g, l, r) joined to the other row's device of a pair by a strap across the channel
# (poly for the gate, li for a shared source/drain), drawn by place_devices: no pad or column here
proc mos {row x0 W L left gate right lvt {sdLmin 0} {sdRmin 0} {straps {}}} {
    global YN YT
    set rail [expr {$row eq "n" ? "VSS" : "VDD"}]
    set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$row eq "n" ? "ndc" : "pdc"}]
    # contact-to-gate distance: a column at a terminal and the gate need 0.42 um between them
    set sdL 0.29; set sdR 0.29
    if {$left ne $rail && $gate ni {}} { set sdL [expr {max(0.29, 0.565 - $L/2.0)}] }
    if {$right ne $rail} { set sdR [expr {max(0.29, 0.565 - $L/2.0)}] }
    set sdL [expr {max($sdL, $sdLmin)}]; set sdR [expr {max($sdR, $sdRmin)}]
    set x1 [expr {$x0 + $sdL + $L + $sdR}]
    if {$row eq "n"} { set y0 $YN; set y1 [expr {$YN + $W}]; set pcy [expr {$y1 + 0.40}]; set s 1 } \
    else { set y1 $YT; set y0 [expr {$YT - $W}]; set pcy [expr {$y0 - 0.40}]; set s -1 }
    r $diff $x0 $y0 $x1 $y1
    set gx0 [expr {$x0 + $sdL}]; set gx1 [expr {$gx0 + $L}]; set gc [expr {($gx0 + $gx1) / 2.0}]
    # gate and its contact beside the diffusion (above it in the n row, below in the p row)
    if {$row eq "n"} { r poly $gx0 [expr {$y0 - 0.13}] $gx1 [expr {$pcy}] } \
    else { r poly $gx0 $pcy $gx1 [expr {$y1 + 0.13}] }
    set hw [expr {max($L / 2.0, 0.135)}]
    if {"g" ni $straps} { r poly [expr {$gc - $hw}] [expr {$pcy - 0.165}] [expr {$gc + $hw}] [expr {$pcy + 0.165}] }
    if {$lvt} { r nfetlvt $gx0 $y0 $gx1 $y1 }
    if {"g" ni $straps} {
        r pc [expr {$gc - 0.085}] [expr {$pcy - 0.085}] [expr {$gc + 0.085}] [expr {$pcy + 0.085}]
        r li [expr {$gc - 0.085}] [expr {$pcy - 0.175}] [expr {$gc + 0.085}] [expr {$pcy + 0.175}]
        stack_li_m2 $gc $pcy
        col $gate $gc $pcy
    }
    # source/drain contacts
    set cy0 [expr {$y0 + 0.05}]; set cy1 [expr {$y1 - 0.05}]; set cyc [expr {($y0 + $y1) / 2.0}]
    foreach {net cx0 side} [list $left [expr {$x0 + 0.06}] l $right [expr {$x1 - 0.23}] r] {
        set cx1 [expr {$cx0 + 0.17}]; set cxc [expr {$cx0 + 0.085}]
        r $dc $cx0 $cy0 $cx1 $cy1
        r li $cx0 [expr {$cy0 - 0.08}] $cx1 [expr {$cy1 + 0.08}]
        if {$net eq $rail} {
            if {$row eq "n"} { r li $cx0 0 $cx1 $cy1 } else { r li $cx0 $cy0 $cx1 [expr {$YT + 0.6}] }
        } elseif {$side ni $straps} {
            stack_li_m2 $cxc $cyc
            col $net $cxc $cyc
        }
    }
    return $x1
}

# one kit cell in the n row (its VGND on the VSS rail), with a tap cell on its right; returns its end
proc kit {model x pins} {
    global KITPINS KITW NOTAP
    place_kit $model $x 0
    array set pt $KITPINS($model)
    foreach {pin net} $pins {
        if {$net in {VSS VDD} || ![info exists pt($pin)]} continue
        lassign $pt($pin) px py vy
        set cx [g [expr {$x + $px}]]   ;# on the 5 nm grid, so that the column keeps its 0.14 um
        r mcon [expr {$cx-0.085}] [expr {$py-0.085}] [expr {$cx+0.085}] [expr {$py+0.085}]
        if {$vy eq ""} {
            r m1 [expr {$cx-0.13}] [expr {$py-0.165}] [expr {$cx+0.13}] [expr {$py+0.165}]
            set vy $py
        } else {
            r m1 [expr {$cx-0.185}] [expr {$py-0.115}] [expr {$cx+0.185}] [expr {$py+0.115}]
            r m1 [expr {$cx-0.13}] [expr {min($vy,$py)-0.16}] [expr {$cx+0.13}] [expr {max($vy,$py)}]
        }
        r via1 [expr {$cx-0.13}] [expr {$vy-0.13}] [expr {$cx+0.13}] [expr {$vy+0.13}]
        r m2 [expr {$cx-0.13}] [expr {$vy-0.16}] [expr {$cx+0.13}] [expr {$vy+0.16}]
        col $net $cx $vy
    }
    set xt [expr {$x + $KITW($model)}]
    place_kit sky130_fd_sc_hd__tapvpwrvgnd_1 $xt 0
    # the kit cells' VPWR rail joins the VDD track through a column at the tap cell
    set vx [expr {$xt + 0.23}]
    via12 $vx 2.72
    col VDD $vx 2.72
    set xe [expr {$xt + 0.46}]
    lappend NOTAP [list [expr {$x - 0.3}] [expr {$xe + 0.3}]]
    return $xe
}

# the side widths that mos gives a device: {sdL sdR}
proc sdwidths {row L left right} {
    set rail [expr {$row eq "n" ? "VSS" : "VDD"}]
    set sdL [expr {$left ne $rail ? max(0.29, 0.565 - $L/2.0) : 0.29}]
    set sdR [expr {$right ne $rail ? max(0.29, 0.565 - $L/2.0) : 0.29}]
    return [list $sdL $sdR]
}
# a device's row and its terminals, the rail-side one on the left
proc mosinfo {d} {
    lassign $d kind name nets params
    array set p $params
    lassign $nets dn gn sn bn
    set row [expr {[string match *pfet* $p(model)] ? "p" : "n"}]
    set rail [expr {$row eq "n" ? "VSS" : "VDD"}]
    if {$dn eq $rail} { set left $dn; set right $sn } else { set left $sn; set right $dn }
    return [list $row $p(w) $p(l) $left $gn $right [string match *lvt* $p(model)]]
}
# an NMOS and a PMOS that can stand at one x: same gate net and length, and at each end either one
# side is its rail (no column) or both are the same net (one column, one track)
proc nocol {row net} { return [expr {($row eq "n" && $net eq "VSS") || ($row eq "p" && $net eq "VDD")}] }
proc pairable {a b} {
    lassign $a ra wa la lefta ga righta
    lassign $b rb wb lb leftb gb rightb
    if {$ra eq $rb || $ga ne $gb || $la != $lb} { return 0 }
    foreach {x y} [list $lefta $leftb $righta $rightb] {
        if {![nocol $ra $x] && ![nocol $rb $y] && $x ne $y} { return 0 }
    }
    return 1
}

# place every device (left to right); with DRY set, only the columns are recorded
proc place_devices {devs x0} {
    global KITPORTS YN YT GLOBAL
    set x [expr {$x0 + 1.2}]; set lastkit 0; set lastout ""
    set n [llength $devs]
    set used {}
    for {set i 0} {$i < $n} {incr i} {
        if {$i in $used} continue
        set d [lindex $devs $i]
        lassign $d kind name nets params
        array unset p; array set p $params
        # a unit cell (guetra_unit.tcl): the drawn cell itself, not its devices; 0.6 um clear after it
        if {$kind eq "sub"} {
            if {$p(model) ne "guetra_unit"} { error "place_devices: no drawing for $name ($p(model))" }
            if {$lastout ne ""} { set x [expr {$x - 0.6}] }
            set x [expr {[unit_in_block $name $nets $x $lastout] + 0.6}]
            set lastout [lindex $nets 1]; set lastkit 0
            continue
        }
        set afterunit [expr {$lastout ne ""}]; set lastout ""
        if {$kind eq "kit"} {
            set pins {}
            foreach port $KITPORTS($p(model)) nn $nets { lappend pins $port $nn }
            # a kit cell's well reaches down to 1.3 um, the unit's to 2.2: one well across the gap
            # (nwell.2a: 1.27 um between wells), 1 um into the kit cell so that the step between the
            # two wells' edges is no narrow corner (nwell.1: 0.84 um)
            if {$afterunit} { r nwell [expr {$x - 0.6}] 2.20 [expr {$x + 1.3}] [expr {$::YVDD + 0.45}] }
            if {!$lastkit} { set x [expr {$x + 0.3}] }
            set x [kit $p(model) $x $pins]
            set lastkit 1
            continue
        }
        if {$lastkit} { set x [expr {$x + 0.6}]; set lastkit 0 }
        set a [mosinfo $d]
        # a partner: the first of the next six MOSFETs (none placed yet) that can share this x
        set b {}
        for {set j [expr {$i + 1}]} {$j < min($n, $i + 7)} {incr j} {
            if {$j in $used || [lindex $devs $j 0] ne "mos"} continue
            set c [mosinfo [lindex $devs $j]]
            if {[pairable $a $c]} { set b $c; lappend used $j; break }
        }
        if {$b ne {}} {
            # one x for both: the wider ends of the two
            lassign $a ra wa la lefta ga righta lva
            lassign $b rb wb lb leftb gb rightb lvb
            lassign [sdwidths $ra $la $lefta $righta] sla sra
            lassign [sdwidths $rb $lb $leftb $rightb] slb srb
            set sl [expr {max($sla, $slb)}]; set sr [expr {max($sra, $srb)}]
            # straps across the channel: the gates on one poly line, a source/drain that both
            # devices share (not a rail) on one li line; each meets its net's track with one contact
            set st {}
            if {![info exists GLOBAL($ga)]} { lappend st g }
            if {$lefta eq $leftb && ![info exists GLOBAL($lefta)]} { lappend st l }
            if {$righta eq $rightb && ![info exists GLOBAL($righta)]} { lappend st r }
            set x1 [mos $ra $x $wa $la $lefta $ga $righta $lva $sl $sr $st]
            set x2 [mos $rb $x $wb $lb $leftb $gb $rightb $lvb $sl $sr $st]
            if {$ra eq "n"} { set wn $wa; set wp $wb } else { set wn $wb; set wp $wa }
            set gx0 [expr {$x + $sl}]; set gc [expr {$gx0 + $la / 2.0}]
            if {"g" in $st} {
                r poly $gx0 [expr {$YN + $wn}] [expr {$gx0 + $la}] [expr {$YT - $wp}]
                col $ga $gc pstrap
            }
            foreach e {l r} net [list $lefta $righta] cx0 [list [expr {$x + 0.06}] [expr {$x1 - 0.23}]] {
                if {$e ni $st} continue
                r li $cx0 [expr {$YN + $wn}] [expr {$cx0 + 0.17}] [expr {$YT - $wp}]
                col $net [expr {$cx0 + 0.085}] lstrap
            }
            set x [expr {max($x1, $x2) + 0.27}]
            continue
        }
        lassign $a row w l left g right lvt
        set x [expr {[mos $row $x $w $l $left $g $right $lvt] + 0.27}]
    }
    return [expr {$x + 0.6}]
}

# first fit of runs {net lo hi} onto tracks from y0 up: sets TRACKY, TRACKX; returns the number of
# tracks. A long run (over 20 um) takes no track beside another long run that it overlaps, so that no
# two long nets (a and b, say) run side by side
proc fit_tracks {runs y0} {
    global PITCH TRACKY TRACKX
    set runs [lsort -real -index 1 $runs]
    set occ {}
    foreach run $runs {
        lassign $run net lo hi
        set long [expr {$hi - $lo > 20.0}]
        set t 0
        while 1 {
            set ok 1
            if {$t < [llength $occ]} {
                foreach iv [lindex $occ $t] { lassign $iv a b l; if {$a < $hi + 0.7 && $b > $lo - 0.7} { set ok 0 } }
            }
            if {$ok && $long} {
                foreach u [list [expr {$t - 1}] [expr {$t + 1}]] {
                    if {$u < 0 || $u >= [llength $occ]} continue
                    foreach iv [lindex $occ $u] { lassign $iv a b l; if {$l && $a < $hi && $b > $lo} { set ok 0 } }
                }
            }
            if {$ok} break
            incr t
        }
        while {[llength $occ] <= $t} { lappend occ {} }
        lset occ $t [concat [lindex $occ $t] [list [list $lo $hi $long]]]
        set TRACKY($net) [expr {$y0 + $PITCH * $t}]
        set TRACKX($net) [list $lo $hi]
    }
    return [llength $occ]
}
set GLOBAL_UM 20     ;# runs longer than this go to the channel over the VDD rail

# the whole block: devs from spice_devices (nets already the stage's), ext: nets that must keep a
# track even with one terminal, ends: {net dx}: a net's track reaches dx past the block's end
# (dx > 0) or -dx before its start (dx < 0).
# Tracks: each net's m1 runs from its first column to its last; nets whose runs do not meet share a
# track, taken first-fit in the order of the runs' left ends (no search). Returns {xend ytop}.
proc logic_block {devs ext ends x0} {
    global YN YT TRACK0 PITCH COLS NOTAP TRACKY TRACKX DRY
    # pass 1: columns only
    set DRY 1; set COLS {}; set NOTAP {}; set YT 0
    set xend [place_devices $devs $x0]
    lappend COLS [list VSS [expr {$x0 + 0.25}] 0] [list VDD [expr {$x0 + 0.7}] 0]
    foreach {net off} $ends { lappend COLS [list $net [expr {$off < 0 ? $x0 + $off : $xend + $off}] 0] }
    array unset span
    foreach c $COLS {
        lassign $c net cx
        if {![info exists span($net)]} { set span($net) [list $cx $cx 0] }
        lassign $span($net) lo hi k
        set span($net) [list [expr {min($lo, $cx)}] [expr {max($hi, $cx)}] [incr k]]
    }
    set runs {}
    foreach net [array names span] {
        lassign $span($net) lo hi k
        if {$k < 2 && $net ni $ext} continue
        if {$hi - $lo < 0.6} { set hi [expr {$lo + 0.6}] }
        lappend runs [list $net $lo $hi]
    }
    # local runs take the channel between the rows; global runs (over GLOBAL_UM long, but dd, which
    # meets the line row under it) take a second channel over the VDD rail, reached by m2 columns
    # that cross the PMOS row, so that the channel between the rows holds only short tracks
    global GLOBAL GLOBAL_UM
    array unset GLOBAL
    set loc {}; set glo {}
    foreach run $runs {
        lassign $run net lo hi
        if {$hi - $lo > $GLOBAL_UM && $net ne "dd"} { set GLOBAL($net) 1; lappend glo $run } else { lappend loc $run }
    }
    set ntr [fit_tracks $loc $TRACK0]
    set ylast [expr {$TRACK0 + $PITCH * ($ntr - 1)}]
    set wpmax 0.42
    foreach d $devs {
        lassign $d kind name nets params
        array unset p; array set p $params
        if {$kind eq "mos" && [string match *pfet* $p(model)]} { set wpmax [expr {max($wpmax, $p(w))}] }
    }
    set YT [expr {$ylast + 0.43 + 0.565 + $wpmax}]
    set ytop [expr {$YT + 0.6}]
    set ngl [fit_tracks $glo [expr {$ytop + 0.6}]]
    puts "logic_block: [llength $loc] local runs on $ntr tracks, [llength $glo] global runs on $ngl tracks over the VDD rail"
    # pass 2: draw
    set DRY 0; set COLS {}; set NOTAP {}
    place_devices $devs $x0
    # rails: m1, with a tap strip under each (none under the kit cells, which have tap cells)
    r m1 $x0 -0.24 $xend 0.24
    r m1 $x0 [expr {$ytop - 0.24}] $xend [expr {$ytop + 0.24}]
    set a [expr {$x0 + 0.2}]
    foreach iv [concat [lsort -real -index 0 $NOTAP] [list [list [expr {$xend - 0.2}] [expr {$xend - 0.2}]]]] {
        lassign $iv b c
        if {$b - $a > 0.8} {
            r psd $a -0.2 $b 0.2
            r psc [expr {$a + 0.12}] -0.085 [expr {$b - 0.12}] 0.085
            r li $a -0.2 $b 0.2
            r mcon [expr {$a + 0.12}] -0.085 [expr {$b - 0.12}] 0.085
        }
        set a $c
    }
    r nsd [expr {$x0 + 0.2}] [expr {$ytop - 0.2}] [expr {$xend - 0.2}] [expr {$ytop + 0.2}]
    r nsc [expr {$x0 + 0.32}] [expr {$ytop - 0.085}] [expr {$xend - 0.32}] [expr {$ytop + 0.085}]
    r li [expr {$x0 + 0.2}] [expr {$ytop - 0.2}] [expr {$xend - 0.2}] [expr {$ytop + 0.2}]
    r mcon [expr {$x0 + 0.32}] [expr {$ytop - 0.085}] [expr {$xend - 0.32}] [expr {$ytop + 0.085}]
    r nwell $x0 [expr {$YT - $wpmax - 0.9}] $xend [expr {$ytop + 0.45}]
    # the rails' own columns to the VDD and VSS tracks, at the block's left end
    via12 [expr {$x0 + 0.25}] 0
    col VSS [expr {$x0 + 0.25}] 0
    via12 [expr {$x0 + 0.7}] $ytop
    col VDD [expr {$x0 + 0.7}] $ytop
    # columns and tracks
    foreach c $COLS {
        lassign $c net cx cy
        if {![info exists TRACKY($net)]} continue
        set ty $TRACKY($net)
        if {$cy eq "pstrap"} {
            # a gate strap meets its track: poly pad, poly contact, li, mcon, m1 pad
            r poly [expr {$cx - 0.135}] [expr {$ty - 0.165}] [expr {$cx + 0.135}] [expr {$ty + 0.165}]
            r pc [expr {$cx - 0.085}] [expr {$ty - 0.085}] [expr {$cx + 0.085}] [expr {$ty + 0.085}]
            r li [expr {$cx - 0.085}] [expr {$ty - 0.175}] [expr {$cx + 0.085}] [expr {$ty + 0.175}]
        }
        if {$cy in {pstrap lstrap}} {
            r mcon [expr {$cx - 0.085}] [expr {$ty - 0.085}] [expr {$cx + 0.085}] [expr {$ty + 0.085}]
            r m1 [expr {$cx - 0.13}] [expr {$ty - 0.16}] [expr {$cx + 0.13}] [expr {$ty + 0.16}]
            continue
        }
        r m2 [expr {$cx - 0.07}] [expr {min($cy, $ty)}] [expr {$cx + 0.07}] [expr {max($cy, $ty)}]
        via12 $cx $ty
    }
    foreach net [array names TRACKY] {
        lassign $TRACKX($net) lo hi
        set ty $TRACKY($net)
        r m1 [expr {$lo - 0.13}] [expr {$ty - 0.07}] [expr {$hi + 0.13}] [expr {$ty + 0.07}]
    }
    return [list $xend $ytop]
}
