* clkdiv_power: power of clkdiv, and of clkbuf and clkdiv together, at 3.2 GHz
* prints p_clkdiv_uw and p_clkbuf_uw (each with its loads' charge), p_clocks_uw (budget: 2.5 mW, doc/architecture.md)
* and e_clocks_per_bit_fj; rst_n released at 200 ps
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
* mean current over 4 ck0 periods (one wclk period) after the divider has run for 5 periods
.meas tran i_vddd avg i(vddd) from={50p+5*tper} to={50p+9*tper}
.meas tran i_vddk avg i(vddk) from={50p+5*tper} to={50p+9*tper}
.meas tran p_clkdiv_uw param='-i_vddd*vdd*1e6'
.meas tran p_clkbuf_uw param='-i_vddk*vdd*1e6'
.meas tran p_clocks_uw param='-(i_vddd+i_vddk)*vdd*1e6'
.meas tran e_clocks_per_bit_fj param='-(i_vddd+i_vddk)*vdd/25.6e9*1e15'
.end
