# guetra_lib.tcl: small drawing helpers for the GUETRA weight-8 stage (Magic, sky130A): rectangles in
# um on the 5 nm grid, labels, via stacks, and the kit's standard cells' pin points and widths (the
# stage's glue, layout/guetra_stage8.tcl, and the kit cells of layout/guetra_trig.tcl use them).
# No router and no SPICE reading: the cells and the stage are drawn from hand-written coordinates.

# ---- basic shapes (um, snapped to the 5 nm grid) ----
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc r {layer x1 y1 x2 y2} {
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

# ---- the kit's cells: one contact point (mcon centre) a signal pin, and each cell's width ----
# Points chosen by hand inside each pin's li1 shape (the kit's LEF), at least 0.40 um apart in x and
# clear of the rails, so that each pin's m2 column can rise straight.
# pin {x y [via_y]}: via_y where the via sits if the mcon is too near a rail for it
array set KITPINS {
    sky130_fd_sc_hd__inv_1         {A {0.485 1.195} Y {0.935 1.9}}
    sky130_fd_sc_hd__nor2_4        {A {0.60 1.175} B {2.60 1.175} Y {3.855 1.175}}
    sky130_fd_sc_hd__or2_1         {A {1.14 1.05} B {0.32 1.05} X {2.02 1.33}}
    sky130_fd_sc_hd__nor4_1        {A {2.085 1.16} B {1.575 1.8} C {1.1575 1.9} D {0.2 1.2} Y {0.62 0.74}}
    sky130_fd_sc_hd__and3_1        {A {0.36 0.83} B {0.95 2.21 1.85} C {1.39 1.0} X {2.13 1.25}}
}
array set KITW {
    sky130_fd_sc_hd__inv_1 1.38 sky130_fd_sc_hd__nor2_4 4.14 sky130_fd_sc_hd__or2_1 2.30
    sky130_fd_sc_hd__nor4_1 2.30 sky130_fd_sc_hd__and3_1 2.30 sky130_fd_sc_hd__dlygate4sd1_1 3.22
    sky130_fd_sc_hd__dlxtp_1 5.52 sky130_fd_sc_hd__a21o_1 2.76 sky130_fd_sc_hd__tapvpwrvgnd_1 0.46
}
