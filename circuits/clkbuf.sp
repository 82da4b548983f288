* clkbuf: quarter-phase clock buffers and the 1-UI select windows of the quarter-rate 4:1 mux.
*
* What it does: buffers the four 3.2 GHz quarter phases (q_k = ck_k, same polarity, full swing) and makes
* the select window p_k = ck_k AND NOT ck_(k+1), high for 1 UI from the rise of ck_k to the rise of
* ck_(k+1), with its complement pb_k. Each window is built from rising input edges only: every input ck_j
* is split into a true t_j (two inverters) and a complement c_j (one weaker inverter) that cross
* together, and p_k = t_k AND c_(k+1), pb_k = NOT(NOT c_k AND NOT t_(k+1)) = c_k OR t_(k+1). A window
* therefore starts and ends on rising edges, so the duty cycle of the inputs does not move the windows
* (the bench's kit buffers give 50.5 % at tt, 51.2 % at ss_hot). The end of window k and the start of
* window k+1 come from one edge (ck_(k+1) rising) through the two complementary halves of one gate
* pair; their sizes are balanced so that the four windows tile time. All four phases use identical
* devices and each input sees the same load, so phase skew is set by the inputs alone.
*
* Ports (in order):
*   ck0 ck90 ck180 ck270  in   VDD   quarter-phase clocks, 3.2 GHz, ck_k rises 1 UI (78.125 ps) after ck_(k-1)
*   q0 q1 q2 q3           out  VDD   buffered ck_k (retime flops' clock pins; q0, q2 also clock clkdiv)
*   p0 p1 p2 p3           out  VDD   select windows, high from ck_k rising to ck_(k+1) rising (mux41 NMOS)
*   pb0 pb1 pb2 pb3       out  VDD   complements of p_k, crossing with them (mux41 PMOS)
*   vdd vss                          supply
* Input load: 16 fins a phase (about 0.9 fF): the q stage 5, t 3, c 2, plus wire in the level above.
*
* Sized for: q_k 8 fF each (about 10 flop clock pins and clkdiv's input, wire included); p_k and pb_k
* 4 fF each (four mux41 slices, wire included); inputs from kit BUFx4 cells.
* Budget (plan): clkbuf and clkdiv 2.5 mW together at tt. Window edges 20-80 % <= 15 ps at the ss
* corners (the final mux edge budget is 25 ps); windows tile with gap or overlap of a few ps at most;
* phase skew < 2 ps.
* Measured (schematic, wire loads 0.15 fF; benches/blocks/clkbuf_timing.sp, clkbuf_edges.sp, clkbuf_power.sp):
*                                  tt      ss_hot  ss_cold ff_cold
*   ck_k -> q_k rise, ps           19.7    28.9    24.5    13.9
*   ck_k -> p_k rise, ps           27.3    38.0    32.7    20.5
*   gap (+) / overlap (-), ps      +0.2..+0.8  -0.5..+1.6  +0.1..+1.1  +0.4..+0.5   (p and pb, 50 % points)
*   p_k vs pb_k crossing, |ps|     0.7     1.6     0.9     0.4
*   phase skew q, p, ps            < 0.001 at all corners (identical phases, no mismatch run)
*   p, pb 20-80 %, worst, ps       8.3     13.4    10.4    5.4
*   q 20-80 %, worst, ps           14.6    24.0    18.8    9.2
*   power from VDD, uW             150     144     139     161   (loads included; 5.9 fJ/b at tt)
* Wire loads doubled (wscale = 2, tt): ck->p 31.1 ps, gap -1.0..+1.2 ps, crossing 1.5 ps.
*
* Sizing: fins from doc/tables/delay_inv_tt.csv and summary_tt.csv (P/N = 1.17 for equal edges, input
* capacitance 0.058 fF a fin, 20-80 % edge about 13.7 ps x C[fF] / N at tt) and from the corner table
* of benches/blocks/clkbuf_char.sp (edge about 20 ps x C[fF] / N at ss_hot, the slowest corner); the
* window gate and t/c ratios were balanced with benches/blocks/clkbuf_timing.sp at all four corners.
.subckt clkbuf ck0 ck90 ck180 ck270 q0 q1 q2 q3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd vss

* input ck0: q0 (buffered), t0 (true) and c0 (complement), t0 and c0 crossing together
Nqa0p qm0 ck0 vdd vdd pmos_lvt l=20n nfin=3   ; 2/3: into the q stage (17 fins + wire, 1.1 fF), fan-out 3.4; P/N 1.17 (summary_tt pn_ratio)
Nqa0n qm0 ck0 vss vss nmos_lvt l=20n nfin=2
Nqb0p q0 qm0 vdd vdd pmos_lvt l=20n nfin=9   ; 8/9: 8 fF, 20-80 % about 20 ps at ss_hot (clkbuf_char: 20 ps x C/N); delay ~20 ps at tt
Nqb0n q0 qm0 vss vss nmos_lvt l=20n nfin=8
Nc0p c0 ck0 vdd vdd pmos_lvt l=20n nfin=1   ; 1/1: complement of ck_j in one stage, kept weak so it falls as t_j rises (clkbuf_timing t_c_ps)
Nc0n c0 ck0 vss vss nmos_lvt l=20n nfin=1
Nta0p tx0 ck0 vdd vdd pmos_lvt l=20n nfin=2   ; 1/2: first of the two stages of the true copy; light, so t_j keeps pace with c_j
Nta0n tx0 ck0 vss vss nmos_lvt l=20n nfin=1
Ntb0p t0 tx0 vdd vdd pmos_lvt l=20n nfin=4   ; 3/4: drives 16 fins + wire (1.1 fF) at fan-out 2.3, the same load as c_j
Ntb0n t0 tx0 vss vss nmos_lvt l=20n nfin=3

* input ck90: q1 (buffered), t1 (true) and c1 (complement), t1 and c1 crossing together
Nqa1p qm1 ck90 vdd vdd pmos_lvt l=20n nfin=3
Nqa1n qm1 ck90 vss vss nmos_lvt l=20n nfin=2
Nqb1p q1 qm1 vdd vdd pmos_lvt l=20n nfin=9
Nqb1n q1 qm1 vss vss nmos_lvt l=20n nfin=8
Nc1p c1 ck90 vdd vdd pmos_lvt l=20n nfin=1
Nc1n c1 ck90 vss vss nmos_lvt l=20n nfin=1
Nta1p tx1 ck90 vdd vdd pmos_lvt l=20n nfin=2
Nta1n tx1 ck90 vss vss nmos_lvt l=20n nfin=1
Ntb1p t1 tx1 vdd vdd pmos_lvt l=20n nfin=4
Ntb1n t1 tx1 vss vss nmos_lvt l=20n nfin=3

* input ck180: q2 (buffered), t2 (true) and c2 (complement), t2 and c2 crossing together
Nqa2p qm2 ck180 vdd vdd pmos_lvt l=20n nfin=3
Nqa2n qm2 ck180 vss vss nmos_lvt l=20n nfin=2
Nqb2p q2 qm2 vdd vdd pmos_lvt l=20n nfin=9
Nqb2n q2 qm2 vss vss nmos_lvt l=20n nfin=8
Nc2p c2 ck180 vdd vdd pmos_lvt l=20n nfin=1
Nc2n c2 ck180 vss vss nmos_lvt l=20n nfin=1
Nta2p tx2 ck180 vdd vdd pmos_lvt l=20n nfin=2
Nta2n tx2 ck180 vss vss nmos_lvt l=20n nfin=1
Ntb2p t2 tx2 vdd vdd pmos_lvt l=20n nfin=4
Ntb2n t2 tx2 vss vss nmos_lvt l=20n nfin=3

* input ck270: q3 (buffered), t3 (true) and c3 (complement), t3 and c3 crossing together
Nqa3p qm3 ck270 vdd vdd pmos_lvt l=20n nfin=3
Nqa3n qm3 ck270 vss vss nmos_lvt l=20n nfin=2
Nqb3p q3 qm3 vdd vdd pmos_lvt l=20n nfin=9
Nqb3n q3 qm3 vss vss nmos_lvt l=20n nfin=8
Nc3p c3 ck270 vdd vdd pmos_lvt l=20n nfin=1
Nc3n c3 ck270 vss vss nmos_lvt l=20n nfin=1
Nta3p tx3 ck270 vdd vdd pmos_lvt l=20n nfin=2
Nta3n tx3 ck270 vss vss nmos_lvt l=20n nfin=1
Ntb3p t3 tx3 vdd vdd pmos_lvt l=20n nfin=4
Ntb3n t3 tx3 vss vss nmos_lvt l=20n nfin=3

* window 0: p0 = t0 AND c1 (ck0 high, ck90 low); pb0 = c0 OR t1
Nwa0p na0 t0 vdd vdd pmos_lvt l=20n nfin=4   ; NAND2 pull-ups, 4 fins: end window k when c_(k+1) falls; sized so the end matches the start of window k+1 (clkbuf_timing gap_p)
Nwb0p na0 c1 vdd vdd pmos_lvt l=20n nfin=4
Nwa0n na0 t0 nx0 vss nmos_lvt l=20n nfin=4   ; NAND2 stack 4+4 (about one 2-fin device) into the p stage (17 fins + wire, 1.1 fF); t_k, the input that starts the window, next to the output
Nwb0n nx0 c1 vss vss nmos_lvt l=20n nfin=4
Np0p p0 na0 vdd vdd pmos_lvt l=20n nfin=9   ; 8/9: 4 fF, 20-80 % about 12.5 ps at ss_hot (7/8 gave 14.5 ps against 15: clkbuf_edges)
Np0n p0 na0 vss vss nmos_lvt l=20n nfin=8
Nwc0p ox0 t1 vdd vdd pmos_lvt l=20n nfin=5   ; NOR2 stack 5+5, the dual of the NAND's stack (P/N 1.17); c_k, the input that starts the window, next to the output
Nwd0p no0 c0 ox0 vdd pmos_lvt l=20n nfin=5
Nwc0n no0 c0 vss vss nmos_lvt l=20n nfin=3   ; NOR2 pull-downs, 3 fins: end the pb window when t_(k+1) rises; sized so pb tiles like p (clkbuf_timing gap_pb)
Nwd0n no0 t1 vss vss nmos_lvt l=20n nfin=3
Npb0p pb0 no0 vdd vdd pmos_lvt l=20n nfin=9   ; 8/9: as p_k's stage, so p_k and pb_k cross together
Npb0n pb0 no0 vss vss nmos_lvt l=20n nfin=8

* window 1: p1 = t1 AND c2 (ck90 high, ck180 low); pb1 = c1 OR t2
Nwa1p na1 t1 vdd vdd pmos_lvt l=20n nfin=4
Nwb1p na1 c2 vdd vdd pmos_lvt l=20n nfin=4
Nwa1n na1 t1 nx1 vss nmos_lvt l=20n nfin=4
Nwb1n nx1 c2 vss vss nmos_lvt l=20n nfin=4
Np1p p1 na1 vdd vdd pmos_lvt l=20n nfin=9
Np1n p1 na1 vss vss nmos_lvt l=20n nfin=8
Nwc1p ox1 t2 vdd vdd pmos_lvt l=20n nfin=5
Nwd1p no1 c1 ox1 vdd pmos_lvt l=20n nfin=5
Nwc1n no1 c1 vss vss nmos_lvt l=20n nfin=3
Nwd1n no1 t2 vss vss nmos_lvt l=20n nfin=3
Npb1p pb1 no1 vdd vdd pmos_lvt l=20n nfin=9
Npb1n pb1 no1 vss vss nmos_lvt l=20n nfin=8

* window 2: p2 = t2 AND c3 (ck180 high, ck270 low); pb2 = c2 OR t3
Nwa2p na2 t2 vdd vdd pmos_lvt l=20n nfin=4
Nwb2p na2 c3 vdd vdd pmos_lvt l=20n nfin=4
Nwa2n na2 t2 nx2 vss nmos_lvt l=20n nfin=4
Nwb2n nx2 c3 vss vss nmos_lvt l=20n nfin=4
Np2p p2 na2 vdd vdd pmos_lvt l=20n nfin=9
Np2n p2 na2 vss vss nmos_lvt l=20n nfin=8
Nwc2p ox2 t3 vdd vdd pmos_lvt l=20n nfin=5
Nwd2p no2 c2 ox2 vdd pmos_lvt l=20n nfin=5
Nwc2n no2 c2 vss vss nmos_lvt l=20n nfin=3
Nwd2n no2 t3 vss vss nmos_lvt l=20n nfin=3
Npb2p pb2 no2 vdd vdd pmos_lvt l=20n nfin=9
Npb2n pb2 no2 vss vss nmos_lvt l=20n nfin=8

* window 3: p3 = t3 AND c0 (ck270 high, ck0 low); pb3 = c3 OR t0
Nwa3p na3 t3 vdd vdd pmos_lvt l=20n nfin=4
Nwb3p na3 c0 vdd vdd pmos_lvt l=20n nfin=4
Nwa3n na3 t3 nx3 vss nmos_lvt l=20n nfin=4
Nwb3n nx3 c0 vss vss nmos_lvt l=20n nfin=4
Np3p p3 na3 vdd vdd pmos_lvt l=20n nfin=9
Np3n p3 na3 vss vss nmos_lvt l=20n nfin=8
Nwc3p ox3 t0 vdd vdd pmos_lvt l=20n nfin=5
Nwd3p no3 c3 ox3 vdd pmos_lvt l=20n nfin=5
Nwc3n no3 c3 vss vss nmos_lvt l=20n nfin=3
Nwd3n no3 t0 vss vss nmos_lvt l=20n nfin=3
Npb3p pb3 no3 vdd vdd pmos_lvt l=20n nfin=9
Npb3n pb3 no3 vss vss nmos_lvt l=20n nfin=8

* wire loads of the local nets
Cw_qm0 qm0 vss {0.15f*cscale*wscale}
Cw_qm1 qm1 vss {0.15f*cscale*wscale}
Cw_qm2 qm2 vss {0.15f*cscale*wscale}
Cw_qm3 qm3 vss {0.15f*cscale*wscale}
Cw_c0 c0 vss {0.15f*cscale*wscale}
Cw_c1 c1 vss {0.15f*cscale*wscale}
Cw_c2 c2 vss {0.15f*cscale*wscale}
Cw_c3 c3 vss {0.15f*cscale*wscale}
Cw_tx0 tx0 vss {0.15f*cscale*wscale}
Cw_tx1 tx1 vss {0.15f*cscale*wscale}
Cw_tx2 tx2 vss {0.15f*cscale*wscale}
Cw_tx3 tx3 vss {0.15f*cscale*wscale}
Cw_t0 t0 vss {0.15f*cscale*wscale}
Cw_t1 t1 vss {0.15f*cscale*wscale}
Cw_t2 t2 vss {0.15f*cscale*wscale}
Cw_t3 t3 vss {0.15f*cscale*wscale}
Cw_na0 na0 vss {0.15f*cscale*wscale}
Cw_na1 na1 vss {0.15f*cscale*wscale}
Cw_na2 na2 vss {0.15f*cscale*wscale}
Cw_na3 na3 vss {0.15f*cscale*wscale}
Cw_nx0 nx0 vss {0.15f*cscale*wscale}
Cw_nx1 nx1 vss {0.15f*cscale*wscale}
Cw_nx2 nx2 vss {0.15f*cscale*wscale}
Cw_nx3 nx3 vss {0.15f*cscale*wscale}
Cw_no0 no0 vss {0.15f*cscale*wscale}
Cw_no1 no1 vss {0.15f*cscale*wscale}
Cw_no2 no2 vss {0.15f*cscale*wscale}
Cw_no3 no3 vss {0.15f*cscale*wscale}
Cw_ox0 ox0 vss {0.15f*cscale*wscale}
Cw_ox1 ox1 vss {0.15f*cscale*wscale}
Cw_ox2 ox2 vss {0.15f*cscale*wscale}
Cw_ox3 ox3 vss {0.15f*cscale*wscale}
.ends clkbuf
