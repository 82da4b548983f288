* sacmp: comparator of the trim loop: input select and swap, static pmos preamplifier, pmos-input strongarm, sr latch
.subckt sacmp padp padn vrtap ref sel0 sel1 swap clk en out vdd vss mc=0
* mismatch: each device's threshold offset, sigma 30 mV / sqrt(fins); mc = 1 in mismatch runs

* control inverters
Ns0b_p s0b sel0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}  ; static controls: minimum size
Ns0b_n s0b sel0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Ns1b_p s1b sel1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Ns1b_n s1b sel1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Nswpb_p swapb swap vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Nswpb_n swapb swap vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Nclkb_p clkb clk vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.03/sqrt(3),1)}  ; drives the tail and four resets, ~3 fF
Nclkb_n clkb clk clkb_s vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,0.03/sqrt(4),1)}  ; clkb = nand(clk, en): en low holds the strongarm in reset

* select decode: 00 pad P, 01 pad N, 1x vrtap
Ngp_p1 gp_m sel0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}  ; gp = nor(sel0, sel1)
Ngp_p2 gp sel1 gp_m vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Ngp_n1 gp sel0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Ngp_n2 gp sel1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Ngn_p1 gn_m s0b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}  ; gn = nor(not sel0, sel1)
Ngn_p2 gn sel1 gn_m vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Ngn_n1 gn s0b vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Ngn_n2 gn sel1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Ngt_p gt s1b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}  ; gt = sel1, buffered
Ngt_n gt s1b vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}

* input select: one 1-fin switch on every path, the ref's always on
Nselp pad gp padp vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}  ; 1 fin: ~0.1 fF on the live pad; its ~10 kOhm hides the preamplifier's gates from the line
Nseln pad gn padn vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Nselt pad gt vrtap vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}  ; sreg's tap: the same 1-fin switch as the pads, so the swap cancels the offset alike
Nrefd refs vdd ref vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}  ; always on: the ref path carries the same series device as the input paths

* swap
Nswa0 ga swapb pad vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}  ; 2 fins: ~5 kOhm into ~10 fF of preamplifier gate
Nswb0 gb swapb refs vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}
Nswa1 ga swap refs vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}
Nswb1 gb swap pad vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}

* bias
Nbias bp bp vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,0.03/sqrt(4),1)}  ; diode: 5 uA, 1.2 uA a fin as the tails
Rbias bp br {83k*rscale}                           ; (vdd - 0.28 V) / 5 uA, less the enable switch's 1.3 kOhm

* preamplifier, two static stages: the pads and the dac see no kickback
Nptail ptail bp vdd vdd pmos_lvt l=20n nfin=4 m=4 delvtrand={mc*agauss(0,0.03/sqrt(16),1)}  ; 20 uA: four diode copies
Npa ya ga ptail vdd pmos_lvt l=20n nfin=4 nf=96 delvtrand={mc*agauss(0,0.03/sqrt(384),1)}  ; 384 fins: 30 mV x sqrt(2/384) = 2.2 mV; 26 nA a fin, weak inversion, gm/ID 35 (gmid_pmos_tt)
Npb yb gb ptail vdd pmos_lvt l=20n nfin=4 nf=96 delvtrand={mc*agauss(0,0.03/sqrt(384),1)}
Rya ya vss {10k*rscale}                            ; 0.1 V at 10 uA: the pair keeps 0.1 V of Vsd at a 30 mV input; gain 35 x 0.1 V = 3.5
Ryb yb vss {10k*rscale}

* second stage: the first's gain of 3.5 alone left the strongarm's mismatch at 4 mV (failures)
Nptail2 ptail2 bp vdd vdd pmos_lvt l=20n nfin=4 m=4 delvtrand={mc*agauss(0,0.03/sqrt(16),1)}  ; 20 uA
Npa2 za ya ptail2 vdd pmos_lvt l=20n nfin=4 nf=96 delvtrand={mc*agauss(0,0.03/sqrt(384),1)}  ; 384 fins: 2.2 mV, 0.6 mV at the pads; inputs at ~0.1 V as the first's
Npb2 zb yb ptail2 vdd pmos_lvt l=20n nfin=4 nf=96 delvtrand={mc*agauss(0,0.03/sqrt(384),1)}
Rza za vss {10k*rscale}                            ; as the first stage: gain 3.5, zb low when yb high
Rzb zb vss {10k*rscale}
Cza za vss {40f*cscale}                            ; holds za, zb against the strongarm's kickback; 0.5 ns with the loads
Czb zb vss {40f*cscale}

