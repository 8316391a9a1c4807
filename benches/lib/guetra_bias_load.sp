* guetra_bias_load: bench fixture, not part of the IP: the gate load that idle units of the converter put
* on the bias's vbn and vbp, so that a bench's bias carries the converter's load (V3, V4, W3).
* n units on vbn, np on vbp (every instance gives both): every unit's starvers are on vbn, but a line's
* dummy load unit and the residue generator's copy of it (XLD, XRL) have their cascode's gate on VSS, so the
* converter has 160 units on vbn and 144 on vbp.
* Per unit: three starver gates on vbn (0.45/1.8, drain at VSS as at idle) and the cascode's gate on vbp
* (0.45/0.18, source and drain at VSS as at idle: fully on). Each group is one kit device with nf fingers of
* the unit's finger width (one instance, not n). It copies guetra_unit's devices on vbn and vbp, and the
* drawn wiring of an idle unit's nets to them (spice/guetra_unit.spice: a, out and s to vbn 0.120 + 0.117 +
* 0.245 fF; a, out, s and m to vbp 0.060 + 0.061 + 0.019 + 0.002 fF), taken to VSS since those
* nets stand still at idle (a at VDD, the rest at VSS): change both together.
.subckt guetra_bias_load vbn vbp VDD VSS n=125 np=125
XLN VSS vbn VSS VSS sky130_fd_pr__nfet_01v8 w={0.45*3*n} l=1.8 nf={3*n} ad={0.1305*3*n} as={0.1305*3*n} pd={1.2*3*n} ps={1.2*3*n}
XLK VSS vbp VSS VSS sky130_fd_pr__nfet_01v8 w={0.45*np} l=0.18 nf={np} ad={0.1305*np} as={0.1305*np} pd={1.48*np} ps={1.48*np}
CWN vbn VSS {0.482e-15*n}
CWP vbp VSS {0.142e-15*np}
.ends guetra_bias_load
