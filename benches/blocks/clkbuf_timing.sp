* clkbuf_timing: phase skew, select windows, their gaps and overlaps, p/pb crossing
* prints per phase k, third cycle, 50 % points: d_qK_ps, d_pK_ps (from ck_k at the pin), w_pK_ui, w_pbK_ui,
* gap_pK_ps, gap_pbK_ps (end of window k to start of k+1; negative an overlap), x_startK_ps, x_endK_ps
* (p_k minus pb_k), duty_ckK; and skew_q_ps, skew_p_ps, gap_max_ps, gap_min_ps, cross_max_ps, w_min_ui, w_max_ui
* bench: quarter phases at 3.2 GHz, 15 ps edges, through 100 Ohm into kit BUFx4; q_k 8 fF, p_k and
* pb_k 4 fF, wire included. Supplies ramp from 0 in 20 ps: at -40 C the kit buffers have no DC solution.
* abstol 100 pA: at 1 pA Newton needs ~15 iterations a step and the run aborts at -40 C.
.include header.spice
.option abstol=1e-10
.include cells.spice
.param wscale=1
.param ui=78.125p tper=312.5p tedge=15p
* vdd feeds the bench's buffers, vddb the block alone (its current is the block's power)
vdd vdd 0 pwl(0 0 20p {vdd})
vddb vddb 0 pwl(0 0 20p {vdd})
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
xdut ck0 ck90 ck180 ck270 q0 q1 q2 q3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vddb vss clkbuf
cq0 q0 vss {(7.85f+0.15f*wscale)*cscale}
cp0 p0 vss {(3.85f+0.15f*wscale)*cscale}
cpb0 pb0 vss {(3.85f+0.15f*wscale)*cscale}
cq1 q1 vss {(7.85f+0.15f*wscale)*cscale}
cp1 p1 vss {(3.85f+0.15f*wscale)*cscale}
cpb1 pb1 vss {(3.85f+0.15f*wscale)*cscale}
cq2 q2 vss {(7.85f+0.15f*wscale)*cscale}
cp2 p2 vss {(3.85f+0.15f*wscale)*cscale}
cpb2 pb2 vss {(3.85f+0.15f*wscale)*cscale}
cq3 q3 vss {(7.85f+0.15f*wscale)*cscale}
cp3 p3 vss {(3.85f+0.15f*wscale)*cscale}
cpb3 pb3 vss {(3.85f+0.15f*wscale)*cscale}
.tran 0.5p 1300p
* 50 % crossing times in the third cycle
.meas tran tck0 when v(ck0)={vdd/2} rise=1 td={50p+2*tper+0*ui-20p}
.meas tran tq0 when v(q0)={vdd/2} rise=1 td={50p+2*tper+0*ui-20p}
.meas tran tpr0 when v(p0)={vdd/2} rise=1 td={50p+2*tper+0*ui-20p}
.meas tran tpf0 when v(p0)={vdd/2} fall=1 td={50p+2*tper+0*ui-20p}
.meas tran tbf0 when v(pb0)={vdd/2} fall=1 td={50p+2*tper+0*ui-20p}
.meas tran tbr0 when v(pb0)={vdd/2} rise=1 td={50p+2*tper+0*ui-20p}
.meas tran tckf0 when v(ck0)={vdd/2} fall=1 td={50p+2*tper+0*ui-20p}
.meas tran tck1 when v(ck90)={vdd/2} rise=1 td={50p+2*tper+1*ui-20p}
.meas tran tq1 when v(q1)={vdd/2} rise=1 td={50p+2*tper+1*ui-20p}
.meas tran tpr1 when v(p1)={vdd/2} rise=1 td={50p+2*tper+1*ui-20p}
.meas tran tpf1 when v(p1)={vdd/2} fall=1 td={50p+2*tper+1*ui-20p}
.meas tran tbf1 when v(pb1)={vdd/2} fall=1 td={50p+2*tper+1*ui-20p}
.meas tran tbr1 when v(pb1)={vdd/2} rise=1 td={50p+2*tper+1*ui-20p}
.meas tran tckf1 when v(ck90)={vdd/2} fall=1 td={50p+2*tper+1*ui-20p}
.meas tran tck2 when v(ck180)={vdd/2} rise=1 td={50p+2*tper+2*ui-20p}
.meas tran tq2 when v(q2)={vdd/2} rise=1 td={50p+2*tper+2*ui-20p}
.meas tran tpr2 when v(p2)={vdd/2} rise=1 td={50p+2*tper+2*ui-20p}
.meas tran tpf2 when v(p2)={vdd/2} fall=1 td={50p+2*tper+2*ui-20p}
.meas tran tbf2 when v(pb2)={vdd/2} fall=1 td={50p+2*tper+2*ui-20p}
.meas tran tbr2 when v(pb2)={vdd/2} rise=1 td={50p+2*tper+2*ui-20p}
.meas tran tckf2 when v(ck180)={vdd/2} fall=1 td={50p+2*tper+2*ui-20p}
.meas tran tck3 when v(ck270)={vdd/2} rise=1 td={50p+2*tper+3*ui-20p}
.meas tran tq3 when v(q3)={vdd/2} rise=1 td={50p+2*tper+3*ui-20p}
.meas tran tpr3 when v(p3)={vdd/2} rise=1 td={50p+2*tper+3*ui-20p}
.meas tran tpf3 when v(p3)={vdd/2} fall=1 td={50p+2*tper+3*ui-20p}
.meas tran tbf3 when v(pb3)={vdd/2} fall=1 td={50p+2*tper+3*ui-20p}
.meas tran tbr3 when v(pb3)={vdd/2} rise=1 td={50p+2*tper+3*ui-20p}
.meas tran tckf3 when v(ck270)={vdd/2} fall=1 td={50p+2*tper+3*ui-20p}
.meas tran tpr4 when v(p0)={vdd/2} rise=1 td={50p+2*tper+4*ui-20p}
.meas tran tbf4 when v(pb0)={vdd/2} fall=1 td={50p+2*tper+4*ui-20p}
* per phase k: delays from ck_k rising at the block's pin to q_k and p_k rising; window widths; gap
* from the end of window k to the start of window k+1 (positive: gap, negative: overlap) for p and for
* pb (pb low is the PMOS's window); p_k against pb_k at the start (xs) and the end (xe) of the window;
* duty cycle of the input
.meas tran d_q0_ps param='(tq0-tck0)*1e12'
.meas tran d_p0_ps param='(tpr0-tck0)*1e12'
.meas tran w_p0_ui param='(tpf0-tpr0)/ui'
.meas tran w_pb0_ui param='(tbr0-tbf0)/ui'
.meas tran gap_p0_ps param='(tpr1-tpf0)*1e12'
.meas tran gap_pb0_ps param='(tbf1-tbr0)*1e12'
.meas tran x_start0_ps param='(tpr0-tbf0)*1e12'
.meas tran x_end0_ps param='(tpf0-tbr0)*1e12'
.meas tran duty_ck0 param='(tckf0-tck0)/tper'
.meas tran d_q1_ps param='(tq1-tck1)*1e12'
.meas tran d_p1_ps param='(tpr1-tck1)*1e12'
.meas tran w_p1_ui param='(tpf1-tpr1)/ui'
.meas tran w_pb1_ui param='(tbr1-tbf1)/ui'
.meas tran gap_p1_ps param='(tpr2-tpf1)*1e12'
.meas tran gap_pb1_ps param='(tbf2-tbr1)*1e12'
.meas tran x_start1_ps param='(tpr1-tbf1)*1e12'
.meas tran x_end1_ps param='(tpf1-tbr1)*1e12'
.meas tran duty_ck90 param='(tckf1-tck1)/tper'
.meas tran d_q2_ps param='(tq2-tck2)*1e12'
.meas tran d_p2_ps param='(tpr2-tck2)*1e12'
.meas tran w_p2_ui param='(tpf2-tpr2)/ui'
.meas tran w_pb2_ui param='(tbr2-tbf2)/ui'
.meas tran gap_p2_ps param='(tpr3-tpf2)*1e12'
.meas tran gap_pb2_ps param='(tbf3-tbr2)*1e12'
.meas tran x_start2_ps param='(tpr2-tbf2)*1e12'
.meas tran x_end2_ps param='(tpf2-tbr2)*1e12'
.meas tran duty_ck180 param='(tckf2-tck2)/tper'
.meas tran d_q3_ps param='(tq3-tck3)*1e12'
.meas tran d_p3_ps param='(tpr3-tck3)*1e12'
.meas tran w_p3_ui param='(tpf3-tpr3)/ui'
.meas tran w_pb3_ui param='(tbr3-tbf3)/ui'
.meas tran gap_p3_ps param='(tpr4-tpf3)*1e12'
.meas tran gap_pb3_ps param='(tbf4-tbr3)*1e12'
.meas tran x_start3_ps param='(tpr3-tbf3)*1e12'
.meas tran x_end3_ps param='(tpf3-tbr3)*1e12'
.meas tran duty_ck270 param='(tckf3-tck3)/tper'
* summary: phase skew (spread of the four delays), worst gap and overlap, worst p/pb crossing
.meas tran skew_q_ps param='max(max(d_q0_ps,d_q1_ps),max(d_q2_ps,d_q3_ps))-min(min(d_q0_ps,d_q1_ps),min(d_q2_ps,d_q3_ps))'
.meas tran skew_p_ps param='max(max(d_p0_ps,d_p1_ps),max(d_p2_ps,d_p3_ps))-min(min(d_p0_ps,d_p1_ps),min(d_p2_ps,d_p3_ps))'
.meas tran gap_max_ps param='max(max(max(gap_p0_ps,gap_p1_ps),max(gap_p2_ps,gap_p3_ps)),max(max(gap_pb0_ps,gap_pb1_ps),max(gap_pb2_ps,gap_pb3_ps)))'
.meas tran gap_min_ps param='min(min(min(gap_p0_ps,gap_p1_ps),min(gap_p2_ps,gap_p3_ps)),min(min(gap_pb0_ps,gap_pb1_ps),min(gap_pb2_ps,gap_pb3_ps)))'
.meas tran cross_max_ps param='max(max(max(abs(x_start0_ps),abs(x_start1_ps)),max(abs(x_start2_ps),abs(x_start3_ps))),max(max(abs(x_end0_ps),abs(x_end1_ps)),max(abs(x_end2_ps),abs(x_end3_ps))))'
.meas tran w_min_ui param='min(min(min(w_p0_ui,w_p1_ui),min(w_p2_ui,w_p3_ui)),min(min(w_pb0_ui,w_pb1_ui),min(w_pb2_ui,w_pb3_ui)))'
.meas tran w_max_ui param='max(max(max(w_p0_ui,w_p1_ui),max(w_p2_ui,w_p3_ui)),max(max(w_pb0_ui,w_pb1_ui),max(w_pb2_ui,w_pb3_ui)))'
.end