* strongarm: zb low (pad above ref) makes oa rise
Ntail tail clkb vdd vdd pmos_lvt l=20n nfin=4 nf=4 delvtrand={mc*agauss(0,0.03/sqrt(16),1)}  ; 16 fins, a quarter of the pair's: more only adds kickback on za, zb
Nia xa zb tail vdd pmos_lvt l=20n nfin=4 nf=16 delvtrand={mc*agauss(0,0.03/sqrt(64),1)}  ; 64 fins: 30 mV x sqrt(2/64) = 5.3 mV, 0.4 mV at the pads
Nib xb za tail vdd pmos_lvt l=20n nfin=4 nf=16 delvtrand={mc*agauss(0,0.03/sqrt(64),1)}
Nla oa ob xa vdd pmos_lvt l=20n nfin=4 nf=4 delvtrand={mc*agauss(0,0.03/sqrt(16),1)}  ; 16 fins: reaches the pads divided by both stages' gain and the pair's
Nlb ob oa xb vdd pmos_lvt l=20n nfin=4 nf=4 delvtrand={mc*agauss(0,0.03/sqrt(16),1)}
Nna oa ob vss vss nmos_lvt l=20n nfin=4 nf=2 delvtrand={mc*agauss(0,0.03/sqrt(8),1)}  ; 8 fins: turns on only after the pmos pair has gained
Nnb ob oa vss vss nmos_lvt l=20n nfin=4 nf=2 delvtrand={mc*agauss(0,0.03/sqrt(8),1)}

* reset while clk is low
Nrxa xa clkb vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}
Nrxb xb clkb vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}
Nroa oa clkb vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}
Nrob ob clkb vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}

* sr latch: oa high sets, ob high resets
Nq_p1 q_m oa vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}  ; qb = nor(oa, q): one nor input on each of oa, ob keeps their loads equal
Nq_p2 qb q q_m vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}
Nq_n1 qb oa vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Nq_n2 qb q vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Nqb_p1 qb_m ob vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}  ; q = nor(ob, qb)
Nqb_p2 q qb qb_m vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}
Nqb_n1 q ob vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Nqb_n2 q qb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Nout_p out qb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}  ; out = q, buffered for the logic's input
Nout_n out qb vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}
Nqd_p qd q vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}  ; dummy: q loaded as qb
Nqd_n qd q vss vss nmos_lvt l=20n nfin=2 delvtrand={mc*agauss(0,0.03/sqrt(2),1)}

* enable: last, so each mismatch seed draws the other devices as before
Nben br en vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,0.03/sqrt(4),1)}  ; en low: no bias current; 1.3 kOhm at vgs = vdd (ron_nmos_tt)
Nbpu bp en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}  ; en low: bp to vdd, both preamplifier tails off
Nclkb_e clkb_s en vss vss nmos_lvt l=20n nfin=4 delvtrand={mc*agauss(0,0.03/sqrt(4),1)}  ; series pair of 4 fins: the former 2-fin pull-down
Nclkb_pe clkb en vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mc*agauss(0,0.03/sqrt(3),1)}
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}
Nqclr q enb vss vss nmos_lvt l=20n nfin=1 delvtrand={mc*agauss(0,0.03/sqrt(1),1)}  ; en low clears the latch, out low: held with both inputs low it may sit balanced, 31 uA at tt

* wire loads
Cw_s0b s0b vss {0.15f*cscale*wscale}
Cw_s1b s1b vss {0.15f*cscale*wscale}
Cw_gp_m gp_m vss {0.15f*cscale*wscale}
Cw_gp gp vss {0.15f*cscale*wscale}
Cw_gn_m gn_m vss {0.15f*cscale*wscale}
Cw_gn gn vss {0.15f*cscale*wscale}
Cw_gt gt vss {0.15f*cscale*wscale}
Cw_swapb swapb vss {0.15f*cscale*wscale}
Cw_clkb clkb vss {0.15f*cscale*wscale}
Cw_clkb_s clkb_s vss {0.15f*cscale*wscale}
Cw_br br vss {0.15f*cscale*wscale}
Cw_enb enb vss {0.15f*cscale*wscale}
Cw_pad pad vss {0.15f*cscale*wscale}
Cw_refs refs vss {0.15f*cscale*wscale}
Cw_ga ga vss {0.15f*cscale*wscale}
Cw_gb gb vss {0.15f*cscale*wscale}
Cw_bp bp vss {0.15f*cscale*wscale}
Cw_ptail ptail vss {0.15f*cscale*wscale}
Cw_ya ya vss {0.15f*cscale*wscale}
Cw_yb yb vss {0.15f*cscale*wscale}
Cw_ptail2 ptail2 vss {0.15f*cscale*wscale}
Cw_za za vss {0.15f*cscale*wscale}
Cw_zb zb vss {0.15f*cscale*wscale}
Cw_tail tail vss {0.15f*cscale*wscale}
Cw_xa xa vss {0.15f*cscale*wscale}
Cw_xb xb vss {0.15f*cscale*wscale}
Cw_oa oa vss {0.15f*cscale*wscale}
Cw_ob ob vss {0.15f*cscale*wscale}
Cw_q_m q_m vss {0.15f*cscale*wscale}
Cw_qb_m qb_m vss {0.15f*cscale*wscale}
Cw_q q vss {0.15f*cscale*wscale}
Cw_qb qb vss {0.15f*cscale*wscale}
Cw_qd qd vss {0.15f*cscale*wscale}
.ends sacmp
