* retime: quarter-phase flops between the 8:4 (mux84) and the 4:1 (mux41), one instance for the m bits,
* one for the l bits. Fix D1 of the review: the four mux84 lanes change together once every 4 UI, so a
* capture of lane k on its own phase leaves some flop a few ps; instead
*   rank 1  : all four lanes are captured on ONE phase, q2, 2 UI after the q0 edge that moves them
*             (mid-way in their 4-UI window: the lanes change 0.4-0.9 UI after q0, sclk lag 15-40 ps
*             plus sclk-to-q, benches/blocks/mux84_window.sp);
*   stagger : main lane k is re-launched on q(k+2) (lane 0: the rank-1 flop itself), so it changes
*             ~2 UI after the start of its own select window [q_k, q_(k+1)], ~1 UI after its end
*             and ~2 UI before the next one; post lane k (the previous symbol) is captured from main lane k-1 on the
*             same phase as main lane k (post lane 0 from main lane 3 on q2), so it changes with
*             main lane k and holds main lane k-1's symbol of the same frame (lane 0: lane 3 of the
*             previous frame) through window k.
*   Frame order: a frame captured on q2 at t = 2 UI leaves in the windows 4..8 UI, lanes 0, 1, 2, 3
*   in consecutive UIs; the next frame (captured at 6 UI) follows in 8..12 UI.
*   Timing: every re-launch captures a lane that its source flop moved 1 UI earlier (1 UI minus
*   clock-to-q minus set-up of slack, the tightest) and holds it 3 UI; rank 1 has 1.1-1.6 UI before and
*   2.3-2.7 UI after its capture edge.
*
* Measured (tt / ss_hot / ss_cold / ff_cold):
*   flop alone, benches/blocks/retime_dff.sp (q2 from clkbuf, lane load; set-up: clock-to-q push-out
*   <= 10 %, at least 3 ps; hold: q stays on its side of 50 %):
*     clock-to-q 9.8 / 15.7 / 12.6 / 6.3 ps; set-up 27.6 / 43.4 / 33.1 / 18.1 ps;
*     hold -16.6 / -18.9 / -19.9 / -13.4 ps
*   in place, benches/blocks/datapath_chain.sp (8 mux84, 2 retime, 4 mux41, PRBS7 symbols, 64 UI checked):
*     hand-off margin, worst of the 16 main and post lanes: 1.04 / 0.95 / 0.95 / 0.97 UI (plan >= 0.4)
*     set-up margin, worst of the 22 flop inputs, less the worst-corner set-up (43.4 ps):
*       0.29 / 0.20 / 0.27 / 0.34 UI (post lane 3 and main lane 1 re-launches, 1 UI after their source)
*     hold margin, worst of the 22, less the worst-corner hold (-13.4 ps): 1.27 / 1.30 / 1.28 / 1.25 UI
*     symbol order: 0 errors at the four corners (main m and l, post m and l)
*   power from VDD at 25.6 Gb/s, PRBS7 symbols, both instances: 0.026 / 0.025 / 0.022 / 0.029 mW (the
*   quarter phases' gate charge, 110 gate fins an instance, is clkbuf's).
*
* Flop retime_dff: static master-slave of clocked inverters (C2MOS) with clocked keepers, no race-free
* requirement beyond the 1-UI hop, no local clock inverter: a flop on q_j takes q_(j+2) as its inverted
* clock (the quarter phases have 50 % duty, so q_(j+2) = NOT q_j; clkbuf makes them with equal
* stages). Output q is the slave's node (true polarity, one clocked inverter after the clock edge).
*
* Ports (direction, domain):
*   d0..d3   in   VDD  mux84 lanes 0..3 (3.2 Gb/s, changing together 1 sclk-to-q after each sclk edge)
*   q0..q3   in   VDD  quarter phases from clkbuf, 3.2 GHz, q_k rises 1 UI after q_(k-1), 50 % duty
*   m0..m3   out  VDD  main lanes to the main mux41 (lane k is read while p_k is high)
*   o0..o3   out  VDD  post lanes to the post mux41 (the previous symbol of main lane k)
*   vdd vss        supply
*
* Load sized for: m_k drives one mux41 data input (5 gate fins) and one post flop input (2 gate fins)
* plus wire, about 0.6 fF; o_k one mux41 data input plus wire, 0.45 fF; r1..r3 one flop input plus wire.
* Clock load on clkbuf: 5 gate fins on q_j and 5 on q_(j+2) a flop; an instance puts 35 fins on q0 and
* q2 and 20 on q1 and q3 (the two instances: 70 and 40 fins, ~4.1 and 2.3 fF plus wire).
* Budget (plan): retime and mux41 together 1.5 mW at 25.6 Gb/s, tt.
.subckt retime_dff d ck ckb q vdd vss
* master: d -> mb while ck low (ck = q_j low, ckb = q_(j+2) high)
Nmp1 mp d vdd vdd pmos_lvt l=20n nfin=1         ; 1 fin: mb carries 0.55 fF (keeper, slave gates, wire), ~16 ps at tt; sets the set-up time
Nmp2 mb ck mp vdd vdd pmos_lvt l=20n nfin=1     ; clock device next to mb: off while ck high
Nmn2 mb ckb mn vss nmos_lvt l=20n nfin=1
Nmn1 mn d vss vss nmos_lvt l=20n nfin=1
Nkmp m mb vdd vdd pmos_lvt l=20n nfin=1         ; master keeper inverter, minimum size
Nkmn m mb vss vss nmos_lvt l=20n nfin=1
Nhmp1 hmp m vdd vdd pmos_lvt l=20n nfin=1       ; master keeper clocked inverter m -> mb, on while ck high
Nhmp2 mb ckb hmp vdd pmos_lvt l=20n nfin=1
Nhmn2 mb ck hmn vss nmos_lvt l=20n nfin=1
Nhmn1 hmn m vss vss nmos_lvt l=20n nfin=1
* slave: mb -> q while ck high
Nsp1 sp mb vdd vdd pmos_lvt l=20n nfin=2        ; 2 fins: q carries up to 0.9 fF (keeper, mux41 input, next flop, wire); clock-to-q ~12 ps at tt (datapath_gates t_ci2_1f 11.4 ps)
Nsp2 q ckb sp vdd pmos_lvt l=20n nfin=2         ; clock device next to q
Nsn2 q ck sn vss nmos_lvt l=20n nfin=2
Nsn1 sn mb vss vss nmos_lvt l=20n nfin=2
Nksp qb q vdd vdd pmos_lvt l=20n nfin=1         ; slave keeper inverter, minimum size
Nksn qb q vss vss nmos_lvt l=20n nfin=1
Nhsp1 hsp qb vdd vdd pmos_lvt l=20n nfin=1      ; slave keeper clocked inverter qb -> q, on while ck low
Nhsp2 q ck hsp vdd pmos_lvt l=20n nfin=1
Nhsn2 q ckb hsn vss nmos_lvt l=20n nfin=1
Nhsn1 hsn qb vss vss nmos_lvt l=20n nfin=1
* wire loads of the local nets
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
* rank 1: all lanes on q2 (inverted clock q0); lane 0 is main lane 0 itself
Xr0 d0 q2 q0 m0 vdd vss retime_dff              ; main lane 0: changes 2 UI + clock-to-q after q0
Xr1 d1 q2 q0 r1 vdd vss retime_dff
Xr2 d2 q2 q0 r2 vdd vss retime_dff
Xr3 d3 q2 q0 r3 vdd vss retime_dff
* stagger: main lane k on q(k+2), 1 UI after its rank-1 flop moved
Xm1 r1 q3 q1 m1 vdd vss retime_dff              ; main lane 1 on q3
Xm2 r2 q0 q2 m2 vdd vss retime_dff              ; main lane 2 on q0 (next period)
Xm3 r3 q1 q3 m3 vdd vss retime_dff              ; main lane 3 on q1 (next period)
* post lanes: post lane k from main lane k-1, on main lane k's phase
Xo1 m0 q3 q1 o1 vdd vss retime_dff              ; post lane 1 = main lane 0's symbol
Xo2 m1 q0 q2 o2 vdd vss retime_dff              ; post lane 2 = main lane 1's symbol
Xo3 m2 q1 q3 o3 vdd vss retime_dff              ; post lane 3 = main lane 2's symbol
Xo0 m3 q2 q0 o0 vdd vss retime_dff              ; post lane 0 = main lane 3's symbol of the previous frame
* wire loads of the local nets
Cw_r1 r1 vss {0.15f*cscale*wscale}
Cw_r2 r2 vss {0.15f*cscale*wscale}
Cw_r3 r3 vss {0.15f*cscale*wscale}
.ends retime
