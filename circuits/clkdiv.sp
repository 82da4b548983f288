* clkdiv: sclk = ck0/2 and wclk = ck0/4, with rst_n synchronised on ck0

* flop with asynchronous clear
.subckt clkdiv_dffr d ck ckb q rn vdd vss
Nm1n d ckb a vss nmos_lvt l=20n nfin=1    ; master input gate, on while ck low; 1 fin into 0.3 fF
Nm1p d ck a vdd pmos_lvt l=20n nfin=1
Nf1p b a vdd vdd pmos_lvt l=20n nfin=1     ; master nand(a, rn): forced 1 in reset
Nf2p b rn vdd vdd pmos_lvt l=20n nfin=1
Nf1n b a m1 vss nmos_lvt l=20n nfin=2      ; stack 2+2, one 1-fin device: 0.4 fF
Nf2n m1 rn vss vss nmos_lvt l=20n nfin=2
Nk1p a2 b vdd vdd pmos_lvt l=20n nfin=1    ; master keeper, minimum
Nk1n a2 b vss vss nmos_lvt l=20n nfin=1
Nm2n a2 ck a vss nmos_lvt l=20n nfin=1     ; master keeper gate, on while ck high
Nm2p a2 ckb a vdd pmos_lvt l=20n nfin=1
Ns1n b ck c vss nmos_lvt l=20n nfin=1      ; slave input gate, on while ck high; 1 fin into 0.4 fF
Ns1p b ckb c vdd pmos_lvt l=20n nfin=1
No1p q c vdd vdd pmos_lvt l=20n nfin=3     ; 3/3 into 0.9 fF; n 3, not 2: q falls as fast as it rises
No1n q c vss vss nmos_lvt l=20n nfin=3
Nk2p c4 q vdd vdd pmos_lvt l=20n nfin=1    ; slave keeper nand(q, rn), minimum; c = 1 in reset
Nk3p c4 rn vdd vdd pmos_lvt l=20n nfin=1
Nk2n c4 q m2 vss nmos_lvt l=20n nfin=1
Nk3n m2 rn vss vss nmos_lvt l=20n nfin=1
Ns2n c4 ckb c vss nmos_lvt l=20n nfin=1    ; slave keeper gate, on while ck low
Ns2p c4 ck c vdd pmos_lvt l=20n nfin=1
Cw_a a vss {0.15f*cscale*wscale}
Cw_b b vss {0.15f*cscale*wscale}
Cw_m1 m1 vss {0.15f*cscale*wscale}
Cw_a2 a2 vss {0.15f*cscale*wscale}
Cw_c c vss {0.15f*cscale*wscale}
Cw_c4 c4 vss {0.15f*cscale*wscale}
Cw_m2 m2 vss {0.15f*cscale*wscale}
.ends clkdiv_dffr

* flop with asynchronous set, the dual of clkdiv_dffr
.subckt clkdiv_dffs d ck ckb q s vdd vss
Nm1n d ckb a vss nmos_lvt l=20n nfin=1    ; as clkdiv_dffr
Nm1p d ck a vdd pmos_lvt l=20n nfin=1
Nf1p m1 s vdd vdd pmos_lvt l=20n nfin=2    ; master nor(a, s): forced 0 in set; stack 2+2
Nf2p b a m1 vdd pmos_lvt l=20n nfin=2
Nf1n b a vss vss nmos_lvt l=20n nfin=1
Nf2n b s vss vss nmos_lvt l=20n nfin=1
Nk1p a2 b vdd vdd pmos_lvt l=20n nfin=1
Nk1n a2 b vss vss nmos_lvt l=20n nfin=1
Nm2n a2 ck a vss nmos_lvt l=20n nfin=1
Nm2p a2 ckb a vdd pmos_lvt l=20n nfin=1
Ns1n b ck c vss nmos_lvt l=20n nfin=1
Ns1p b ckb c vdd pmos_lvt l=20n nfin=1
No1p q c vdd vdd pmos_lvt l=20n nfin=3     ; as clkdiv_dffr: sclk and sclkb leave together
No1n q c vss vss nmos_lvt l=20n nfin=3
Nk2p m2 s vdd vdd pmos_lvt l=20n nfin=1    ; slave keeper nor(q, s), minimum; c = 0 in set
Nk3p c4 q m2 vdd pmos_lvt l=20n nfin=1
Nk2n c4 q vss vss nmos_lvt l=20n nfin=1
Nk3n c4 s vss vss nmos_lvt l=20n nfin=1
Ns2n c4 ckb c vss nmos_lvt l=20n nfin=1
Ns2p c4 ck c vdd pmos_lvt l=20n nfin=1
Cw_a a vss {0.15f*cscale*wscale}
Cw_b b vss {0.15f*cscale*wscale}
Cw_m1 m1 vss {0.15f*cscale*wscale}
Cw_a2 a2 vss {0.15f*cscale*wscale}
Cw_c c vss {0.15f*cscale*wscale}
Cw_c4 c4 vss {0.15f*cscale*wscale}
Cw_m2 m2 vss {0.15f*cscale*wscale}
.ends clkdiv_dffs

