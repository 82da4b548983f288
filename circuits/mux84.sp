* mux84: one 2:1 latch-mux slice of the 8:4 serialiser (8 slices make the 8:4).
*
* The logic launches d0 and d1 (1.6 Gb/s) after a rising edge of sclk; the slice captures both at the
* next rising edge of sclk, then sends d0 on q while sclk is high and d1 while sclk is low, so q
* (3.2 Gb/s, true polarity: q = d) changes once at every sclk edge, 4 UI apart, in all slices together.
*   d0 : latch L0 (transparent while sclk low, holds while sclk high) -> select S0 (on while sclk high)
*   d1 : latch LA (transparent while sclk low) -> latch LB (transparent while sclk high, holds while
*        sclk low) -> select S1 (on while sclk low)
*   S0 and S1 are clocked inverters into one node y; the output inverter makes q.
* Every latch is static: clocked-inverter input, inverter and clocked-inverter keeper, so no node
* floats at 125 C whatever sclk does. No local clock inverter: sclk and sclkb come from clkdiv.
*
* Ports (direction, domain):
*   d0     in   VDD  bit of the first frame of the sclk cycle (lane k, bit dm(k))
*   d1     in   VDD  bit of the second frame (lane k, bit dm(k+4))
*   sclk   in   VDD  1.6 GHz, from clkdiv; rises 15-40 ps after a rising edge of the buffered ck0 (q0)
*   sclkb  in   VDD  its complement, from clkdiv
*   q      out  VDD  lane k to retime (3.2 Gb/s), changes 1 sclk-to-q delay after each sclk edge
*   vdd vss          supply
*
* Load sized for: q drives one retime flop input (2 gate fins, 0.12 fF) plus wire (0.15 fF), about
* 0.3 fF; d0 and d1 each load the logic with 2 gate fins (0.12 fF). Clock load on clkdiv: 8 gate fins on
* sclk and 8 on sclkb a slice (64 each for the 8 slices, ~3.7 fF plus wire).
* Budget (plan): mux84, 8 slices, 0.8 mW at 25.6 Gb/s, tt.
*
* Timing contract with the logic (set-up and hold of d0 and d1 to the rising edge of sclk, both at this
* slice's pins, 50 % crossings; set-up: the data edge that still leaves sclk-to-q within 10 % of its
* settled value (at least 3 ps); hold: the earliest data change after the edge that leaves q on the
* right side of 50 % of VDD through its slot; benches/blocks/mux84_window.sp, worst of d0 and d1, of
* rising and falling data):
*   corner    set-up    hold       sclk-to-q (mean of both slots and both q edges)
*   tt        24.5 ps   -12.8 ps   16.9 ps
*   ss_hot    34.9 ps   -17.0 ps   24.5 ps
*   ss_cold   29.6 ps   -15.6 ps   21.3 ps
*   ff_cold   17.4 ps   -10.2 ps   12.1 ps
* The logic's data must arrive between the hold time and 625 ps minus the set-up time after the
* launching sclk edge (at the slice's pins): at every corner, anywhere from the launching edge itself
* to 590 ps after it (the hold is negative: the bits being captured may already give way 10 ps before
* the capturing edge).
* In the lane (benches/blocks/datapath_chain.sp) q changes 0.4-0.9 UI after q0's edge (sclk lag 17-38 ps
* plus sclk-to-q). Power from VDD, 8 slices, 25.6 Gb/s PRBS7 symbols (datapath_chain.sp):
* 0.009 / 0.009 / 0.008 / 0.010 mW at tt / ss_hot / ss_cold / ff_cold (the clock pins' gate charge is
* clkdiv's).
*
* Sizing (doc/tables/delay_inv_*.csv for inverters; benches/blocks/datapath_gates.sp for clocked
* inverters, whose 1-fin stage into 1 fF takes 20 ps at tt and 31 ps at ss_hot): each stage drives
* 0.3-0.5 fF, so 1 fin everywhere gives 8-15 ps a stage at tt, 4 stages in the slowest path, far inside
* the 312.5 ps half period; more fins would only add clock and data energy. Clock devices sit next to
* the output node of each clocked inverter, so a data edge after the latch closes only moves the inner
* stack node, never the held node (hold).
.subckt mux84 d0 d1 sclk sclkb q vdd vss

* L0: d0 into x0b while sclk low
Na0p1 a0p d0 vdd vdd pmos_lvt l=20n nfin=1      ; 1 fin: x0b carries 0.4 fF (inverter, keeper and wire), ~15 ps at tt (datapath_gates t_ci1_1f)
Na0p2 x0b sclk a0p vdd pmos_lvt l=20n nfin=1    ; clock device next to x0b: off while sclk high
Na0n2 x0b sclkb a0n vss nmos_lvt l=20n nfin=1   ; clock device next to x0b: off while sclk high
Na0n1 a0n d0 vss vss nmos_lvt l=20n nfin=1      ; 1 fin, as its PMOS
Nk0p x0 x0b vdd vdd pmos_lvt l=20n nfin=1       ; keeper inverter x0b -> x0 = d0; 1 fin: drives S0 and the keeper only
Nk0n x0 x0b vss vss nmos_lvt l=20n nfin=1
Nh0p1 h0p x0 vdd vdd pmos_lvt l=20n nfin=1      ; keeper clocked inverter x0 -> x0b, on while sclk high; minimum size
Nh0p2 x0b sclkb h0p vdd pmos_lvt l=20n nfin=1
Nh0n2 x0b sclk h0n vss nmos_lvt l=20n nfin=1
Nh0n1 h0n x0 vss vss nmos_lvt l=20n nfin=1

* LA: d1 into x1b while sclk low
Na1p1 a1p d1 vdd vdd pmos_lvt l=20n nfin=1      ; as L0's input stage
Na1p2 x1b sclk a1p vdd pmos_lvt l=20n nfin=1
Na1n2 x1b sclkb a1n vss nmos_lvt l=20n nfin=1
Na1n1 a1n d1 vss vss nmos_lvt l=20n nfin=1
Nk1p x1 x1b vdd vdd pmos_lvt l=20n nfin=1       ; keeper inverter x1b -> x1; minimum size
Nk1n x1 x1b vss vss nmos_lvt l=20n nfin=1
Nh1p1 h1p x1 vdd vdd pmos_lvt l=20n nfin=1      ; keeper clocked inverter x1 -> x1b, on while sclk high
Nh1p2 x1b sclkb h1p vdd pmos_lvt l=20n nfin=1
Nh1n2 x1b sclk h1n vss nmos_lvt l=20n nfin=1
Nh1n1 h1n x1 vss vss nmos_lvt l=20n nfin=1

* LB: x1b into b (= d1) while sclk high, held while sclk low
Nbp1 bp x1b vdd vdd pmos_lvt l=20n nfin=1       ; 1 fin: b carries 0.4 fF; it has the whole high half (312 ps) to settle
Nbp2 b sclkb bp vdd pmos_lvt l=20n nfin=1
Nbn2 b sclk bn vss nmos_lvt l=20n nfin=1
Nbn1 bn x1b vss vss nmos_lvt l=20n nfin=1
Nkbp bb b vdd vdd pmos_lvt l=20n nfin=1         ; keeper inverter b -> bb; minimum size
Nkbn bb b vss vss nmos_lvt l=20n nfin=1
Nhbp1 hbp bb vdd vdd pmos_lvt l=20n nfin=1      ; keeper clocked inverter bb -> b, on while sclk low
Nhbp2 b sclk hbp vdd pmos_lvt l=20n nfin=1
Nhbn2 b sclkb hbn vss nmos_lvt l=20n nfin=1
Nhbn1 hbn bb vss vss nmos_lvt l=20n nfin=1

* S0, S1: 2:1 select into y (y = NOT the bit sent)
Ns0p1 s0p x0 vdd vdd pmos_lvt l=20n nfin=1      ; S0: x0 -> y while sclk high; 1 fin into y (0.45 fF), ~10 ps at tt
Ns0p2 y sclkb s0p vdd pmos_lvt l=20n nfin=1
Ns0n2 y sclk s0n vss nmos_lvt l=20n nfin=1
Ns0n1 s0n x0 vss vss nmos_lvt l=20n nfin=1
Ns1p1 s1p b vdd vdd pmos_lvt l=20n nfin=1       ; S1: b -> y while sclk low; as S0
Ns1p2 y sclk s1p vdd pmos_lvt l=20n nfin=1
Ns1n2 y sclkb s1n vss nmos_lvt l=20n nfin=1
Ns1n1 s1n b vss vss nmos_lvt l=20n nfin=1

* output inverter y -> q
Nqp q y vdd vdd pmos_lvt l=20n nfin=1           ; 1 fin into 0.3 fF + own drain: ~6 ps at tt (delay_inv_tt 1/1 fo4 7.0 ps)
Nqn q y vss vss nmos_lvt l=20n nfin=1

* wire loads of the local nets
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
