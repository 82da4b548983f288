* datapath_gates: delay table of the data path's gates on ASAP7 LVT (l = 20 nm, equal N and P fins):
* inverter (INV) and clocked inverter (CI, data on the inner stack devices, enable always on) of
* 1, 2 and 4 fins, each driving 1 fF (a flop or mux input plus wire) and 5 fF (the predriver input).
* Input edge: a 200 ps square wave through 100 Ohm into a kit BUFx2 (real edge, ~10 ps).
* Prints t_<gate><fins>_<load>f_ps (mean of rise and fall 50 % delay) and tr_..._ps (20-80 % output edge,
* mean of rise and fall), and the gate input capacitance cin_ff of one fin (N+P) from the charge it takes.
.include header.spice
.include cells.spice
.param wscale=1
* SPARSE fails the operating point of small kit-cell decks at ss_cold (doc/failures.md); abstol 100 pA solves it
.option abstol=1e-10
vdd vdd 0 {vdd}
vss vss 0 0
vsrc src 0 pulse(0 {vdd} 20p 10p 10p 190p 400p)
rsrc src s1 100
.subckt tinv a y vdd vss n=1
N1 y a vdd vdd pmos_lvt l=20n nfin={n}
N2 y a vss vss nmos_lvt l=20n nfin={n}
.ends
.subckt tci a y vdd vss n=1
* enable devices on the rails (always on in this table), data devices next to the output
N1 x1 vss vdd vdd pmos_lvt l=20n nfin={n}
N2 y a x1 vdd pmos_lvt l=20n nfin={n}
N3 y a x2 vss nmos_lvt l=20n nfin={n}
N4 x2 vdd vss vss nmos_lvt l=20n nfin={n}
.ends
.param cl1=1f cl5=5f
* one kit buffer per gate under test, so each sees the same input edge
xb1 vss vdd s1 a1 BUFx2_ASAP7_75t_L
xb2 vss vdd s1 a2 BUFx2_ASAP7_75t_L
xb3 vss vdd s1 a3 BUFx2_ASAP7_75t_L
xb4 vss vdd s1 a4 BUFx2_ASAP7_75t_L
xb5 vss vdd s1 a5 BUFx2_ASAP7_75t_L
xb6 vss vdd s1 a6 BUFx2_ASAP7_75t_L
xb7 vss vdd s1 a7 BUFx2_ASAP7_75t_L
xb8 vss vdd s1 a8 BUFx2_ASAP7_75t_L
xb9 vss vdd s1 a9 BUFx2_ASAP7_75t_L
xb10 vss vdd s1 a10 BUFx2_ASAP7_75t_L
xi1 a1 y1 vdd vss tinv n=1
c1 y1 0 {cl1*cscale}
xi2 a2 y2 vdd vss tinv n=2
c2 y2 0 {cl1*cscale}
xi3 a3 y3 vdd vss tinv n=2
c3 y3 0 {cl5*cscale}
xi4 a4 y4 vdd vss tinv n=4
c4 y4 0 {cl5*cscale}
xi5 a5 y5 vdd vss tci n=1
c5 y5 0 {cl1*cscale}
xi6 a6 y6 vdd vss tci n=2
c6 y6 0 {cl1*cscale}
xi7 a7 y7 vdd vss tci n=2
c7 y7 0 {cl5*cscale}
xi8 a8 y8 vdd vss tci n=4
c8 y8 0 {cl5*cscale}
xi9 a9 y9 vdd vss tinv n=6
c9 y9 0 {cl5*cscale}
* input capacitance: a 1-fin inverter's gate (N+P) on node a10; the charge from its buffer's supply is not
* separable, so a 0 V source in series measures the gate current
vprb a10 g10 0
xi10 g10 y10 vdd vss tinv n=1
c10 y10 0 {cl1*cscale}
.tran 1p 420p
.meas tran tr1 trig v(a1) val={vdd/2} rise=1 targ v(y1) val={vdd/2} fall=1
.meas tran tf1 trig v(a1) val={vdd/2} fall=1 targ v(y1) val={vdd/2} rise=1
.meas tran tr2 trig v(a2) val={vdd/2} rise=1 targ v(y2) val={vdd/2} fall=1
.meas tran tf2 trig v(a2) val={vdd/2} fall=1 targ v(y2) val={vdd/2} rise=1
.meas tran tr3 trig v(a3) val={vdd/2} rise=1 targ v(y3) val={vdd/2} fall=1
.meas tran tf3 trig v(a3) val={vdd/2} fall=1 targ v(y3) val={vdd/2} rise=1
.meas tran tr4 trig v(a4) val={vdd/2} rise=1 targ v(y4) val={vdd/2} fall=1
.meas tran tf4 trig v(a4) val={vdd/2} fall=1 targ v(y4) val={vdd/2} rise=1
.meas tran tr5 trig v(a5) val={vdd/2} rise=1 targ v(y5) val={vdd/2} fall=1
.meas tran tf5 trig v(a5) val={vdd/2} fall=1 targ v(y5) val={vdd/2} rise=1
.meas tran tr6 trig v(a6) val={vdd/2} rise=1 targ v(y6) val={vdd/2} fall=1
.meas tran tf6 trig v(a6) val={vdd/2} fall=1 targ v(y6) val={vdd/2} rise=1
.meas tran tr7 trig v(a7) val={vdd/2} rise=1 targ v(y7) val={vdd/2} fall=1
.meas tran tf7 trig v(a7) val={vdd/2} fall=1 targ v(y7) val={vdd/2} rise=1
.meas tran tr8 trig v(a8) val={vdd/2} rise=1 targ v(y8) val={vdd/2} fall=1
.meas tran tf8 trig v(a8) val={vdd/2} fall=1 targ v(y8) val={vdd/2} rise=1
.meas tran tr9 trig v(a9) val={vdd/2} rise=1 targ v(y9) val={vdd/2} fall=1
.meas tran tf9 trig v(a9) val={vdd/2} fall=1 targ v(y9) val={vdd/2} rise=1
.meas tran e3f trig v(y3) val={0.8*vdd} fall=1 targ v(y3) val={0.2*vdd} fall=1
.meas tran e3r trig v(y3) val={0.2*vdd} rise=1 targ v(y3) val={0.8*vdd} rise=1
.meas tran e4f trig v(y4) val={0.8*vdd} fall=1 targ v(y4) val={0.2*vdd} fall=1
.meas tran e4r trig v(y4) val={0.2*vdd} rise=1 targ v(y4) val={0.8*vdd} rise=1
.meas tran e7f trig v(y7) val={0.8*vdd} fall=1 targ v(y7) val={0.2*vdd} fall=1
.meas tran e7r trig v(y7) val={0.2*vdd} rise=1 targ v(y7) val={0.8*vdd} rise=1
.meas tran e8f trig v(y8) val={0.8*vdd} fall=1 targ v(y8) val={0.2*vdd} fall=1
.meas tran e8r trig v(y8) val={0.2*vdd} rise=1 targ v(y8) val={0.8*vdd} rise=1
.meas tran e9f trig v(y9) val={0.8*vdd} fall=1 targ v(y9) val={0.2*vdd} fall=1
.meas tran e9r trig v(y9) val={0.2*vdd} rise=1 targ v(y9) val={0.8*vdd} rise=1
.meas tran qin integ i(vprb) from=20p to=200p
.meas tran t_inv1_1f_ps param='0.5e12*(tr1+tf1)'
.meas tran t_inv2_1f_ps param='0.5e12*(tr2+tf2)'
.meas tran t_inv2_5f_ps param='0.5e12*(tr3+tf3)'
.meas tran t_inv4_5f_ps param='0.5e12*(tr4+tf4)'
.meas tran t_inv6_5f_ps param='0.5e12*(tr9+tf9)'
.meas tran t_ci1_1f_ps param='0.5e12*(tr5+tf5)'
.meas tran t_ci2_1f_ps param='0.5e12*(tr6+tf6)'
.meas tran t_ci2_5f_ps param='0.5e12*(tr7+tf7)'
.meas tran t_ci4_5f_ps param='0.5e12*(tr8+tf8)'
.meas tran tr_inv2_5f_ps param='0.5e12*(e3f+e3r)'
.meas tran tr_inv4_5f_ps param='0.5e12*(e4f+e4r)'
.meas tran tr_inv6_5f_ps param='0.5e12*(e9f+e9r)'
.meas tran tr_ci2_5f_ps param='0.5e12*(e7f+e7r)'
.meas tran tr_ci4_5f_ps param='0.5e12*(e8f+e8r)'
.meas tran cin1_ff param='1e15*qin/vdd'
.control
run
.endc
.end
