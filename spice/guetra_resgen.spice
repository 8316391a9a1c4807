* guetra_resgen: residue generator of one GUETRA stage (time-domain subtraction).
* Ports: din dd clrb s a b f dout pos neg vbn vbp VDD VSS
*   din  in   the stage's input pulse (width w)
*   dd   in   the line output: s delayed by the weight W (plus the line's fixed overhead)
*   clrb in   internal clear (not (clr or kill)), active low: every node idle low
*   s    out  set by din rising, held until the clear; drives the line input
*   a    out  latched: din has fallen (after the a path's copy of s latch + overhead + b latch)
*   b    out  latched dd, through the same latch and buffer as a
*   f    out  filter pulse: s and not (a and b)
*   dout out  residue: high from the first of a, b to the second, width |w - W|
*   pos  out  AND phase (b first: din and dd both high inside f), to the event trigger
*   neg  out  NOR phase (a first: both low inside f), to the event trigger
*   vbn, vbp   the unit cells' starving bias (for the a path's copy of the line's driver unit)
* Every latch is a static generalized C-element with reset (qb = !(en & (x | q))), no ratioed fight,
* so any set pulse that crosses the output inverter's trip point is kept. The a path and the b path
* are the same gate chain (latch, copy of the line's dummy driver unit and load, latch); a1 is 40% wider than
* s and i0 is strong, to absorb the one inverter (i0) that only the a path has (a rising and a falling
* edge of din start the two paths, so no gate copy can cancel it), so the weight is W units and nothing else.
* The a path's copy of the line's overhead is made of guetra_unit cells on the same bias, as the line's
* dummy driver and load are (the load's copy, like the line's load, with its cascode gate on VSS): the
* weight is then W units by construction, in both ranges, at every corner
* and for any unit design (no gate trims a unit's excess); only i0's share is sized, logic against logic.
* Its nets ax and ay must carry the same wiring as s and dd.
* Wire loads (the Cw_ capacitors at the end): the budget that the redrawn logic block must meet
* (architecture, wire loads; design review W1, W4), not an extraction: 3 fF on every net inside a gate
* or between neighbouring gates, 12 fF on the long nets a, b and se.
.subckt guetra_resgen din dd clrb s a b f dout pos neg vbn vbp VDD VSS
* the clear comes active low (clrb, the stage's NOR) and is the s latch's enable itself
* din inverted: the a path starts from din falling
XMi0n dn din VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ strong: only the a path has this inverter; at 1.0/2.0 the a path (din fall to ax) is within 2 ps of the s path (din rise to s) at tt and ff_hot, 19 ps faster at ss_cold (scratch decks; design notes, third cut)
XMi0p dn din VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* s: set by din rising, held until clear. Two output inverters: se (enables, feedback) and s (the line input)
XMsnx qbs din s_m VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide: din's rising edge sets s quickly, so short residues still latch (set)
XMsnf qbs se s_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback: only holds the set state
XMsne s_m clrb VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable: on all conversion long
XMspe qbs clrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset: en low pulls qb high
XMspx qbs din s_k VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper pull-up: holds qb high while idle
XMspf s_k se VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMson se qbs VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ output inverter
XMsop se qbs VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMsln s qbs VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives the line's dummy driver unit only; same as the a path's ax inverter
XMslp s qbs VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* a1: replica of the s latch, set by din falling after s (enable = se)
XMa1nx qba1 dn a1_m VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ wider than s: absorbs the inverter i0 that only the a path has (set)
XMa1nf qba1 a1e a1_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback: only holds the set state
XMa1ne a1_m se VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ enable: on all conversion long
XMa1pe qba1 se VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset: en low pulls qb high
XMa1px qba1 dn a1_k VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper pull-up: holds qb high while idle
XMa1pf a1_k a1e VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa1on a1e qba1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ output inverter
XMa1op a1e qba1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMaln ax qba1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as the s inverter: drives the driver unit's copy
XMalp ax qba1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* copy of the line's fixed overhead: its dummy driver, a guetra_unit on the same bias, driven by ax as the
* line's driver unit is by s; ay is loaded as dd is: a unit's input (the line's dummy load unit, here a
* unit with its output open and its cascode's gate on VSS, as the line's load is: it never fires) and a copy
* of the stage's idle sense (inv_1); a sees the same edge as b
XRU ax ay clrb vbn vbp VDD VSS guetra_unit
XRL ay nc_rl clrb vbn VSS VDD VSS guetra_unit
xrl2 ay VSS VSS VDD VDD ay_nc2 sky130_fd_sc_hd__inv_1  $ copy of the stage's idle sense (inv_1) on dd
* a: the a path's end latch, same as the b latch (set by ay after s)
XManx qba ay a_m VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the b latch (set)
XManf qba a a_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback: only holds the set state
XMane a_m se VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable: on all conversion long
XMape qba se VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset: en low pulls qb high
XMapx qba ay a_k VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper pull-up: holds qb high while idle
XMapf a_k a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMaon a qba VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ output inverter
XMaop a qba VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* b: dd latched, same latch and buffer as a
XMbnx qbb dd b_m VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as the a latch (set)
XMbnf qbb b b_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback: only holds the set state
XMbne b_m se VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ enable: on all conversion long
XMbpe qbb se VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ reset: en low pulls qb high
XMbpx qbb dd b_k VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper pull-up: holds qb high while idle
XMbpf b_k b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbon b qbb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ output inverter
XMbop b qbb VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* AND phase pn = !(b & !a): b first; NOR phase nn = !(a & !b): a first. The first arrival's output
* opens the phase, the second's output through one inverter (abar, bbar) closes it. abar, bbar are
* fast (2x) and the NANDs' pull-ups strong (1.68) so the late inverter is made up and the phase,
* and dout, are |w - W| wide (closing through the latch node instead gave 70 ps short residues)
XMain abar a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ complement of a, closes the AND phase
XMaip abar a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMbin bbar b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ complement of b, closes the NOR phase
XMbip bbar b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpnna pn b pn_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ opening input b next to the output
XMpnnb pn_m abar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpnpa pn b VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpnpb pn abar VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnnna nn a nn_m VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ mirror of pn
XMnnnb nn_m bbar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnnpa nn a VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnnpb nn bbar VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpon pos pn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pos to the event trigger
XMpop pos pn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnon neg nn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ neg to the event trigger
XMnop neg nn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* residue dout = pos | neg = XNOR(din, dd) inside f
XMdona dout pn do_m VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ drives the next stage's din and its wire
XMdonb do_m nn VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMdopa dout pn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMdopb dout nn VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* both came: Muller C-element of a and b (hand-sized, keeper weak), and the filter pulse f = s & !(a & b)
XMcpa cb_m a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pull-up: both low
XMcpb cb b cb_m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcna cb a cb_n VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ series pull-down: both high
XMcnb cb_n b VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMcon ab cb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ C-element output
XMcop ab cb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* weak keepers: each a least-size switch on ab at cb and a 0.42/4 device, gate on the rail that keeps it on,
* at the supply. The long device makes the keeper weak: with L=1 the NMOS keeper held cb at 0.45 V against
* the series PMOS at ss_cold (-40 C, 1.62 V), so the element stuck after a and b fell. Its gate on a rail
* takes no charge from ab: with the long devices' gates on ab, ab carried about 24 fF and the stage's residue
* generator drew 71 fJ more a conversion (stage energy at tt, docs/design-notes.md, seventh cut). The long
* device stands at the supply, so its channel stays at the rail and does not load cb. Junctions as drawn
* (layout/guetra_resgen.tcl: the shared diffusion between S and R split in halves, as the extraction gives it).
XMckn cb ab ck_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.063 pd=1.5 ps=0.72  $ keeper switch (ab high: cb held low)
XMckr ck_n VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.0 ad=0.063 as=0.1386 pd=0.72 ps=1.5  $ keeper's weak device, always on
XMckp cb ab ck_p VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.063 pd=1.5 ps=0.72  $ keeper switch (ab low: cb held high); the weak pair is still far above the leakage it holds cb against at 125 C
XMckq ck_p VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.0 ad=0.063 as=0.1386 pd=0.72 ps=1.5  $ keeper's weak device, always on
XMfnna fb cb fn_m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ f = s & !ab
XMfnnb fn_m se VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfnpa fb cb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfnpb fb se VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfon f fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ filter pulse output
XMfop f fb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* estimated wire loads (budget of the redrawn logic block, not an extraction; see the header)
Cw_dn dn VSS 3f
Cw_qbs qbs VSS 3f
Cw_s_m s_m VSS 3f
Cw_s_k s_k VSS 3f
Cw_se se VSS 12f  $ long net: the enable of every latch of the residue generator and f
Cw_s s VSS 3f  $ local only if the line's dummy driver stands beside the s latch (else ax needs the same wire)
Cw_qba1 qba1 VSS 3f
Cw_a1_m a1_m VSS 3f
Cw_a1_k a1_k VSS 3f
Cw_a1e a1e VSS 3f
Cw_ax ax VSS 3f  $ as s: the driver unit's copy sees the driver unit's input edge
Cw_ay ay VSS 3f  $ as dd (guetra_stageW): the same load as the line's output
Cw_qba qba VSS 3f
Cw_a_m a_m VSS 3f
Cw_a_k a_k VSS 3f
Cw_a a VSS 12f  $ long net: phases, C-element, the triggers' replica, the idle sense
Cw_qbb qbb VSS 3f
Cw_b_m b_m VSS 3f
Cw_b_k b_k VSS 3f
Cw_b b VSS 12f  $ long net, as a
Cw_abar abar VSS 3f
Cw_bbar bbar VSS 3f
Cw_pn pn VSS 3f
Cw_pn_m pn_m VSS 3f
Cw_nn nn VSS 3f
Cw_nn_m nn_m VSS 3f
Cw_pos pos VSS 3f
Cw_neg neg VSS 3f
Cw_dout dout VSS 3f
Cw_do_m do_m VSS 3f
Cw_cb_m cb_m VSS 3f
Cw_cb cb VSS 3f
Cw_cb_n cb_n VSS 3f
Cw_ck_n ck_n VSS 3f
Cw_ck_p ck_p VSS 3f
Cw_ab ab VSS 3f
Cw_fb fb VSS 3f
Cw_fn_m fn_m VSS 3f
Cw_f f VSS 3f
.ends guetra_resgen
