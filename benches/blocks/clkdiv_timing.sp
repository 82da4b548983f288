* clkdiv_timing: delays of sclk, sclkb and wclk from ck0, sclk/sclkb crossing, edges
* prints d_sclk_rise_ps, d_sclk_fall_ps, d_sclkb_rise_ps, d_sclkb_fall_ps, d_wclk_rise_ps, d_wclk_fall_ps
* (from q0 at the divider's pin), d_ck_to_q0_ps, x_sclk_rise_ps, x_sclk_fall_ps, w_sclk_skew_ps,
* sclk_period_ps, edge_sclk_max_ps, edge_wclk_max_ps; rst_n released at 200 ps, read after six periods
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
cq0 q0 vss {6.65f*cscale}
cp0 p0 vss {4f*cscale}
cpb0 pb0 vss {4f*cscale}
cq1 q1 vss {8f*cscale}
cp1 p1 vss {4f*cscale}
cpb1 pb1 vss {4f*cscale}
cq2 q2 vss {6.65f*cscale}
cp2 p2 vss {4f*cscale}
cpb2 pb2 vss {4f*cscale}
cq3 q3 vss {8f*cscale}
cp3 p3 vss {4f*cscale}
cpb3 pb3 vss {4f*cscale}
vr r 0 pwl(0 0 {50p+150p} 0 {50p+150p+15p} {vdd})
rr r ra 100
xbr vss vdd ra rst_n BUFx2_ASAP7_75t_L
Cw_rst_n rst_n vss {0.15f*cscale*wscale}
xdiv q0 q2 rst_n sclk sclkb wclk vddd vss clkdiv
csclk sclk vss {12f*cscale}
csclkb sclkb vss {12f*cscale}
cwclk wclk vss {2f*cscale}
.tran 0.5p 3300p
* from the rising edge of ck0 at the divider's pin (q0) and at clkbuf's input (ck0), in steady state
.meas tran t_ck when v(ck0)={vdd/2} rise=1 td={50p+5*tper}
.meas tran t_q0 when v(q0)={vdd/2} rise=1 td={50p+5*tper}
.meas tran t_sr when v(sclk)={vdd/2} rise=1 td={50p+5*tper}
.meas tran t_sf when v(sclk)={vdd/2} fall=1 td={50p+5*tper}
.meas tran t_bf when v(sclkb)={vdd/2} fall=1 td={50p+5*tper}
.meas tran t_br when v(sclkb)={vdd/2} rise=1 td={50p+5*tper}
.meas tran t_wr when v(wclk)={vdd/2} rise=1 td={50p+5*tper}
.meas tran t_wf when v(wclk)={vdd/2} fall=1 td={50p+5*tper}
.meas tran t_s1 when v(sclk)={vdd/2} rise=1 td={50p+5*tper}
.meas tran t_s2 when v(sclk)={vdd/2} rise=2 td={50p+5*tper}
* which q0 edge each output edge follows: the last q0 rise before it (delay < 1 period)
.meas tran d_sclk_rise_ps param='(t_sr - (t_q0 + floor((t_sr-t_q0)/tper)*tper))*1e12'
.meas tran d_sclk_fall_ps param='(t_sf - (t_q0 + floor((t_sf-t_q0)/tper)*tper))*1e12'
.meas tran d_sclkb_fall_ps param='(t_bf - (t_q0 + floor((t_bf-t_q0)/tper)*tper))*1e12'
.meas tran d_sclkb_rise_ps param='(t_br - (t_q0 + floor((t_br-t_q0)/tper)*tper))*1e12'
.meas tran d_wclk_rise_ps param='(t_wr - (t_q0 + floor((t_wr-t_q0)/tper)*tper))*1e12'
.meas tran d_wclk_fall_ps param='(t_wf - (t_q0 + floor((t_wf-t_q0)/tper)*tper))*1e12'
.meas tran d_ck_to_q0_ps param='(t_q0-t_ck)*1e12'
* sclk against sclkb at their 50 % crossings (same q0 edge): rise of one minus fall of the other
.meas tran x_sclk_rise_ps param='d_sclk_rise_ps-d_sclkb_fall_ps'
.meas tran x_sclk_fall_ps param='d_sclk_fall_ps-d_sclkb_rise_ps'
.meas tran w_sclk_skew_ps param='d_wclk_rise_ps-d_sclk_rise_ps'
.meas tran sclk_period_ps param='(t_s2-t_s1)*1e12'
* 20-80 % edges
.meas tran er_sclk trig v(sclk) val={0.2*vdd} rise=1 td={50p+5*tper} targ v(sclk) val={0.8*vdd} rise=1 td={50p+5*tper}
.meas tran ef_sclk trig v(sclk) val={0.8*vdd} fall=1 td={50p+5*tper} targ v(sclk) val={0.2*vdd} fall=1 td={50p+5*tper}
.meas tran er_sclkb trig v(sclkb) val={0.2*vdd} rise=1 td={50p+5*tper} targ v(sclkb) val={0.8*vdd} rise=1 td={50p+5*tper}
.meas tran ef_sclkb trig v(sclkb) val={0.8*vdd} fall=1 td={50p+5*tper} targ v(sclkb) val={0.2*vdd} fall=1 td={50p+5*tper}
.meas tran er_wclk trig v(wclk) val={0.2*vdd} rise=1 td={50p+5*tper} targ v(wclk) val={0.8*vdd} rise=1 td={50p+5*tper}
.meas tran ef_wclk trig v(wclk) val={0.8*vdd} fall=1 td={50p+5*tper} targ v(wclk) val={0.2*vdd} fall=1 td={50p+5*tper}
.meas tran edge_sclk_max_ps param='max(max(er_sclk,ef_sclk),max(er_sclkb,ef_sclkb))*1e12'
.meas tran edge_wclk_max_ps param='max(er_wclk,ef_wclk)*1e12'
.end
