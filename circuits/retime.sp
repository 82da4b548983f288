* retime: quarter-phase flops from the 8:4 lanes to the main and post lanes of the 4:1
.subckt retime_dff d ck ckb q vdd vss
* master, open while ck low
Nmp1 mp d vdd vdd pmos_lvt l=20n nfin=1         ; 1 fin into 0.55 fF: ~16 ps at tt, the set-up time
Nmp2 mb ck mp vdd pmos_lvt l=20n nfin=1         ; clock next to the held node: hold
Nmn2 mb ckb mn vss nmos_lvt l=20n nfin=1
Nmn1 mn d vss vss nmos_lvt l=20n nfin=1
Nkmp m mb vdd vdd pmos_lvt l=20n nfin=1         ; master keeper, minimum
Nkmn m mb vss vss nmos_lvt l=20n nfin=1
Nhmp1 hmp m vdd vdd pmos_lvt l=20n nfin=1       ; on while ck high
Nhmp2 mb ckb hmp vdd pmos_lvt l=20n nfin=1
Nhmn2 mb ck hmn vss nmos_lvt l=20n nfin=1
Nhmn1 hmn m vss vss nmos_lvt l=20n nfin=1
* slave, open while ck high
Nsp1 sp mb vdd vdd pmos_lvt l=20n nfin=2        ; 2 fins into 0.9 fF: clock-to-q ~12 ps at tt (datapath_gates)
Nsp2 q ckb sp vdd pmos_lvt l=20n nfin=2         ; clock next to q
Nsn2 q ck sn vss nmos_lvt l=20n nfin=2
Nsn1 sn mb vss vss nmos_lvt l=20n nfin=2
Nksp qb q vdd vdd pmos_lvt l=20n nfin=1         ; slave keeper, minimum
Nksn qb q vss vss nmos_lvt l=20n nfin=1
Nhsp1 hsp qb vdd vdd pmos_lvt l=20n nfin=1      ; on while ck low
Nhsp2 q ck hsp vdd pmos_lvt l=20n nfin=1
Nhsn2 q ckb hsn vss nmos_lvt l=20n nfin=1
Nhsn1 hsn qb vss vss nmos_lvt l=20n nfin=1
* wire loads
Cw_mb mb vss {0.15f*cscale*wscale}
Cw_m m vss {0.15f*cscale*wscale}
Cw_qb qb vss {0.15f*cscale*wscale}
Cw_mp mp vss {0.15f*cscale*wscale}
Cw_mn mn vss {0.15f*cscale*wscale}
Cw_hmp hmp vss {0.15f*cscale*wscale}
Cw_hmn hmn vss {0.15f*cscale*wscale}
Cw_sp sp vss {0.15f*cscale*wscale}
Cw_sn sn vss {0.15f*cscale*wscale}
Cw_hsp hsp vss {0.15f*cscale*wscale}
Cw_hsn hsn vss {0.15f*cscale*wscale}
.ends retime_dff

.subckt retime d0 d1 d2 d3 q0 q1 q2 q3 m0 m1 m2 m3 o0 o1 o2 o3 vdd vss
* rank 1: every lane on q2
Xr0 d0 q2 q0 m0 vdd vss retime_dff              ; main lane 0
Xr1 d1 q2 q0 r1 vdd vss retime_dff
Xr2 d2 q2 q0 r2 vdd vss retime_dff
Xr3 d3 q2 q0 r3 vdd vss retime_dff
* main lanes k on q(k+2)
Xm1 r1 q3 q1 m1 vdd vss retime_dff
Xm2 r2 q0 q2 m2 vdd vss retime_dff              ; next period
Xm3 r3 q1 q3 m3 vdd vss retime_dff              ; next period
* post lanes k from main lane k-1
Xo1 m0 q3 q1 o1 vdd vss retime_dff
Xo2 m1 q0 q2 o2 vdd vss retime_dff
Xo3 m2 q1 q3 o3 vdd vss retime_dff
Xo0 m3 q2 q0 o0 vdd vss retime_dff              ; lane 3 of the previous frame
* wire loads
Cw_r1 r1 vss {0.15f*cscale*wscale}
Cw_r2 r2 vss {0.15f*cscale*wscale}
Cw_r3 r3 vss {0.15f*cscale*wscale}
.ends retime
