* clkdiv: the lane's 1.6 GHz and 800 MHz clocks, divided from the quarter phase ck0, with the chip reset
* synchronised inside.
*
* What it does: sclk = ck0 / 2 with its complement sclkb, wclk = ck0 / 4, every flop clocked by ck0 (and
* its complement ck180, so no flop needs a local clock inverter). rst_n (asynchronous, active low) clears
* a two-flop synchroniser (r1, r2) on ck0; its output rs releases the divider one ck0 edge after r2
* takes the 1 (D6 of the review: the divider's reset never comes from the logic it clocks).
*   - While rst_n is low (and until the release below): sclk = 0, sclkb = 1, wclk = 0.
*   - Release: rst_n rising before ck0 rising edge E1 (set-up of r1) is taken by r1 at E1, by r2 at E2;
*     the divider toggles first at E3: sclk and wclk rise together on E3 (sclk_first_edge_cycles = 3).
*     A release inside r1's set-up window resolves to E1 or E2 (the synchroniser's purpose); the phase
*     of sclk and wclk to each other is fixed whatever happens.
*   - Running: sclk toggles on every ck0 rising edge; wclk toggles on every sclk rising edge, so every
*     wclk rising edge is a sclk rising edge (and every wclk falling edge too).
*   - rst_n falling clears all flops at once (asynchronous assertion), so sclk may end in a short pulse.
* Divider: two flops S and X in a ring (S takes X's output, X takes S's), S cleared to 0 and X set to 1
* by reset, so sclk and sclkb come out of two identical flop paths and identical buffers and cross
* together. W takes XNOR(w, s) = AOI22(w, sb, wb, s): it toggles on the ck0 edges where s rises.
* Flops: static master-slave with transmission gates and clocked keepers (no dynamic node: safe with
* the leakage of LVT devices at 125 C and at any clock stop), reset through NAND (clear) or NOR (set)
* gates in the master's forward path and the slave's keeper, so reset holds in either clock phase.
*
* Ports (in order):
*   ck0     in   VDD   3.2 GHz clock, clkbuf's q0 (clock of every flop, rising edge active)
*   ck180   in   VDD   its complement, clkbuf's q2 (same delay as q0 through clkbuf)
*   rst_n   in   VDD   chip reset, active low, asynchronous (bench through a kit buffer)
*   sclk    out  VDD   ck0 / 2, 1.6 GHz, 8 mux84 slices (12 fF)
*   sclkb   out  VDD   complement of sclk, crossing with it (12 fF)
*   wclk    out  VDD   ck0 / 4, 800 MHz, the logic's word clock (2 fF)
*   vdd vss            supply
* Input load: ck0 and ck180 20 fins each (5 flops x 4 transmission-gate devices, about 1.2 fF); rst_n 10 fins.
*
* Sized for: sclk and sclkb 12 fF each, wclk 2 fF (wire included); ck0 and ck180 from clkbuf (20 ps edges).
* Budget (plan): clkbuf and clkdiv 2.5 mW together at tt.
*
* Measured (schematic, wire loads 0.15 fF, driven by clkbuf from kit BUFx4; benches/blocks/clkdiv_reset.sp,
* clkdiv_timing.sp, clkdiv_power.sp):          tt      ss_hot  ss_cold ff_cold
*   sclk_first_edge_cycles (both release phases) 3      3       3       3
*   wclk_phase_ok, held in reset                 1, 1   1, 1    1, 1    1, 1
*   ck0 pin (q0) -> sclk rise / fall, ps         37.0/37.9  53.4/55.2  46.6/47.9  26.5/26.8
*   bench ck0 (clkbuf input) -> q0, ps           18.9   27.4    23.2    13.6   (add to the line above)
*   sclk - sclkb crossing, worst |ps|            0.6    1.6     1.0     0.2
*   wclk rise - sclk rise, ps                    -1.1   -0.9    -0.8    -1.2
*   sclk, sclkb 20-80 %, worst, ps               16.1   26.6    20.8    10.1
*   power from VDD, uW (with its loads)          29.2   28.3    27.3    30.8
*   clkbuf + clkdiv, uW (plan: 2500 at tt)       182    173     168     195   (7.1 fJ/b at tt)
* Wire loads doubled (wscale = 2, tt): ck0 pin -> sclk rise 41.2 ps, crossing 0.5 ps.
*
* Sizing: doc/tables/delay_inv_tt.csv and summary_tt.csv (P/N = 1.17, 0.058 fF a gate fin, 20-80 %
* edge about 13.7 ps x C[fF] / N at tt) and benches/blocks/clkbuf_char.sp (20 ps x C[fF] / N at ss_hot).
* The flops run at 3.2 GHz: a period of 312.5 ps against a clock-to-output of 17-18 ps at tt (a draft of
* clkdiv_timing probing s and sb; other corners not probed) and a D path (AOI22, ring partner) settling in
* a few tens of ps, so their devices are minimum size except the output inverter (set-up time itself
* not measured).

