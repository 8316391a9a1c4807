* guetra_line8: weight-8 delay line (R10): a dummy driver, guetra_chain8, and a dummy load unit.
* Every unit sees the same input edge (a unit's output stage) and the same load (a unit's input).
* Delay in -> out = 8 units + the dummy driver (two inverters, PMOS 1.5/0.15 NMOS 0.42/0.15, driving one
* unit input); the residue generator's other path replicates that driver and that load.
* The `out` port is the last unit's out, loaded by the dummy unit and whatever the stage hangs on it.
.subckt guetra_line8 in out clr vbn vbp VDD VSS
* dummy driver: two inverters sized as the unit's output stage (PMOS 1.5/0.15, NMOS 0.42/0.15), the second
* loaded by unit 1's input as a unit's out is, so unit 1 sees a unit's edge
XMPD1 dn in VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMND1 dn in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD2 c0 dn VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMND2 c0 dn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC c0 out clr vbn vbp VDD VSS guetra_chain8
* dummy load: one unit cell on the last output, its own output left open
XLD out nc_ld clr vbn vbp VDD VSS guetra_unit
.ends guetra_line8
