* vrefdac: 8-bit resistor-string dac on V_s, 0.08..0.9 V_s, binary switch tree
.subckt vrefdac vs code0 code1 code2 code3 code4 code5 code6 code7 en out vdd vss

* string: 255 units of 100 ohm between codes 0 and 255, 24.878 units below, 30.098 above the tree's top
Rbot t0 tf {(24.878*100 - 82)*rscale}         ; code 0 at 0.08 V_s with the foot switch's 82 Ohm: the lowest pad level sits at 0.176 V_s (code 8), 25 mV of offset below it; 311 units, 31 kOhm
Nfoot tf en vss vss nmos_lvt l=20n nfin=4 nf=16  ; en low: the string carries no current from V_s; 64 fins, 82 Ohm at tt (ron_nmos_tt, vgs = vdd); at the top it would see only vdd - V_s
Rtop vs ttop {30.098*100*rscale}              ; the tree's top end is code 256, one unit above code 255 = 0.9 V_s
xt t0 ttop b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b b5 b5b b6 b6b b7 b7b out vss vrefdac_t8

* code buffers: code -> bkb -> bk, each drives one side of its tree level
Ncb0p b0b code0 vdd vdd pmos_lvt l=20n nfin=5   ; 256 switch gate fins at most (bit 0), ~15 fF: settles in 30 ps
Ncb0n b0b code0 vss vss nmos_lvt l=20n nfin=4
Nc0p b0 b0b vdd vdd pmos_lvt l=20n nfin=5
Nc0n b0 b0b vss vss nmos_lvt l=20n nfin=4
Ncb1p b1b code1 vdd vdd pmos_lvt l=20n nfin=5
Ncb1n b1b code1 vss vss nmos_lvt l=20n nfin=4
Nc1p b1 b1b vdd vdd pmos_lvt l=20n nfin=5
Nc1n b1 b1b vss vss nmos_lvt l=20n nfin=4
Ncb2p b2b code2 vdd vdd pmos_lvt l=20n nfin=5
Ncb2n b2b code2 vss vss nmos_lvt l=20n nfin=4
Nc2p b2 b2b vdd vdd pmos_lvt l=20n nfin=5
Nc2n b2 b2b vss vss nmos_lvt l=20n nfin=4
Ncb3p b3b code3 vdd vdd pmos_lvt l=20n nfin=5
Ncb3n b3b code3 vss vss nmos_lvt l=20n nfin=4
Nc3p b3 b3b vdd vdd pmos_lvt l=20n nfin=5
Nc3n b3 b3b vss vss nmos_lvt l=20n nfin=4
Ncb4p b4b code4 vdd vdd pmos_lvt l=20n nfin=5
Ncb4n b4b code4 vss vss nmos_lvt l=20n nfin=4
Nc4p b4 b4b vdd vdd pmos_lvt l=20n nfin=5
Nc4n b4 b4b vss vss nmos_lvt l=20n nfin=4
Ncb5p b5b code5 vdd vdd pmos_lvt l=20n nfin=5
Ncb5n b5b code5 vss vss nmos_lvt l=20n nfin=4
Nc5p b5 b5b vdd vdd pmos_lvt l=20n nfin=5
Nc5n b5 b5b vss vss nmos_lvt l=20n nfin=4
Ncb6p b6b code6 vdd vdd pmos_lvt l=20n nfin=5
Ncb6n b6b code6 vss vss nmos_lvt l=20n nfin=4
Nc6p b6 b6b vdd vdd pmos_lvt l=20n nfin=5
Nc6n b6 b6b vss vss nmos_lvt l=20n nfin=4
Ncb7p b7b code7 vdd vdd pmos_lvt l=20n nfin=5
Ncb7n b7b code7 vss vss nmos_lvt l=20n nfin=4
Nc7p b7 b7b vdd vdd pmos_lvt l=20n nfin=5
Nc7n b7 b7b vss vss nmos_lvt l=20n nfin=4

* wire loads
Cw_t0 t0 vss {0.15f*cscale*wscale}
Cw_tf tf vss {0.15f*cscale*wscale}
Cw_ttop ttop vss {0.15f*cscale*wscale}
Cw_b0 b0 vss {0.15f*cscale*wscale}
Cw_b0b b0b vss {0.15f*cscale*wscale}
Cw_b1 b1 vss {0.15f*cscale*wscale}
Cw_b1b b1b vss {0.15f*cscale*wscale}
Cw_b2 b2 vss {0.15f*cscale*wscale}
Cw_b2b b2b vss {0.15f*cscale*wscale}
Cw_b3 b3 vss {0.15f*cscale*wscale}
Cw_b3b b3b vss {0.15f*cscale*wscale}
Cw_b4 b4 vss {0.15f*cscale*wscale}
Cw_b4b b4b vss {0.15f*cscale*wscale}
Cw_b5 b5 vss {0.15f*cscale*wscale}
Cw_b5b b5b vss {0.15f*cscale*wscale}
Cw_b6 b6 vss {0.15f*cscale*wscale}
Cw_b6b b6b vss {0.15f*cscale*wscale}
Cw_b7 b7 vss {0.15f*cscale*wscale}
Cw_b7b b7b vss {0.15f*cscale*wscale}
.ends vrefdac

