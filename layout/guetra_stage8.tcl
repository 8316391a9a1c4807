# guetra_stage8.tcl: draws the GUETRA weight-8 stage (spice/guetra_stage8.spice) in Magic and
# writes build/layout/guetra_stage8.gds.  Run from the project's root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/guetra_stage8.tcl
# Floorplan (y up): the logic block (residue generator, triggers, the stage's kit glue: an NMOS row
# on the VSS rail, a channel of m1 tracks, a PMOS row under a VDD rail), and above it the line row:
# the dummy driver, 8 unit cells and the dummy load unit, abutted, one orientation.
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
set devs {}
foreach d [spice_devices $ST/guetra_stage8.spice guetra_stage8 {} ""] {
    lassign $d kind name nets params
    if {$kind ne "sub"} { lappend devs $d; continue }
    array set p $params
    if {$p(model) eq "guetra_line8"} continue
    set f [open $ST/$p(model).spice]; set t [read $f]; close $f
    regexp "\\.subckt $p(model) (\[^\\n\]*)" $t -> ports
    set map {}
    foreach a [regexp -all -inline {\S+} $ports] b $nets { lappend map $a $b }
    set devs [concat $devs [spice_devices $ST/$p(model).spice $p(model) $map "${name}_"]]
}

# ---- unit cell and dummy driver cell (guetra_unit.tcl) ----
draw_unit
draw_driver

# ---- top cell ----
load guetra_stage8 -force
set PORTS {din bin clr kin dout bout kout z e idle vbn vbp VDD VSS}
set ext {din bin clr kin dout bout kout z e idle s dd clri}
lassign [logic_block $devs $ext 0] LX LTOP
