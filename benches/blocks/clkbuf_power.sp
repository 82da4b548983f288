* clkbuf_power: power from VDD of clkbuf at 3.2 GHz with the plan's loads
*
* Prints p_clkbuf_uw: the block's mean power from VDD over four periods, the charge of its loads
* (4 x 8 fF + 8 x 4 fF) included; e_per_bit_fj: that power divided by the 25.6 Gb/s line rate.
* Bench: the plan's quarter phases at 3.2 GHz (period 312.5 ps = 4 UI), each a PULSE with 15 ps edges and
* 50 % duty through 100 Ohm into a kit BUFx4 (its output is the block's input, with 0.15 fF of wire);
* q_k loaded with 8 fF, p_k and pb_k with 4 fF (the plan's loads, wire included, spread by cscale).
* Supplies ramp up over the first 20 ps: at -40 C the DC operating point of four kit BUFx4 with the
* block does not converge in ngspice (NaN at the first Newton iterations); from 0 V it is trivial.
* abstol = 100 pA (default 1 pA): with the default, Newton needs ~15 iterations a step on the supply
* currents (10x the run time) and the transient aborts at -40 C; currents here are tens of uA. The
* figures are taken in the third clock cycle, after two cycles of warm-up.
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
.tran 0.5p 1400p
* mean current from vddb over four whole periods after two of warm-up (every node of the block and
* its loads makes one rise and one fall a period)
.meas tran i_vddb avg i(vddb) from={50p+2*tper} to={50p+6*tper}
.meas tran p_clkbuf_uw param='-i_vddb*vdd*1e6'
.meas tran e_per_bit_fj param='-i_vddb*vdd/25.6e9*1e15'
.end
