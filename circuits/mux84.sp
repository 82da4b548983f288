* mux84: one 2:1 latch-mux slice of the 8:4 serialiser
.subckt mux84 d0 d1 sclk sclkb q vdd vss

* latch l0: d0, open while sclk low
Na0p1 a0p d0 vdd vdd pmos_lvt l=20n nfin=1      ; 1 fin into 0.4 fF: ~15 ps at tt (datapath_gates)
Na0p2 x0b sclk a0p vdd pmos_lvt l=20n nfin=1    ; clock next to the held node: hold
Na0n2 x0b sclkb a0n vss nmos_lvt l=20n nfin=1
Na0n1 a0n d0 vss vss nmos_lvt l=20n nfin=1      ; as its pmos
Nk0p x0 x0b vdd vdd pmos_lvt l=20n nfin=1       ; 1 fin: drives s0 and the keeper only
Nk0n x0 x0b vss vss nmos_lvt l=20n nfin=1
Nh0p1 h0p x0 vdd vdd pmos_lvt l=20n nfin=1      ; keeper, on while sclk high; minimum
Nh0p2 x0b sclkb h0p vdd pmos_lvt l=20n nfin=1
Nh0n2 x0b sclk h0n vss nmos_lvt l=20n nfin=1
Nh0n1 h0n x0 vss vss nmos_lvt l=20n nfin=1

* latch la: d1, open while sclk low
Na1p1 a1p d1 vdd vdd pmos_lvt l=20n nfin=1      ; as l0's input
Na1p2 x1b sclk a1p vdd pmos_lvt l=20n nfin=1
Na1n2 x1b sclkb a1n vss nmos_lvt l=20n nfin=1
Na1n1 a1n d1 vss vss nmos_lvt l=20n nfin=1
Nk1p x1 x1b vdd vdd pmos_lvt l=20n nfin=1       ; minimum
Nk1n x1 x1b vss vss nmos_lvt l=20n nfin=1
Nh1p1 h1p x1 vdd vdd pmos_lvt l=20n nfin=1      ; keeper, on while sclk high
Nh1p2 x1b sclkb h1p vdd pmos_lvt l=20n nfin=1
Nh1n2 x1b sclk h1n vss nmos_lvt l=20n nfin=1
Nh1n1 h1n x1 vss vss nmos_lvt l=20n nfin=1

* latch lb: open while sclk high
Nbp1 bp x1b vdd vdd pmos_lvt l=20n nfin=1       ; 1 fin into 0.4 fF: half a period to settle
Nbp2 b sclkb bp vdd pmos_lvt l=20n nfin=1
Nbn2 b sclk bn vss nmos_lvt l=20n nfin=1
Nbn1 bn x1b vss vss nmos_lvt l=20n nfin=1
Nkbp bb b vdd vdd pmos_lvt l=20n nfin=1         ; minimum
Nkbn bb b vss vss nmos_lvt l=20n nfin=1
Nhbp1 hbp bb vdd vdd pmos_lvt l=20n nfin=1      ; keeper, on while sclk low
Nhbp2 b sclk hbp vdd pmos_lvt l=20n nfin=1
Nhbn2 b sclkb hbn vss nmos_lvt l=20n nfin=1
Nhbn1 hbn bb vss vss nmos_lvt l=20n nfin=1

* 2:1 select into y
Ns0p1 s0p x0 vdd vdd pmos_lvt l=20n nfin=1      ; s0 while sclk high; 1 fin into 0.45 fF, ~10 ps at tt
Ns0p2 y sclkb s0p vdd pmos_lvt l=20n nfin=1
Ns0n2 y sclk s0n vss nmos_lvt l=20n nfin=1
Ns0n1 s0n x0 vss vss nmos_lvt l=20n nfin=1
Ns1p1 s1p b vdd vdd pmos_lvt l=20n nfin=1       ; s1 while sclk low, as s0
Ns1p2 y sclk s1p vdd pmos_lvt l=20n nfin=1
Ns1n2 y sclkb s1n vss nmos_lvt l=20n nfin=1
Ns1n1 s1n b vss vss nmos_lvt l=20n nfin=1

* output inverter
Nqp q y vdd vdd pmos_lvt l=20n nfin=1           ; 1 fin into 0.3 fF: ~6 ps at tt (delay_inv_tt)
Nqn q y vss vss nmos_lvt l=20n nfin=1

* wire loads
Cw_x0b x0b vss {0.15f*cscale*wscale}
Cw_x0 x0 vss {0.15f*cscale*wscale}
Cw_x1b x1b vss {0.15f*cscale*wscale}
Cw_x1 x1 vss {0.15f*cscale*wscale}
Cw_b b vss {0.15f*cscale*wscale}
Cw_bb bb vss {0.15f*cscale*wscale}
Cw_y y vss {0.15f*cscale*wscale}
Cw_a0p a0p vss {0.15f*cscale*wscale}
Cw_a0n a0n vss {0.15f*cscale*wscale}
Cw_h0p h0p vss {0.15f*cscale*wscale}
Cw_h0n h0n vss {0.15f*cscale*wscale}
Cw_a1p a1p vss {0.15f*cscale*wscale}
Cw_a1n a1n vss {0.15f*cscale*wscale}
Cw_h1p h1p vss {0.15f*cscale*wscale}
Cw_h1n h1n vss {0.15f*cscale*wscale}
Cw_bp bp vss {0.15f*cscale*wscale}
Cw_bn bn vss {0.15f*cscale*wscale}
Cw_hbp hbp vss {0.15f*cscale*wscale}
Cw_hbn hbn vss {0.15f*cscale*wscale}
Cw_s0p s0p vss {0.15f*cscale*wscale}
Cw_s0n s0n vss {0.15f*cscale*wscale}
Cw_s1p s1p vss {0.15f*cscale*wscale}
Cw_s1n s1n vss {0.15f*cscale*wscale}
.ends mux84
