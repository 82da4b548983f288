* clkbuf_edges: 20-80 % edges of p_k, pb_k and q_k
* prints er_SIG, ef_SIG (s), edge_p_max_ps (budget: 15 ps at the ss corners), edge_q_max_ps; third cycle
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
* 20-80 % edges in the third cycle
.meas tran er_p0 trig v(p0) val={0.2*vdd} rise=1 td={50p+2*tper+0*ui-20p} targ v(p0) val={0.8*vdd} rise=1 td={50p+2*tper+0*ui-20p}
.meas tran ef_p0 trig v(p0) val={0.8*vdd} fall=1 td={50p+2*tper+0*ui-20p} targ v(p0) val={0.2*vdd} fall=1 td={50p+2*tper+0*ui-20p}
.meas tran er_pb0 trig v(pb0) val={0.2*vdd} rise=1 td={50p+2*tper+0*ui-20p} targ v(pb0) val={0.8*vdd} rise=1 td={50p+2*tper+0*ui-20p}
.meas tran ef_pb0 trig v(pb0) val={0.8*vdd} fall=1 td={50p+2*tper+0*ui-20p} targ v(pb0) val={0.2*vdd} fall=1 td={50p+2*tper+0*ui-20p}
.meas tran er_q0 trig v(q0) val={0.2*vdd} rise=1 td={50p+2*tper+0*ui-20p} targ v(q0) val={0.8*vdd} rise=1 td={50p+2*tper+0*ui-20p}
.meas tran ef_q0 trig v(q0) val={0.8*vdd} fall=1 td={50p+2*tper+0*ui-20p} targ v(q0) val={0.2*vdd} fall=1 td={50p+2*tper+0*ui-20p}
.meas tran er_p1 trig v(p1) val={0.2*vdd} rise=1 td={50p+2*tper+1*ui-20p} targ v(p1) val={0.8*vdd} rise=1 td={50p+2*tper+1*ui-20p}
.meas tran ef_p1 trig v(p1) val={0.8*vdd} fall=1 td={50p+2*tper+1*ui-20p} targ v(p1) val={0.2*vdd} fall=1 td={50p+2*tper+1*ui-20p}
.meas tran er_pb1 trig v(pb1) val={0.2*vdd} rise=1 td={50p+2*tper+1*ui-20p} targ v(pb1) val={0.8*vdd} rise=1 td={50p+2*tper+1*ui-20p}
.meas tran ef_pb1 trig v(pb1) val={0.8*vdd} fall=1 td={50p+2*tper+1*ui-20p} targ v(pb1) val={0.2*vdd} fall=1 td={50p+2*tper+1*ui-20p}
.meas tran er_q1 trig v(q1) val={0.2*vdd} rise=1 td={50p+2*tper+1*ui-20p} targ v(q1) val={0.8*vdd} rise=1 td={50p+2*tper+1*ui-20p}
.meas tran ef_q1 trig v(q1) val={0.8*vdd} fall=1 td={50p+2*tper+1*ui-20p} targ v(q1) val={0.2*vdd} fall=1 td={50p+2*tper+1*ui-20p}
.meas tran er_p2 trig v(p2) val={0.2*vdd} rise=1 td={50p+2*tper+2*ui-20p} targ v(p2) val={0.8*vdd} rise=1 td={50p+2*tper+2*ui-20p}
.meas tran ef_p2 trig v(p2) val={0.8*vdd} fall=1 td={50p+2*tper+2*ui-20p} targ v(p2) val={0.2*vdd} fall=1 td={50p+2*tper+2*ui-20p}
.meas tran er_pb2 trig v(pb2) val={0.2*vdd} rise=1 td={50p+2*tper+2*ui-20p} targ v(pb2) val={0.8*vdd} rise=1 td={50p+2*tper+2*ui-20p}
.meas tran ef_pb2 trig v(pb2) val={0.8*vdd} fall=1 td={50p+2*tper+2*ui-20p} targ v(pb2) val={0.2*vdd} fall=1 td={50p+2*tper+2*ui-20p}
.meas tran er_q2 trig v(q2) val={0.2*vdd} rise=1 td={50p+2*tper+2*ui-20p} targ v(q2) val={0.8*vdd} rise=1 td={50p+2*tper+2*ui-20p}
.meas tran ef_q2 trig v(q2) val={0.8*vdd} fall=1 td={50p+2*tper+2*ui-20p} targ v(q2) val={0.2*vdd} fall=1 td={50p+2*tper+2*ui-20p}
.meas tran er_p3 trig v(p3) val={0.2*vdd} rise=1 td={50p+2*tper+3*ui-20p} targ v(p3) val={0.8*vdd} rise=1 td={50p+2*tper+3*ui-20p}
.meas tran ef_p3 trig v(p3) val={0.8*vdd} fall=1 td={50p+2*tper+3*ui-20p} targ v(p3) val={0.2*vdd} fall=1 td={50p+2*tper+3*ui-20p}
.meas tran er_pb3 trig v(pb3) val={0.2*vdd} rise=1 td={50p+2*tper+3*ui-20p} targ v(pb3) val={0.8*vdd} rise=1 td={50p+2*tper+3*ui-20p}
.meas tran ef_pb3 trig v(pb3) val={0.8*vdd} fall=1 td={50p+2*tper+3*ui-20p} targ v(pb3) val={0.2*vdd} fall=1 td={50p+2*tper+3*ui-20p}
.meas tran er_q3 trig v(q3) val={0.2*vdd} rise=1 td={50p+2*tper+3*ui-20p} targ v(q3) val={0.8*vdd} rise=1 td={50p+2*tper+3*ui-20p}
.meas tran ef_q3 trig v(q3) val={0.8*vdd} fall=1 td={50p+2*tper+3*ui-20p} targ v(q3) val={0.2*vdd} fall=1 td={50p+2*tper+3*ui-20p}
.meas tran edge_p_max_ps param='max(max(max(max(er_p0,ef_p0),max(er_p1,ef_p1)),max(max(er_p2,ef_p2),max(er_p3,ef_p3))),max(max(max(er_pb0,ef_pb0),max(er_pb1,ef_pb1)),max(max(er_pb2,ef_pb2),max(er_pb3,ef_pb3))))*1e12'
.meas tran edge_q_max_ps param='max(max(max(er_q0,ef_q0),max(er_q1,ef_q1)),max(max(er_q2,ef_q2),max(er_q3,ef_q3)))*1e12'
.end
