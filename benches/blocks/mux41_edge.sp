* mux41_edge: edge, delay, duty and q/qb skew of the final mux at 12.8 GBd
* lanes held at 1, 0, 1, 0 through 100 Ohm into kit buffers; clocks through kit BUFx4 into clkbuf; q and
* qb 5 fF each; read in the fifth period
* prints mux41_edge_ps, mux41_delay_ps (p_k to q, mean of four lanes), mux41_delay_spread_ps,
* mux41_ui_err_ps, mux41_duty_err_pct, mux41_skew_ps (q against qb)
.include header.spice
.include cells.spice
.param wscale=1
.param ui=78.125p tck=312.5p tr=15p
* the operating point of kit-cell decks fails at the cold corners (doc/failures.md): start from zero
* (uic) and measure after 1.2 ns of settling
.option abstol=1e-10
vdd vdd 0 {vdd}
vss vss 0 0
* bench quarter phases
vc0 s0 0 pulse(0 {vdd} {0*ui+20p} {tr} {tr} {tck/2-tr} {tck})
vc1 s1 0 pulse(0 {vdd} {1*ui+20p} {tr} {tr} {tck/2-tr} {tck})
vc2 s2 0 pulse(0 {vdd} {2*ui+20p} {tr} {tr} {tck/2-tr} {tck})
vc3 s3 0 pulse(0 {vdd} {3*ui+20p} {tr} {tr} {tck/2-tr} {tck})
rc0 s0 t0 100
rc1 s1 t1 100
rc2 s2 t2 100
rc3 s3 t3 100
xbc0 vss vdd t0 ck0 BUFx4_ASAP7_75t_L
xbc1 vss vdd t1 ck90 BUFx4_ASAP7_75t_L
xbc2 vss vdd t2 ck180 BUFx4_ASAP7_75t_L
xbc3 vss vdd t3 ck270 BUFx4_ASAP7_75t_L
xclk ck0 ck90 ck180 ck270 q0 q1 q2 q3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd vss clkbuf
* the quarter phases also clock 22 retime flops in the lane: 4 fins each on q_k ... stand-in load
cq0 q0 0 {2f*cscale}
cq1 q1 0 {2f*cscale}
cq2 q2 0 {2f*cscale}
cq3 q3 0 {2f*cscale}
* the other three mux41 instances on p_k, pb_k: 3 x 4 gate fins (0.7 fF)
cp0 p0 0 {0.7f*cscale}
cp1 p1 0 {0.7f*cscale}
cp2 p2 0 {0.7f*cscale}
cp3 p3 0 {0.7f*cscale}
cpb0 pb0 0 {0.7f*cscale}
cpb1 pb1 0 {0.7f*cscale}
cpb2 pb2 0 {0.7f*cscale}
cpb3 pb3 0 {0.7f*cscale}
* lanes 1, 0, 1, 0
vhi hi 0 {vdd}
vlo lo 0 0
rd0 hi e0 100
rd1 lo e1 100
rd2 hi e2 100
rd3 lo e3 100
xbd0 vss vdd e0 d0 BUFx2_ASAP7_75t_L
xbd1 vss vdd e1 d1 BUFx2_ASAP7_75t_L
xbd2 vss vdd e2 d2 BUFx2_ASAP7_75t_L
xbd3 vss vdd e3 d3 BUFx2_ASAP7_75t_L
xdut d0 d1 d2 d3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 q qb vdd vss mux41
cq q 0 {5f*cscale}
cqb qb 0 {5f*cscale}
* wire loads of the port nets
Cw_d0 d0 vss {0.15f*cscale*wscale}
Cw_d1 d1 vss {0.15f*cscale*wscale}
Cw_d2 d2 vss {0.15f*cscale*wscale}
Cw_d3 d3 vss {0.15f*cscale*wscale}
Cw_p0 p0 vss {0.15f*cscale*wscale}
Cw_p1 p1 vss {0.15f*cscale*wscale}
Cw_p2 p2 vss {0.15f*cscale*wscale}
Cw_p3 p3 vss {0.15f*cscale*wscale}
Cw_pb0 pb0 vss {0.15f*cscale*wscale}
Cw_pb1 pb1 vss {0.15f*cscale*wscale}
Cw_pb2 pb2 vss {0.15f*cscale*wscale}
Cw_pb3 pb3 vss {0.15f*cscale*wscale}
Cw_q0 q0 vss {0.15f*cscale*wscale}
Cw_q1 q1 vss {0.15f*cscale*wscale}
Cw_q2 q2 vss {0.15f*cscale*wscale}
Cw_q3 q3 vss {0.15f*cscale*wscale}
* 1 ps largest step: at 2 ps the UI widths move by 0.2 ps
.tran 0.5p 1700p 0 1p uic
.control
run
let vh = 0.5*v(vdd)[0]
let v2 = 0.2*v(vdd)[0]
let v8 = 0.8*v(vdd)[0]
let ui = 78.125e-12
* select pulses of the fifth period (p0 rises ~1.28 ns), each q and qb crossing counted from its p_k
meas tran tp0 when v(p0)=$&vh rise=1 td=1240p
meas tran tp1 when v(p1)=$&vh rise=1 td=$&tp0
meas tran tp2 when v(p2)=$&vh rise=1 td=$&tp1
meas tran tp3 when v(p3)=$&vh rise=1 td=$&tp2
meas tran tp4 when v(p0)=$&vh rise=1 td=$&tp3
meas tran tq0 when v(q)=$&vh rise=1 td=$&tp0
meas tran tq1 when v(q)=$&vh fall=1 td=$&tp1
meas tran tq2 when v(q)=$&vh rise=1 td=$&tp2
meas tran tq3 when v(q)=$&vh fall=1 td=$&tp3
meas tran tq4 when v(q)=$&vh rise=1 td=$&tp4
meas tran tb0 when v(qb)=$&vh fall=1 td=$&tp0
meas tran tb1 when v(qb)=$&vh rise=1 td=$&tp1
meas tran tb2 when v(qb)=$&vh fall=1 td=$&tp2
meas tran tb3 when v(qb)=$&vh rise=1 td=$&tp3
meas tran eqr trig v(q) val=$&v2 rise=1 td=$&tp0 targ v(q) val=$&v8 rise=1 td=$&tp0
meas tran eqf trig v(q) val=$&v8 fall=1 td=$&tp1 targ v(q) val=$&v2 fall=1 td=$&tp1
meas tran ebr trig v(qb) val=$&v2 rise=1 td=$&tp1 targ v(qb) val=$&v8 rise=1 td=$&tp1
meas tran ebf trig v(qb) val=$&v8 fall=1 td=$&tp0 targ v(qb) val=$&v2 fall=1 td=$&tp0
let e = vector(4)
let e[0] = eqr
let e[1] = eqf
let e[2] = ebr
let e[3] = ebf
let mux41_edge_ps = 1e12*vecmax(e)
let dl = vector(4)
let dl[0] = tq0-tp0
let dl[1] = tq1-tp1
let dl[2] = tq2-tp2
let dl[3] = tq3-tp3
let mux41_delay_ps = 1e12*mean(dl)
let mux41_delay_spread_ps = 1e12*(vecmax(dl)-vecmin(dl))
let uiw = vector(4)
let uiw[0] = tq1-tq0
let uiw[1] = tq2-tq1
let uiw[2] = tq3-tq2
let uiw[3] = tq4-tq3
let mux41_ui_err_ps = 1e12*vecmax(abs(uiw-ui))
let mux41_duty_err_pct = 100*(uiw[0]+uiw[2])/(tq4-tq0)-50
let sk = vector(4)
let sk[0] = tq0-tb0
let sk[1] = tq1-tb1
let sk[2] = tq2-tb2
let sk[3] = tq3-tb3
let mux41_skew_ps = 1e12*vecmax(abs(sk))
let clk_period_ps = 1e12*(tp4-tp0)
print mux41_edge_ps mux41_delay_ps mux41_delay_spread_ps mux41_ui_err_ps mux41_duty_err_pct mux41_skew_ps clk_period_ps
.endc
.end
