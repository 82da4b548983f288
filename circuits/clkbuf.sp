* clkbuf: quarter-phase clock buffers and 1-UI select windows of the 4:1 mux
.subckt clkbuf ck0 ck90 ck180 ck270 q0 q1 q2 q3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd vss

* phase ck0: buffer q0, true t0, complement c0
Nqa0p qm0 ck0 vdd vdd pmos_lvt l=20n nfin=3   ; 2/3: fan-out 3.4 into the q stage (1.1 fF); p/n 1.17 (summary_tt)
Nqa0n qm0 ck0 vss vss nmos_lvt l=20n nfin=2
Nqb0p q0 qm0 vdd vdd pmos_lvt l=20n nfin=9   ; 8/9: 8 fF, 20-80 % ~20 ps at ss_hot (clkbuf_char)
Nqb0n q0 qm0 vss vss nmos_lvt l=20n nfin=8
Nc0p c0 ck0 vdd vdd pmos_lvt l=20n nfin=1   ; 1/1: one weak stage, crosses t_j (clkbuf_timing)
Nc0n c0 ck0 vss vss nmos_lvt l=20n nfin=1
Nta0p tx0 ck0 vdd vdd pmos_lvt l=20n nfin=2   ; 1/2: light, so t_j keeps pace with c_j
Nta0n tx0 ck0 vss vss nmos_lvt l=20n nfin=1
Ntb0p t0 tx0 vdd vdd pmos_lvt l=20n nfin=4   ; 3/4: 16 fins + wire, fan-out 2.3, as c_j
Ntb0n t0 tx0 vss vss nmos_lvt l=20n nfin=3

* phase ck90: buffer q1, true t1, complement c1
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

* phase ck180: buffer q2, true t2, complement c2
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

* phase ck270: buffer q3, true t3, complement c3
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

* window 0: p0 = t0.c1, pb0 = c0 + t1
Nwa0p na0 t0 vdd vdd pmos_lvt l=20n nfin=4   ; nand2 pull-ups 4 fins: window k ends as k+1 starts (gap_p)
Nwb0p na0 c1 vdd vdd pmos_lvt l=20n nfin=4
Nwa0n na0 t0 nx0 vss nmos_lvt l=20n nfin=4   ; stack 4+4 into the p stage; t_k, which starts the window, at the output
Nwb0n nx0 c1 vss vss nmos_lvt l=20n nfin=4
Np0p p0 na0 vdd vdd pmos_lvt l=20n nfin=9   ; 8/9: 4 fF, 20-80 % under 15 ps at ss_hot (clkbuf_edges)
Np0n p0 na0 vss vss nmos_lvt l=20n nfin=8
Nwc0p ox0 t1 vdd vdd pmos_lvt l=20n nfin=5   ; nor2 stack 5+5, the nand's dual; c_k at the output
Nwd0p no0 c0 ox0 vdd pmos_lvt l=20n nfin=5
Nwc0n no0 c0 vss vss nmos_lvt l=20n nfin=3   ; nor2 pull-downs 3 fins: pb tiles like p (gap_pb)
Nwd0n no0 t1 vss vss nmos_lvt l=20n nfin=3
Npb0p pb0 no0 vdd vdd pmos_lvt l=20n nfin=9   ; 8/9: as p_k's, so p_k and pb_k cross
Npb0n pb0 no0 vss vss nmos_lvt l=20n nfin=8

* window 1: p1 = t1.c2, pb1 = c1 + t2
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

* window 2: p2 = t2.c3, pb2 = c2 + t3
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

* window 3: p3 = t3.c0, pb3 = c3 + t0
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

* wire loads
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