* ---- flop with asynchronous clear (rn low: q = 0). ck high: slave transparent; ck low: master transparent.
.subckt clkdiv_dffr d ck ckb q rn vdd vss
Nm1n d ckb a vss nmos_lvt l=20n nfin=1    ; master input gate, on while ck is low; 1 fin: drives node a (0.3 fF) in << 150 ps
Nm1p d ck a vdd pmos_lvt l=20n nfin=1
Nf1p b a vdd vdd pmos_lvt l=20n nfin=1     ; master forward NAND(a, rn): b = NOT d, forced 1 by reset
Nf2p b rn vdd vdd pmos_lvt l=20n nfin=1
Nf1n b a m1 vss nmos_lvt l=20n nfin=2      ; stack 2+2, about one 1-fin device: b drives the slave gate and keeper (0.4 fF)
Nf2n m1 rn vss vss nmos_lvt l=20n nfin=2
Nk1p a2 b vdd vdd pmos_lvt l=20n nfin=1    ; master keeper inverter, minimum: holds a while ck is high
Nk1n a2 b vss vss nmos_lvt l=20n nfin=1
Nm2n a2 ck a vss nmos_lvt l=20n nfin=1     ; master keeper gate, on while ck is high
Nm2p a2 ckb a vdd pmos_lvt l=20n nfin=1
Ns1n b ck c vss nmos_lvt l=20n nfin=1      ; slave input gate, on while ck is high; 1 fin into node c (0.4 fF)
Ns1p b ckb c vdd pmos_lvt l=20n nfin=1
No1p q c vdd vdd pmos_lvt l=20n nfin=3     ; output inverter 3/3: q drives about 0.9 fF (buffer, ring partner, AOI22, keeper); N 3, not 2,
*                                             so q falls as fast as it rises and sclk, sclkb cross within 0.3 ps (clkdiv_timing)
No1n q c vss vss nmos_lvt l=20n nfin=3
Nk2p c4 q vdd vdd pmos_lvt l=20n nfin=1    ; slave keeper NAND(q, rn), minimum: holds c while ck is low; forces c = 1 in reset
Nk3p c4 rn vdd vdd pmos_lvt l=20n nfin=1
Nk2n c4 q m2 vss nmos_lvt l=20n nfin=1
Nk3n m2 rn vss vss nmos_lvt l=20n nfin=1
Ns2n c4 ckb c vss nmos_lvt l=20n nfin=1    ; slave keeper gate, on while ck is low
Ns2p c4 ck c vdd pmos_lvt l=20n nfin=1
Cw_a a vss {0.15f*cscale*wscale}
Cw_b b vss {0.15f*cscale*wscale}
Cw_m1 m1 vss {0.15f*cscale*wscale}
Cw_a2 a2 vss {0.15f*cscale*wscale}
Cw_c c vss {0.15f*cscale*wscale}
Cw_c4 c4 vss {0.15f*cscale*wscale}
Cw_m2 m2 vss {0.15f*cscale*wscale}
.ends clkdiv_dffr

