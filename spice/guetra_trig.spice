* guetra_trig: event triggers, mutex decision and bitOut latch of one GUETRA stage.
* Ports: pos neg a b bin clrb z e bout VDD VSS
*   pos, neg  in   AND and NOR phases from guetra_resgen
*   a, b      in   latched a and b from guetra_resgen (both came = a & b)
*   bin       in   bit of the previous stage (1 for the first stage)
*   clrb      in   internal clear (not (clr or kill)), active low
*   z, e      out  zero / event, exactly one per started stage, set-only until the clear
*   bout      out  z | (e & bit), bit = bin ? not neg : not pos, held from the grant on; 0 while idle
* The mutex arbitrates between "a trigger fired" (r1) and "a and b both came" through a replica of the
* trigger path (r2); a trigger that fires late (near the dead-zone edge) loses to r2 and gives z,
* and bout reads 1 whatever the latched bit was.
* Wire loads (the Cw_ capacitors at the end): the budget that the redrawn logic block must meet
* (architecture, wire loads; design review W1, W4), not an extraction: 3 fF on every net inside a gate
* or between neighbouring gates, 12 fF on the long nets e and z. The inputs' wiring is counted where
* they are driven (pos, neg, a, b in guetra_resgen; clrb in guetra_stageW).
.subckt guetra_trig pos neg a b bin clrb z e bout VDD VSS
* the clear comes active low (clrb, the stage's NOR) and drives the seven latches' clear gates itself
* pulse filter in front of each trigger: an inverter with a long-L (1.5) pull-down, then a plain one;
* it swallows the narrowest phases, so a trigger needs |w - W| wider than the next stage's s latch does:
* 170, 192 and 164 ps at tt, ss_cold and ff_hot with the estimated wire loads (dead_zone trig_margin_ps,
* schematic; 64 to 73 ps without them) (R1: an e always has a started next stage; between the two, z is granted)
XMfp1n fp_i pos VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ filter stage 1: long-L pull-down, a pulse shorter than its fall dies here
XMfp1p fp_i pos VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ filter stage 1: fast restore
XMfp2n posf fp_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ filter stage 2
XMfp2p posf fp_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfn1n fn_i neg VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ filter stage 1: long-L pull-down, a pulse shorter than its fall dies here
XMfn1p fn_i neg VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ filter stage 1: fast restore
XMfn2n negf fn_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ filter stage 2
XMfn2p negf fn_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* event triggers: set-dominant SR latches set straight from the phases
XMtpnx qbtp posf VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ AND-phase trigger (set)
XMtpnf qbtp tp tp_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback holds the set state
XMtpnc tp_m clrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear opens the feedback
XMtppx qbtp posf tp_k VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pull-up path only when set is low
XMtppf tp_k tp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtppc tp_k clrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear: pulls qb high
XMtpon tp qbtp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ output inverter
XMtpop tp qbtp VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtnnx qbtn negf VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NOR-phase trigger (set)
XMtnnf qbtn tn tn_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback holds the set state
XMtnnc tn_m clrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear opens the feedback
XMtnpx qbtn negf tn_k VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pull-up path only when set is low
XMtnpf tn_k tn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtnpc tn_k clrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear: pulls qb high
XMtnon tn qbtn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ output inverter
XMtnop tn qbtn VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* request 1: a trigger fired
XMr1na r1b tp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ either trigger
XMr1nb r1b tn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr1pa r1b tp r1_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr1pb r1_m tn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr1on r1 r1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ request to the mutex
XMr1op r1 r1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* request 2: a and b both came, through a replica of the trigger path (phase NAND, inverter, filter, latch, OR)
XMrana rab b ra_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ replica of the phase NAND in resgen
XMranb ra_m a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrapa rab b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrapb rab a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrain rabp rab VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ replica of the phase inverter
XMraip rabp rab VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfr1n fr_i rabp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ filter stage 1: long-L pull-down, a pulse shorter than its fall dies here
XMfr1p fr_i rabp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ filter stage 1: fast restore
XMfr2n rabf fr_i VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ filter stage 2
XMfr2p rabf fr_i VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtrnx qbtr rabf VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ replica trigger latch (set)
XMtrnf qbtr tr tr_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback holds the set state
XMtrnc tr_m clrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear opens the feedback
XMtrpx qbtr rabf tr_k VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pull-up path only when set is low
XMtrpf tr_k tr VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtrpc tr_k clrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear: pulls qb high
XMtron tr qbtr VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ output inverter
XMtrop tr qbtr VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2na r2b tr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ replica of the request NOR
XMr2nb r2b VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2pa r2b tr r2_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr2pb r2_m VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr2on r2 r2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ request to the mutex
XMr2op r2 r2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* mutual exclusion: cross-coupled NANDs, then the metastability filter (a grant rises only once
* its NAND is a threshold below the other's)
XMm1na g1b r1 m1_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mutex half for the event
XMm1nb m1_m g2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMm1pa g1b r1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMm1pb g1b g2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMm2na g2b r2 m2_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mutex half for the zero
XMm2nb m2_m g1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMm2pa g2b r2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMm2pb g2b g1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMf1p g1 g1b g2b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ filter: on only when g2b - g1b > |Vtp|
XMf1n g1 g1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ filter: holds g1 low otherwise
XMf2p g2 g2b g1b VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ filter: on only when g1b - g2b > |Vtp|
XMf2n g2 g2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ filter: holds g2 low otherwise
* e and z: set by the grant, held until clear
XMenx qbe g1 e_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ event latch (reset PMOS 0.84: clears within 0.3 ns at ss_cold) (set)
XMenf qbe e e_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback: only holds the set state
XMene e_m clrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ enable: on all conversion long
XMepe qbe clrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ reset: en low pulls qb high
XMepx qbe g1 e_k VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper pull-up: holds qb high while idle
XMepf e_k e VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMeon e qbe VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ output inverter
XMeop e qbe VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMznx qbz g2 z_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ zero latch (reset PMOS 0.84: clears within 0.3 ns at ss_cold) (set)
XMznf qbz z z_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback: only holds the set state
XMzne z_m clrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ enable: on all conversion long
XMzpe qbz clrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ reset: en low pulls qb high
XMzpx qbz g2 z_k VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper pull-up: holds qb high while idle
XMzpf z_k z VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzon z qbz VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ output inverter
XMzop z qbz VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit rule: bitd = bin ? !tn : !tp (AOI22), held by the bitOut latch that the grant closes
XMibn binb bin VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bin inverted
XMibp binb bin VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb1a bitd bin b_m1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ bin & tn branch
XMb1b b_m1 tn VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMb2a bitd binb b_m2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ !bin & tp branch
XMb2b b_m2 tp VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMb3a b_k bin VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ dual pull-up
XMb3b b_k tn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb4a bitd binb b_k VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb4b bitd tp b_k VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The latch closes on the held grant (e or z) through a kit delay gate: the bit (one gate after the
* trigger) then leads the closing by the request, mutex, grant latch and delay: 0.37 ns at tt in the
* whole converter at trtol 1 (bitd 103.37 ns, closing 103.74 ns; design notes); not measured at
* ss_cold, where the dead_zone bench's bit_errors = 0 is the only check. Closed straight by g1/g2 it had 0.13 ns of setup at tt and kept
* its old 1 on negative events (design notes). bq itself follows bitd through the open latch, so the
* bit is no later; only the closing is.
XMgnna gopen e VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ latch open until either held grant
XMgnnb gopen z VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgnpa gopen e gn_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMgnpb gn_m z VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgd gopen VSS VSS VDD VDD gopend sky130_fd_sc_hd__dlygate4sd1_1  $ kit delay gate: the closing's margin over the latch's setup
xbl bitd gopend VSS VSS VDD VDD bq sky130_fd_sc_hd__dlxtp_1  $ bitOut latch (kit)
* bout = z | (e & bq): a zero always reports bit 1 (z is set-only, no race); 0 while neither grant (idle, killed)
xbo e bq z VSS VSS VDD VDD bout sky130_fd_sc_hd__a21o_1  $ kit glue
* estimated wire loads (budget of the redrawn logic block, not an extraction; see the header)
Cw_fp_i fp_i VSS 3f
Cw_posf posf VSS 3f
Cw_fn_i fn_i VSS 3f
Cw_negf negf VSS 3f
Cw_qbtp qbtp VSS 3f
Cw_tp tp VSS 3f
Cw_tp_m tp_m VSS 3f
Cw_tp_k tp_k VSS 3f
Cw_qbtn qbtn VSS 3f
Cw_tn tn VSS 3f
Cw_tn_m tn_m VSS 3f
Cw_tn_k tn_k VSS 3f
Cw_r1b r1b VSS 3f
Cw_r1_m r1_m VSS 3f
Cw_r1 r1 VSS 3f
Cw_rab rab VSS 3f
Cw_ra_m ra_m VSS 3f
Cw_rabp rabp VSS 3f
Cw_fr_i fr_i VSS 3f
Cw_rabf rabf VSS 3f
Cw_qbtr qbtr VSS 3f
Cw_tr tr VSS 3f
Cw_tr_m tr_m VSS 3f
Cw_tr_k tr_k VSS 3f
Cw_r2b r2b VSS 3f
Cw_r2_m r2_m VSS 3f
Cw_r2 r2 VSS 3f
Cw_g1b g1b VSS 3f
Cw_m1_m m1_m VSS 3f
Cw_g2b g2b VSS 3f
Cw_m2_m m2_m VSS 3f
Cw_g1 g1 VSS 3f
Cw_g2 g2 VSS 3f
Cw_qbe qbe VSS 3f
Cw_e_m e_m VSS 3f
Cw_e e VSS 12f  $ long net: the idle sense, bout, the latch closing, the kill OR and the stage pin
Cw_e_k e_k VSS 3f
Cw_qbz qbz VSS 3f
Cw_z_m z_m VSS 3f
Cw_z z VSS 12f  $ long net: the idle sense, bout, the latch closing, the kill OR and the stage pin
Cw_z_k z_k VSS 3f
Cw_binb binb VSS 3f
Cw_bitd bitd VSS 3f
Cw_b_m1 b_m1 VSS 3f
Cw_b_m2 b_m2 VSS 3f
Cw_b_k b_k VSS 3f
Cw_gopen gopen VSS 3f
Cw_gn_m gn_m VSS 3f
Cw_gopend gopend VSS 3f
Cw_bq bq VSS 3f
Cw_bout bout VSS 3f
.ends guetra_trig
