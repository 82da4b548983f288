* mux41: quarter-rate 4:1 final mux (12.8 GBd out of four 3.2 Gb/s lanes). Lane k drives q while p_k
* is high (1 UI, from the rise of q_k to the rise of q_(k+1)). Four instances: main m, main l, post m,
* post l.
*   Four clocked inverters (data on the rail devices, p_k on the NMOS and pb_k on the PMOS next to the
*   node) share node z (= NOT the lane selected). A phase splitter makes q and qb that cross together:
*   z -> INV a -> n1 (= d); n1 -> INV e -> n4 -> INV q -> q (three inversions, q = d);
*   n1 -> always-on transmission gate -> n2 -> INV qb -> qb (two inversions plus the gate's delay, which
*   stands for INV e's). Two minimum inverters cross-couple q and qb and pull their crossings together.
* Each lane is stable >= 0.4 UI before and after its window (retime), so z only moves at window edges.
*
* Ports (direction, domain):
*   d0..d3   in   VDD  lanes 0..3 from retime (main m_k or post o_k)
*   p0..p3   in   VDD  select pulses from clkbuf, 1 UI high, 3.2 GHz
*   pb0..pb3 in   VDD  their complements
*   q        out  VDD  selected lane (true), to the predrivers
*   qb       out  VDD  its complement
*   vdd vss        supply
*
* Load sized for: q and qb each 5 fF (predriver input and wire). Clock load on clkbuf: 2 gate fins on
* each p_k and 3 on each pb_k (8 and 12 for the four instances).
* Budget (plan): retime and mux41 together 1.5 mW at 25.6 Gb/s, tt; final mux edge 20-80 % <= 25 ps at
* the ss corners.
* Measured, benches/blocks/mux41_edge.sp (p, pb from clkbuf; lanes 1, 0, 1, 0; 5 fF on q and qb),
* tt / ss_hot / ss_cold / ff_cold:
*   20-80 % edge (worst of q, qb, rise, fall)   14.9 / 23.9 / 18.8 / 9.9 ps
*   delay, p_k rise to q (mean of 4 lanes)      35.1 / 51.3 / 42.3 / 25.2 ps
*   worst UI width error on q                   0.7 / 1.2 / 0.7 / 1.9 ps
*   duty error (high / period - 50 %)           -0.44 / 0.74 / -0.44 / -1.24 %
*   q to qb crossing skew                       0.17 / 0.68 / 0.20 / 0.25 ps
* Power from VDD, four instances, 25.6 Gb/s PRBS7 symbols (benches/blocks/datapath_chain.sp):
*   0.098 / 0.093 / 0.090 / 0.103 mW.
.subckt mux41 d0 d1 d2 d3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 q qb vdd vss

* lane selects: clocked inverters into z
Nc0p1 c0p d0 vdd vdd pmos_lvt l=20n nfin=3      ; 3 fins: the P stack pulls z up against the lane whose p overlaps by ~6 ps (clkbuf); 2 gave 3.7 % duty error, 3 gives 0.4 % (mux41_edge)
Nc0p2 z pb0 c0p vdd pmos_lvt l=20n nfin=3       ; select device next to z, as its stack partner
Nc0n2 z p0 c0n vss nmos_lvt l=20n nfin=2        ; 2 fins: z carries the four selects' drains, INV a and wire, ~0.9 fF: ~15 ps at tt (datapath_gates t_ci2_1f 11.4 ps at 1 fF)
Nc0n1 c0n d0 vss vss nmos_lvt l=20n nfin=2
Nc1p1 c1p d1 vdd vdd pmos_lvt l=20n nfin=3      ; lane 1, as lane 0
Nc1p2 z pb1 c1p vdd pmos_lvt l=20n nfin=3
Nc1n2 z p1 c1n vss nmos_lvt l=20n nfin=2
Nc1n1 c1n d1 vss vss nmos_lvt l=20n nfin=2
Nc2p1 c2p d2 vdd vdd pmos_lvt l=20n nfin=3      ; lane 2, as lane 0
Nc2p2 z pb2 c2p vdd pmos_lvt l=20n nfin=3
Nc2n2 z p2 c2n vss nmos_lvt l=20n nfin=2
Nc2n1 c2n d2 vss vss nmos_lvt l=20n nfin=2
Nc3p1 c3p d3 vdd vdd pmos_lvt l=20n nfin=3      ; lane 3, as lane 0
Nc3p2 z pb3 c3p vdd pmos_lvt l=20n nfin=3
Nc3n2 z p3 c3n vss nmos_lvt l=20n nfin=2
Nc3n1 c3n d3 vss vss nmos_lvt l=20n nfin=2

* phase splitter
Nap n1 z vdd vdd pmos_lvt l=20n nfin=2          ; INV a, 2/2: n1 carries INV e, the gate, INV qb behind it, ~1.1 fF (delay_inv_tt 2/2 1fF 8.4 ps)
Nan n1 z vss vss nmos_lvt l=20n nfin=2
Nep n4 n1 vdd vdd pmos_lvt l=20n nfin=3         ; INV e, 2/3: drives INV q (11 fins, 0.64 fF) + wire; the third P fin evens q's rise and fall (duty, mux41_edge)
Nen n4 n1 vss vss nmos_lvt l=20n nfin=2
Ntn n1 vdd n2 vss nmos_lvt l=20n nfin=2         ; transmission gate, always on, 2+2 fins: INV e's delay into INV qb; q/qb skew 0.2-0.7 ps (mux41_edge)
Ntp n1 vss n2 vdd pmos_lvt l=20n nfin=2
Nqp q n4 vdd vdd pmos_lvt l=20n nfin=6          ; INV q, 5/6: 5 fF, 20-80 % ~20 ps at ss_hot (delay_inv_ss_hot 5/6 5fF 18-21 ps)
Nqn q n4 vss vss nmos_lvt l=20n nfin=5
Nbp qb n2 vdd vdd pmos_lvt l=20n nfin=6         ; INV qb, as INV q
Nbn qb n2 vss vss nmos_lvt l=20n nfin=5
Nxp1 qb q vdd vdd pmos_lvt l=20n nfin=1         ; cross-coupled pair, minimum size: aligns the crossings
Nxn1 qb q vss vss nmos_lvt l=20n nfin=1
Nxp2 q qb vdd vdd pmos_lvt l=20n nfin=1
Nxn2 q qb vss vss nmos_lvt l=20n nfin=1

* wire loads of the local nets
Cw_z z vss {0.15f*cscale*wscale}
Cw_n1 n1 vss {0.15f*cscale*wscale}
Cw_n2 n2 vss {0.15f*cscale*wscale}
Cw_n4 n4 vss {0.15f*cscale*wscale}
Cw_c0p c0p vss {0.15f*cscale*wscale}
Cw_c0n c0n vss {0.15f*cscale*wscale}
Cw_c1p c1p vss {0.15f*cscale*wscale}
Cw_c1n c1n vss {0.15f*cscale*wscale}
Cw_c2p c2p vss {0.15f*cscale*wscale}
Cw_c2n c2n vss {0.15f*cscale*wscale}
Cw_c3p c3p vss {0.15f*cscale*wscale}
Cw_c3n c3n vss {0.15f*cscale*wscale}
.ends mux41
