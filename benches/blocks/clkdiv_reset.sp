* clkdiv_reset: the divider from reset: first sclk and wclk edges and their phase
* two dividers on one clkbuf (q0 and q2 caps cut by their inputs): rst_n released ~135 ps before the
* first ck0 edge E1 (ck0 low) and ~225 ps before it (ck0 high, suffix 2). Prints sclk_first_edge_cycles
* (ck0 edges from release to sclk's first rise, that edge counted; 3 by design), wclk_phase_ok, held_ok,
* rel_to_e1_ps, w_after_s_ps
* bench: quarter phases at 3.2 GHz, 15 ps edges, through 100 Ohm into kit BUFx4, into clkbuf, whose q0
* and q2 clock the divider; q_k 8 fF in all, p_k and pb_k 4 fF, sclk and sclkb 12 fF, wclk 2 fF, wire
* included; rst_n from a kit BUFx2. Supplies ramp from 0 in 20 ps with rst_n low: at -40 C the kit
* buffers have no DC solution. abstol 100 pA: at 1 pA the run aborts at -40 C.
.include header.spice
.option abstol=1e-10
.include cells.spice
.param wscale=1
.param ui=78.125p tper=312.5p tedge=15p
* vdd feeds the bench's buffers, vddk clkbuf, vddd the divider alone (its current is the divider's power)
vdd vdd 0 pwl(0 0 20p {vdd})
vddk vddk 0 pwl(0 0 20p {vdd})
vddd vddd 0 pwl(0 0 20p {vdd})
vss vss 0 0
vs0 s0 0 pulse(0 {vdd} {50p+0*ui} {tedge} {tedge} {tper/2-tedge} {tper})
rs0 s0 a0 100
xb0 vss vdd a0 ck0 BUFx4_ASAP7_75t_L
Cw_ck0 ck0 vss {0.15f*cscale*wscale}
vs1 s1 0 pulse(0 {vdd} {50p+1*ui} {tedge} {tedge} {tper/2-tedge} {tper})
rs1 s1 a1 100
xb1 vss vdd a1 ck90 BUFx4_ASAP7_75t_L
Cw_ck90 ck90 vss {0.15f*cscale*wscale}
vs2 s2 0 pulse(0 {vdd} {50p+2*ui} {tedge} {tedge} {tper/2-tedge} {tper})
rs2 s2 a2 100
xb2 vss vdd a2 ck180 BUFx4_ASAP7_75t_L
Cw_ck180 ck180 vss {0.15f*cscale*wscale}
vs3 s3 0 pulse(0 {vdd} {50p+3*ui} {tedge} {tedge} {tper/2-tedge} {tper})
rs3 s3 a3 100
xb3 vss vdd a3 ck270 BUFx4_ASAP7_75t_L
Cw_ck270 ck270 vss {0.15f*cscale*wscale}
xclkbuf ck0 ck90 ck180 ck270 q0 q1 q2 q3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vddk vss clkbuf
cq0 q0 vss {5.30f*cscale}
cp0 p0 vss {4f*cscale}
cpb0 pb0 vss {4f*cscale}
cq1 q1 vss {8f*cscale}
cp1 p1 vss {4f*cscale}
cpb1 pb1 vss {4f*cscale}
cq2 q2 vss {5.30f*cscale}
cp2 p2 vss {4f*cscale}
cpb2 pb2 vss {4f*cscale}
cq3 q3 vss {8f*cscale}
cp3 p3 vss {4f*cscale}
cpb3 pb3 vss {4f*cscale}
vr r 0 pwl(0 0 {50p+3*tper+150p} 0 {50p+3*tper+150p+15p} {vdd})
rr r ra 100
xbr vss vdd ra rst_n BUFx2_ASAP7_75t_L
Cw_rst_n rst_n vss {0.15f*cscale*wscale}
xdiv q0 q2 rst_n sclk sclkb wclk vddd vss clkdiv
csclk sclk vss {12f*cscale}
csclkb sclkb vss {12f*cscale}
cwclk wclk vss {2f*cscale}
vr2 r2 0 pwl(0 0 {50p+3*tper+60p} 0 {50p+3*tper+60p+15p} {vdd})
rr2 r2 ra2 100
xbr2 vss vdd ra2 rst_n2 BUFx2_ASAP7_75t_L
Cw_rst_n2 rst_n2 vss {0.15f*cscale*wscale}
xdiv2 q0 q2 rst_n2 sclk2 sclkb2 wclk2 vddd vss clkdiv
csclk2 sclk2 vss {12f*cscale}
csclkb2 sclkb2 vss {12f*cscale}
cwclk2 wclk2 vss {2f*cscale}
.tran 0.5p 3600p
* divider 1: release of rst_n (its 50 % at the pin), first ck0 (q0) rise after it, first sclk and wclk rises
.meas tran t_rel1 when v(rst_n)={vdd/2} rise=1
.meas tran t_e1_1 when v(q0)={vdd/2} rise=1 td={50p+3*tper+150p}
.meas tran t_s1_1 when v(sclk)={vdd/2} rise=1 td={50p+3*tper+150p}
.meas tran t_s3_1 when v(sclk)={vdd/2} rise=3 td={50p+3*tper+150p}
.meas tran t_w1_1 when v(wclk)={vdd/2} rise=1 td={50p+3*tper+150p}
.meas tran t_w2_1 when v(wclk)={vdd/2} rise=2 td={50p+3*tper+150p}
.meas tran t_sb1_1 when v(sclkb)={vdd/2} fall=1 td={50p+3*tper+150p}
* levels held in reset (from 200 ps, once the supply is up, to the release)
.meas tran sclk_rst_max_v1 max v(sclk) from=200p to={50p+3*tper+150p}
.meas tran sclkb_rst_min_v1 min v(sclkb) from=200p to={50p+3*tper+150p}
.meas tran wclk_rst_max_v1 max v(wclk) from=200p to={50p+3*tper+150p}
* ck0 rising edges from the release to the first sclk rise, counting that edge (sclk follows its edge by < 1 period)
.meas tran sclk_first_edge_cycles param='floor((t_s1_1-t_e1_1)/tper)+1'
* wclk's first rise on sclk's first rise, its second on sclk's third, four ck0 periods apart; sclkb falls with sclk's rise
.meas tran wclk_phase_ok param='(abs(t_w1_1-t_s1_1) < 0.25*tper) && (abs(t_w2_1-t_s3_1) < 0.25*tper) && (abs(t_w2_1-t_w1_1-4*tper) < 0.02*tper) && (abs(t_sb1_1-t_s1_1) < 0.25*tper) ? 1 : 0'
.meas tran held_ok param='(sclk_rst_max_v1 < 0.1*vdd) && (wclk_rst_max_v1 < 0.1*vdd) && (sclkb_rst_min_v1 > 0.9*vdd) ? 1 : 0'
.meas tran rel_to_e1_ps param='(t_e1_1-t_rel1)*1e12'
.meas tran w_after_s_ps param='(t_w1_1-t_s1_1)*1e12'
* divider 2: release of rst_n2 (its 50 % at the pin), first ck0 (q0) rise after it, first sclk and wclk rises
.meas tran t_rel2 when v(rst_n2)={vdd/2} rise=1
.meas tran t_e1_2 when v(q0)={vdd/2} rise=1 td={50p+3*tper+60p}
.meas tran t_s1_2 when v(sclk2)={vdd/2} rise=1 td={50p+3*tper+60p}
.meas tran t_s3_2 when v(sclk2)={vdd/2} rise=3 td={50p+3*tper+60p}
.meas tran t_w1_2 when v(wclk2)={vdd/2} rise=1 td={50p+3*tper+60p}
.meas tran t_w2_2 when v(wclk2)={vdd/2} rise=2 td={50p+3*tper+60p}
.meas tran t_sb1_2 when v(sclkb2)={vdd/2} fall=1 td={50p+3*tper+60p}
* levels held in reset (from 200 ps, once the supply is up, to the release)
.meas tran sclk_rst_max_v2 max v(sclk2) from=200p to={50p+3*tper+60p}
.meas tran sclkb_rst_min_v2 min v(sclkb2) from=200p to={50p+3*tper+60p}
.meas tran wclk_rst_max_v2 max v(wclk2) from=200p to={50p+3*tper+60p}
* ck0 rising edges from the release to the first sclk rise, counting that edge (sclk follows its edge by < 1 period)
.meas tran sclk_first_edge_cycles2 param='floor((t_s1_2-t_e1_2)/tper)+1'
* wclk's first rise on sclk's first rise, its second on sclk's third, four ck0 periods apart; sclkb falls with sclk's rise
.meas tran wclk_phase_ok2 param='(abs(t_w1_2-t_s1_2) < 0.25*tper) && (abs(t_w2_2-t_s3_2) < 0.25*tper) && (abs(t_w2_2-t_w1_2-4*tper) < 0.02*tper) && (abs(t_sb1_2-t_s1_2) < 0.25*tper) ? 1 : 0'
.meas tran held_ok2 param='(sclk_rst_max_v2 < 0.1*vdd) && (wclk_rst_max_v2 < 0.1*vdd) && (sclkb_rst_min_v2 > 0.9*vdd) ? 1 : 0'
.meas tran rel_to_e1_ps2 param='(t_e1_2-t_rel2)*1e12'
.meas tran w_after_s_ps2 param='(t_w1_2-t_s1_2)*1e12'
.end