* ---- flop with asynchronous set (s high: q = 1); the dual of clkdiv_dffr, with NOR gates for NAND gates
.subckt clkdiv_dffs d ck ckb q s vdd vss
Nm1n d ckb a vss nmos_lvt l=20n nfin=1    ; as clkdiv_dffr
Nm1p d ck a vdd pmos_lvt l=20n nfin=1
Nf1p m1 s vdd vdd pmos_lvt l=20n nfin=2    ; master forward NOR(a, s): b = NOT d, forced 0 by set; stack 2+2 as the NAND's
Nf2p b a m1 vdd pmos_lvt l=20n nfin=2
Nf1n b a vss vss nmos_lvt l=20n nfin=1
Nf2n b s vss vss nmos_lvt l=20n nfin=1
Nk1p a2 b vdd vdd pmos_lvt l=20n nfin=1
Nk1n a2 b vss vss nmos_lvt l=20n nfin=1
Nm2n a2 ck a vss nmos_lvt l=20n nfin=1
Nm2p a2 ckb a vdd pmos_lvt l=20n nfin=1
Ns1n b ck c vss nmos_lvt l=20n nfin=1
Ns1p b ckb c vdd pmos_lvt l=20n nfin=1
No1p q c vdd vdd pmos_lvt l=20n nfin=3     ; as clkdiv_dffr, so sclk and sclkb leave their flops together
No1n q c vss vss nmos_lvt l=20n nfin=3
Nk2p m2 s vdd vdd pmos_lvt l=20n nfin=1    ; slave keeper NOR(q, s), minimum; forces c = 0 in set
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
* reset synchroniser: r1 takes 1, r2 takes r1; both cleared by rst_n; rs high = run
xr1 vdd ck0 ck180 r1q rst_n vdd vss clkdiv_dffr
xr2 r1q ck0 ck180 rs rst_n vdd vss clkdiv_dffr
Nrp rsb rs vdd vdd pmos_lvt l=20n nfin=1   ; rsb for X's set input: 1 fin drives 2 gates (0.1 fF); timing is relaxed (a full period)
Nrn rsb rs vss vss nmos_lvt l=20n nfin=1
* divide by 2: S and X in a ring; s = S's output (sclk's phase), sb = X's output (sclkb's phase)
xs sb ck0 ck180 s rs vdd vss clkdiv_dffr
xx s ck0 ck180 sb rsb vdd vss clkdiv_dffs
* divide by 4: W takes XNOR(w, s) = NOT(w.sb + wb.s), so w toggles on the edges where s rises
xw wd ck0 ck180 w rs vdd vss clkdiv_dffr
Nwip wb w vdd vdd pmos_lvt l=20n nfin=1    ; wb for the AOI22, minimum (0.2 fF)
Nwin wb w vss vss nmos_lvt l=20n nfin=1
Na1n wd w ma vss nmos_lvt l=20n nfin=1     ; AOI22 w.sb + wb.s, minimum devices: W's set-up has most of a period
Na2n ma sb vss vss nmos_lvt l=20n nfin=1
Na3n wd wb mb vss nmos_lvt l=20n nfin=1
Na4n mb s vss vss nmos_lvt l=20n nfin=1
Na1p mc w vdd vdd pmos_lvt l=20n nfin=1
Na2p mc sb vdd vdd pmos_lvt l=20n nfin=1
Na3p wd wb mc vdd pmos_lvt l=20n nfin=1
Na4p wd s mc vdd pmos_lvt l=20n nfin=1
* output buffers: sclk and sclkb through identical chains (fan-out about 3 each)
Nb1p s1 s vdd vdd pmos_lvt l=20n nfin=4    ; 3/4 into the 10/12 stage (22 fins, 1.4 fF): fan-out 3
Nb1n s1 s vss vss nmos_lvt l=20n nfin=3
Nb2p sclk s1 vdd vdd pmos_lvt l=20n nfin=12 ; 10/12 into 12 fF: 20-80 % about 24 ps at ss_hot (clkbuf_char: 20 ps x C/N)
Nb2n sclk s1 vss vss nmos_lvt l=20n nfin=10
Nb3p s2 sb vdd vdd pmos_lvt l=20n nfin=4   ; as sclk's chain, so sclkb crosses with sclk
Nb3n s2 sb vss vss nmos_lvt l=20n nfin=3
Nb4p sclkb s2 vdd vdd pmos_lvt l=20n nfin=12
Nb4n sclkb s2 vss vss nmos_lvt l=20n nfin=10
Nb5p w1 w vdd vdd pmos_lvt l=20n nfin=2    ; 1/2 into the last stage (0.25 fF + wire)
Nb5n w1 w vss vss nmos_lvt l=20n nfin=1
Nb6p wclk w1 vdd vdd pmos_lvt l=20n nfin=2 ; 2/2 into 2 fF: W's output is lighter than S's, so this stage is slowed until wclk
*                                             rises with sclk (within 2 ps at tt, clkdiv_timing w_sclk_skew_ps); 3/4 gave 4.4 ps early
Nb6n wclk w1 vss vss nmos_lvt l=20n nfin=2
* wire loads of the local nets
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