* level 1: two taps of the string, bit 0 picks one
.subckt vrefdac_t1 lo hi s0 s0b y vss
R1 lo m {100*rscale}
R2 m hi {100*rscale}
Nl y s0b lo vss nmos_lvt l=20n nfin=2     ; 2 fins: the 256 leaves set most of the tree's junction load
Nh y s0 m vss nmos_lvt l=20n nfin=2
Cw_m m vss {0.15f*cscale*wscale}
.ends vrefdac_t1

* level 2: two level-1 halves, bit 1 picks one
.subckt vrefdac_t2 lo hi s0 s0b s1 s1b y vss
xl lo mid s0 s0b yl vss vrefdac_t1
xh mid hi s0 s0b yh vss vrefdac_t1
Nl y s1b yl vss nmos_lvt l=20n nfin=2
Nh y s1 yh vss nmos_lvt l=20n nfin=2
Cw_mid mid vss {0.15f*cscale*wscale}
Cw_yl yl vss {0.15f*cscale*wscale}
Cw_yh yh vss {0.15f*cscale*wscale}
.ends vrefdac_t2

* level 3: two level-2 halves, bit 2 picks one
.subckt vrefdac_t3 lo hi s0 s0b s1 s1b s2 s2b y vss
xl lo mid s0 s0b s1 s1b yl vss vrefdac_t2
xh mid hi s0 s0b s1 s1b yh vss vrefdac_t2
Nl y s2b yl vss nmos_lvt l=20n nfin=2
Nh y s2 yh vss nmos_lvt l=20n nfin=2
Cw_mid mid vss {0.15f*cscale*wscale}
Cw_yl yl vss {0.15f*cscale*wscale}
Cw_yh yh vss {0.15f*cscale*wscale}
.ends vrefdac_t3

* level 4: two level-3 halves, bit 3 picks one
.subckt vrefdac_t4 lo hi s0 s0b s1 s1b s2 s2b s3 s3b y vss
xl lo mid s0 s0b s1 s1b s2 s2b yl vss vrefdac_t3
xh mid hi s0 s0b s1 s1b s2 s2b yh vss vrefdac_t3
Nl y s3b yl vss nmos_lvt l=20n nfin=4     ; 4 fins: 32 of them
Nh y s3 yh vss nmos_lvt l=20n nfin=4
Cw_mid mid vss {0.15f*cscale*wscale}
Cw_yl yl vss {0.15f*cscale*wscale}
Cw_yh yh vss {0.15f*cscale*wscale}
.ends vrefdac_t4

* level 5: two level-4 halves, bit 4 picks one
.subckt vrefdac_t5 lo hi s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b y vss
xl lo mid s0 s0b s1 s1b s2 s2b s3 s3b yl vss vrefdac_t4
xh mid hi s0 s0b s1 s1b s2 s2b s3 s3b yh vss vrefdac_t4
Nl y s4b yl vss nmos_lvt l=20n nfin=4
Nh y s4 yh vss nmos_lvt l=20n nfin=4
Cw_mid mid vss {0.15f*cscale*wscale}
Cw_yl yl vss {0.15f*cscale*wscale}
Cw_yh yh vss {0.15f*cscale*wscale}
.ends vrefdac_t5

* level 6: two level-5 halves, bit 5 picks one
.subckt vrefdac_t6 lo hi s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b y vss
xl lo mid s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b yl vss vrefdac_t5
xh mid hi s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b yh vss vrefdac_t5
Nl y s5b yl vss nmos_lvt l=20n nfin=8     ; 8 fins
Nh y s5 yh vss nmos_lvt l=20n nfin=8
Cw_mid mid vss {0.15f*cscale*wscale}
Cw_yl yl vss {0.15f*cscale*wscale}
Cw_yh yh vss {0.15f*cscale*wscale}
.ends vrefdac_t6

* level 7: two level-6 halves, bit 6 picks one
.subckt vrefdac_t7 lo hi s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b s6 s6b y vss
xl lo mid s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b yl vss vrefdac_t6
xh mid hi s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b yh vss vrefdac_t6
Nl y s6b yl vss nmos_lvt l=20n nfin=8
Nh y s6 yh vss nmos_lvt l=20n nfin=8
Cw_mid mid vss {0.15f*cscale*wscale}
Cw_yl yl vss {0.15f*cscale*wscale}
Cw_yh yh vss {0.15f*cscale*wscale}
.ends vrefdac_t7

* level 8: two level-7 halves, bit 7 picks one
.subckt vrefdac_t8 lo hi s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b s6 s6b s7 s7b y vss
xl lo mid s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b s6 s6b yl vss vrefdac_t7
xh mid hi s0 s0b s1 s1b s2 s2b s3 s3b s4 s4b s5 s5b s6 s6b yh vss vrefdac_t7
Nl y s7b yl vss nmos_lvt l=20n nfin=16     ; 16 fins: the root sees the comparator's ref input, ~18 fF
Nh y s7 yh vss nmos_lvt l=20n nfin=16
Cw_mid mid vss {0.15f*cscale*wscale}
Cw_yl yl vss {0.15f*cscale*wscale}
Cw_yh yh vss {0.15f*cscale*wscale}
.ends vrefdac_t8
