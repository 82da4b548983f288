* clkbuf_power: power of clkbuf from VDD at 3.2 GHz
* prints p_clkbuf_uw (its loads' charge included) and e_per_bit_fj (over 25.6 Gb/s)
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
.tran 0.5p 1950p
* mean current from vddb over four whole periods after two of warm-up (every node of the block and
* its loads makes one rise and one fall a period)
.meas tran i_vddb avg i(vddb) from={50p+2*tper} to={50p+6*tper}
.meas tran p_clkbuf_uw param='-i_vddb*vdd*1e6'
.meas tran e_per_bit_fj param='-i_vddb*vdd/25.6e9*1e15'
.end