.subckt clkdiv ck0 ck180 rst_n sclk sclkb wclk vdd vss
* reset synchroniser on ck0
xr1 vdd ck0 ck180 r1q rst_n vdd vss clkdiv_dffr
xr2 r1q ck0 ck180 rs rst_n vdd vss clkdiv_dffr
Nrp rsb rs vdd vdd pmos_lvt l=20n nfin=1   ; 1 fin into 0.1 fF: a full period to settle
Nrn rsb rs vss vss nmos_lvt l=20n nfin=1
* divide by 2: ring of s and x
xs sb ck0 ck180 s rs vdd vss clkdiv_dffr
xx s ck0 ck180 sb rsb vdd vss clkdiv_dffs
* divide by 4: w takes xnor(w, s)
xw wd ck0 ck180 w rs vdd vss clkdiv_dffr
Nwip wb w vdd vdd pmos_lvt l=20n nfin=1    ; minimum: 0.2 fF
Nwin wb w vss vss nmos_lvt l=20n nfin=1
Na1n wd w ma vss nmos_lvt l=20n nfin=1     ; aoi22, minimum: w's set-up has most of a period
Na2n ma sb vss vss nmos_lvt l=20n nfin=1
Na3n wd wb mb vss nmos_lvt l=20n nfin=1
Na4n mb s vss vss nmos_lvt l=20n nfin=1
Na1p mc w vdd vdd pmos_lvt l=20n nfin=1
Na2p mc sb vdd vdd pmos_lvt l=20n nfin=1
Na3p wd wb mc vdd pmos_lvt l=20n nfin=1
Na4p wd s mc vdd pmos_lvt l=20n nfin=1
* output buffers, fan-out 3
Nb1p s1 s vdd vdd pmos_lvt l=20n nfin=4    ; 3/4 into 22 fins (1.4 fF)
Nb1n s1 s vss vss nmos_lvt l=20n nfin=3
Nb2p sclk s1 vdd vdd pmos_lvt l=20n nfin=12 ; 10/12 into 12 fF: 20-80 % ~24 ps at ss_hot (clkbuf_char)
Nb2n sclk s1 vss vss nmos_lvt l=20n nfin=10
Nb3p s2 sb vdd vdd pmos_lvt l=20n nfin=4   ; as sclk's chain
Nb3n s2 sb vss vss nmos_lvt l=20n nfin=3
Nb4p sclkb s2 vdd vdd pmos_lvt l=20n nfin=12
Nb4n sclkb s2 vss vss nmos_lvt l=20n nfin=10
Nb5p w1 w vdd vdd pmos_lvt l=20n nfin=2    ; 1/2 into 0.25 fF + wire
Nb5n w1 w vss vss nmos_lvt l=20n nfin=1
Nb6p wclk w1 vdd vdd pmos_lvt l=20n nfin=2 ; 2/2 into 2 fF: slowed so wclk rises with sclk (w_sclk_skew_ps)
Nb6n wclk w1 vss vss nmos_lvt l=20n nfin=2
* wire loads
Cw_r1q r1q vss {0.15f*cscale*wscale}
Cw_rs rs vss {0.15f*cscale*wscale}
Cw_rsb rsb vss {0.15f*cscale*wscale}
Cw_s s vss {0.15f*cscale*wscale}
Cw_sb sb vss {0.15f*cscale*wscale}
Cw_w w vss {0.15f*cscale*wscale}
Cw_wb wb vss {0.15f*cscale*wscale}
Cw_wd wd vss {0.15f*cscale*wscale}
Cw_ma ma vss {0.15f*cscale*wscale}
Cw_mb mb vss {0.15f*cscale*wscale}
Cw_mc mc vss {0.15f*cscale*wscale}
Cw_s1 s1 vss {0.15f*cscale*wscale}
Cw_s2 s2 vss {0.15f*cscale*wscale}
Cw_w1 w1 vss {0.15f*cscale*wscale}
.ends clkdiv
