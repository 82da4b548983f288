* mux41: quarter-rate 4:1 final mux, lane k on q while p_k is high
.subckt mux41 d0 d1 d2 d3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 q qb vdd vss

* lane selects into z
Nc0p1 c0p d0 vdd vdd pmos_lvt l=20n nfin=3      ; 3 fins: pulls z up against an overlapping lane (duty, mux41_edge)
Nc0p2 z pb0 c0p vdd pmos_lvt l=20n nfin=3       ; select next to z
Nc0n2 z p0 c0n vss nmos_lvt l=20n nfin=4        ; 4 fins: pulls z down against the overlapping lane's P stack (duty, mux41_edge)
Nc0n1 c0n d0 vss vss nmos_lvt l=20n nfin=4
Nc1p1 c1p d1 vdd vdd pmos_lvt l=20n nfin=3      ; lane 1, as lane 0
Nc1p2 z pb1 c1p vdd pmos_lvt l=20n nfin=3
Nc1n2 z p1 c1n vss nmos_lvt l=20n nfin=4
Nc1n1 c1n d1 vss vss nmos_lvt l=20n nfin=4
Nc2p1 c2p d2 vdd vdd pmos_lvt l=20n nfin=3      ; lane 2, as lane 0
Nc2p2 z pb2 c2p vdd pmos_lvt l=20n nfin=3
Nc2n2 z p2 c2n vss nmos_lvt l=20n nfin=4
Nc2n1 c2n d2 vss vss nmos_lvt l=20n nfin=4
Nc3p1 c3p d3 vdd vdd pmos_lvt l=20n nfin=3      ; lane 3, as lane 0
Nc3p2 z pb3 c3p vdd pmos_lvt l=20n nfin=3
Nc3n2 z p3 c3n vss nmos_lvt l=20n nfin=4
Nc3n1 c3n d3 vss vss nmos_lvt l=20n nfin=4

* phase splitter: q and qb cross together
Nap n1 z vdd vdd pmos_lvt l=20n nfin=2          ; 2/2 into 1.1 fF (delay_inv_tt)
Nan n1 z vss vss nmos_lvt l=20n nfin=2
Nep n4 n1 vdd vdd pmos_lvt l=20n nfin=3         ; 2/3 into 11 fins; third p fin evens q's edges (duty)
Nen n4 n1 vss vss nmos_lvt l=20n nfin=2
Ntn n1 vdd n2 vss nmos_lvt l=20n nfin=2         ; always-on gate: the delay of the n4 stage
Ntp n1 vss n2 vdd pmos_lvt l=20n nfin=2
Nqp q n4 vdd vdd pmos_lvt l=20n nfin=6          ; 5/6 into 5 fF: 20-80 % ~20 ps at ss_hot (delay_inv_ss_hot)
Nqn q n4 vss vss nmos_lvt l=20n nfin=5
Nbp qb n2 vdd vdd pmos_lvt l=20n nfin=6         ; as q's
Nbn qb n2 vss vss nmos_lvt l=20n nfin=5
Nxp1 qb q vdd vdd pmos_lvt l=20n nfin=1         ; cross-coupled, minimum: aligns the crossings
Nxn1 qb q vss vss nmos_lvt l=20n nfin=1
Nxp2 q qb vdd vdd pmos_lvt l=20n nfin=1
Nxn2 q qb vss vss nmos_lvt l=20n nfin=1

* wire loads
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
