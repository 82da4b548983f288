* clkbuf_char: delay and edge table of hand-written LVT inverters (N = P fins, l = 20 nm) against load, at
* any corner, for sizing the clock blocks (clkbuf, clkdiv) where doc/tables/ has the typical corner only.
* Each inverter of n = 1, 2, 3, 4, 6 fins drives c = 1, 2, 4, 8, 12 fF; its input edge comes from a kit
* INVx2 fed by a 15 ps PULSE through 100 Ohm. Prints tpd_ps_nNcC (mean of the two 50 % delays),
* slew_ps_nNcC (mean of the two 20-80 % edges), the per-edge tr_/tf_/sr_/sf_ in seconds, and
* cg_ff_per_fin (gate charge of a 10+10-fin inverter taken from an ideal bench ramp, per fin).
* Read-off used in the clock blocks: 20-80 % edge ~ 13.7 ps x C[fF] / n at tt, ~ 20 ps x C / n at ss_hot
* (slowest), ~ 16.5 ps x C / n at ss_cold, ~ 9.6 ps x C / n at ff_cold.
.include header.spice
.include cells.spice
.param wscale=1
vdd vdd 0 {vdd}
vss vss 0 0
* stimulus: 15 ps edges through 100 Ohm into a kit INVx2 per instance, so each device under test sees a real edge
vin src 0 pulse(0 {vdd} 20p 15p 15p 500p 1040p)
rin src a 100
xd_n1c1 vss vdd a in_n1c1 INVx2_ASAP7_75t_L
Np_n1c1 out_n1c1 in_n1c1 vdd vdd pmos_lvt l=20n nfin=1
Nn_n1c1 out_n1c1 in_n1c1 vss vss nmos_lvt l=20n nfin=1
cl_n1c1 out_n1c1 0 1f
xd_n1c2 vss vdd a in_n1c2 INVx2_ASAP7_75t_L
Np_n1c2 out_n1c2 in_n1c2 vdd vdd pmos_lvt l=20n nfin=1
Nn_n1c2 out_n1c2 in_n1c2 vss vss nmos_lvt l=20n nfin=1
cl_n1c2 out_n1c2 0 2f
xd_n1c4 vss vdd a in_n1c4 INVx2_ASAP7_75t_L
Np_n1c4 out_n1c4 in_n1c4 vdd vdd pmos_lvt l=20n nfin=1
Nn_n1c4 out_n1c4 in_n1c4 vss vss nmos_lvt l=20n nfin=1
cl_n1c4 out_n1c4 0 4f
xd_n1c8 vss vdd a in_n1c8 INVx2_ASAP7_75t_L
Np_n1c8 out_n1c8 in_n1c8 vdd vdd pmos_lvt l=20n nfin=1
Nn_n1c8 out_n1c8 in_n1c8 vss vss nmos_lvt l=20n nfin=1
cl_n1c8 out_n1c8 0 8f
xd_n1c12 vss vdd a in_n1c12 INVx2_ASAP7_75t_L
Np_n1c12 out_n1c12 in_n1c12 vdd vdd pmos_lvt l=20n nfin=1
Nn_n1c12 out_n1c12 in_n1c12 vss vss nmos_lvt l=20n nfin=1
cl_n1c12 out_n1c12 0 12f
xd_n2c1 vss vdd a in_n2c1 INVx2_ASAP7_75t_L
Np_n2c1 out_n2c1 in_n2c1 vdd vdd pmos_lvt l=20n nfin=2
Nn_n2c1 out_n2c1 in_n2c1 vss vss nmos_lvt l=20n nfin=2
cl_n2c1 out_n2c1 0 1f
xd_n2c2 vss vdd a in_n2c2 INVx2_ASAP7_75t_L
Np_n2c2 out_n2c2 in_n2c2 vdd vdd pmos_lvt l=20n nfin=2
Nn_n2c2 out_n2c2 in_n2c2 vss vss nmos_lvt l=20n nfin=2
cl_n2c2 out_n2c2 0 2f
xd_n2c4 vss vdd a in_n2c4 INVx2_ASAP7_75t_L
Np_n2c4 out_n2c4 in_n2c4 vdd vdd pmos_lvt l=20n nfin=2
Nn_n2c4 out_n2c4 in_n2c4 vss vss nmos_lvt l=20n nfin=2
cl_n2c4 out_n2c4 0 4f
xd_n2c8 vss vdd a in_n2c8 INVx2_ASAP7_75t_L
Np_n2c8 out_n2c8 in_n2c8 vdd vdd pmos_lvt l=20n nfin=2
Nn_n2c8 out_n2c8 in_n2c8 vss vss nmos_lvt l=20n nfin=2
cl_n2c8 out_n2c8 0 8f
xd_n2c12 vss vdd a in_n2c12 INVx2_ASAP7_75t_L
Np_n2c12 out_n2c12 in_n2c12 vdd vdd pmos_lvt l=20n nfin=2
Nn_n2c12 out_n2c12 in_n2c12 vss vss nmos_lvt l=20n nfin=2
cl_n2c12 out_n2c12 0 12f
xd_n3c1 vss vdd a in_n3c1 INVx2_ASAP7_75t_L
Np_n3c1 out_n3c1 in_n3c1 vdd vdd pmos_lvt l=20n nfin=3
Nn_n3c1 out_n3c1 in_n3c1 vss vss nmos_lvt l=20n nfin=3
cl_n3c1 out_n3c1 0 1f
xd_n3c2 vss vdd a in_n3c2 INVx2_ASAP7_75t_L
Np_n3c2 out_n3c2 in_n3c2 vdd vdd pmos_lvt l=20n nfin=3
Nn_n3c2 out_n3c2 in_n3c2 vss vss nmos_lvt l=20n nfin=3
cl_n3c2 out_n3c2 0 2f
xd_n3c4 vss vdd a in_n3c4 INVx2_ASAP7_75t_L
Np_n3c4 out_n3c4 in_n3c4 vdd vdd pmos_lvt l=20n nfin=3
Nn_n3c4 out_n3c4 in_n3c4 vss vss nmos_lvt l=20n nfin=3
cl_n3c4 out_n3c4 0 4f
xd_n3c8 vss vdd a in_n3c8 INVx2_ASAP7_75t_L
Np_n3c8 out_n3c8 in_n3c8 vdd vdd pmos_lvt l=20n nfin=3
Nn_n3c8 out_n3c8 in_n3c8 vss vss nmos_lvt l=20n nfin=3
cl_n3c8 out_n3c8 0 8f
xd_n3c12 vss vdd a in_n3c12 INVx2_ASAP7_75t_L
Np_n3c12 out_n3c12 in_n3c12 vdd vdd pmos_lvt l=20n nfin=3
Nn_n3c12 out_n3c12 in_n3c12 vss vss nmos_lvt l=20n nfin=3
cl_n3c12 out_n3c12 0 12f
xd_n4c1 vss vdd a in_n4c1 INVx2_ASAP7_75t_L
Np_n4c1 out_n4c1 in_n4c1 vdd vdd pmos_lvt l=20n nfin=4
Nn_n4c1 out_n4c1 in_n4c1 vss vss nmos_lvt l=20n nfin=4
cl_n4c1 out_n4c1 0 1f
xd_n4c2 vss vdd a in_n4c2 INVx2_ASAP7_75t_L
Np_n4c2 out_n4c2 in_n4c2 vdd vdd pmos_lvt l=20n nfin=4
Nn_n4c2 out_n4c2 in_n4c2 vss vss nmos_lvt l=20n nfin=4
cl_n4c2 out_n4c2 0 2f
xd_n4c4 vss vdd a in_n4c4 INVx2_ASAP7_75t_L
Np_n4c4 out_n4c4 in_n4c4 vdd vdd pmos_lvt l=20n nfin=4
Nn_n4c4 out_n4c4 in_n4c4 vss vss nmos_lvt l=20n nfin=4
cl_n4c4 out_n4c4 0 4f
xd_n4c8 vss vdd a in_n4c8 INVx2_ASAP7_75t_L
Np_n4c8 out_n4c8 in_n4c8 vdd vdd pmos_lvt l=20n nfin=4
Nn_n4c8 out_n4c8 in_n4c8 vss vss nmos_lvt l=20n nfin=4
cl_n4c8 out_n4c8 0 8f
xd_n4c12 vss vdd a in_n4c12 INVx2_ASAP7_75t_L
Np_n4c12 out_n4c12 in_n4c12 vdd vdd pmos_lvt l=20n nfin=4
Nn_n4c12 out_n4c12 in_n4c12 vss vss nmos_lvt l=20n nfin=4
cl_n4c12 out_n4c12 0 12f
xd_n6c1 vss vdd a in_n6c1 INVx2_ASAP7_75t_L
Np_n6c1 out_n6c1 in_n6c1 vdd vdd pmos_lvt l=20n nfin=6
Nn_n6c1 out_n6c1 in_n6c1 vss vss nmos_lvt l=20n nfin=6
cl_n6c1 out_n6c1 0 1f
xd_n6c2 vss vdd a in_n6c2 INVx2_ASAP7_75t_L
Np_n6c2 out_n6c2 in_n6c2 vdd vdd pmos_lvt l=20n nfin=6
Nn_n6c2 out_n6c2 in_n6c2 vss vss nmos_lvt l=20n nfin=6
cl_n6c2 out_n6c2 0 2f
xd_n6c4 vss vdd a in_n6c4 INVx2_ASAP7_75t_L
Np_n6c4 out_n6c4 in_n6c4 vdd vdd pmos_lvt l=20n nfin=6
Nn_n6c4 out_n6c4 in_n6c4 vss vss nmos_lvt l=20n nfin=6
cl_n6c4 out_n6c4 0 4f
xd_n6c8 vss vdd a in_n6c8 INVx2_ASAP7_75t_L
Np_n6c8 out_n6c8 in_n6c8 vdd vdd pmos_lvt l=20n nfin=6
Nn_n6c8 out_n6c8 in_n6c8 vss vss nmos_lvt l=20n nfin=6
cl_n6c8 out_n6c8 0 8f
xd_n6c12 vss vdd a in_n6c12 INVx2_ASAP7_75t_L
Np_n6c12 out_n6c12 in_n6c12 vdd vdd pmos_lvt l=20n nfin=6
Nn_n6c12 out_n6c12 in_n6c12 vss vss nmos_lvt l=20n nfin=6
cl_n6c12 out_n6c12 0 12f
* gate capacitance of an inverter of 10+10 fins: charge drawn from an ideal ramp (bench only)
vg g 0 pwl(0 0 600p 0 700p {vdd})
Npg og g vdd vdd pmos_lvt l=20n nfin=10
Nng og g vss vss nmos_lvt l=20n nfin=10
.tran 0.5p 1060p
.meas tran qgate integ i(vg) from=550p to=750p
.meas tran cg_ff_per_fin param='-qgate/vdd/20*1e15'
.meas tran tr_n1c1 trig v(in_n1c1) val={vdd/2} fall=1 targ v(out_n1c1) val={vdd/2} rise=1
.meas tran tf_n1c1 trig v(in_n1c1) val={vdd/2} rise=1 targ v(out_n1c1) val={vdd/2} fall=1
.meas tran sr_n1c1 trig v(out_n1c1) val={0.2*vdd} rise=1 targ v(out_n1c1) val={0.8*vdd} rise=1
.meas tran sf_n1c1 trig v(out_n1c1) val={0.8*vdd} fall=1 targ v(out_n1c1) val={0.2*vdd} fall=1
.meas tran tpd_ps_n1c1 param='(tr_n1c1+tf_n1c1)/2*1e12'
.meas tran slew_ps_n1c1 param='(sr_n1c1+sf_n1c1)/2*1e12'
.meas tran tr_n1c2 trig v(in_n1c2) val={vdd/2} fall=1 targ v(out_n1c2) val={vdd/2} rise=1
.meas tran tf_n1c2 trig v(in_n1c2) val={vdd/2} rise=1 targ v(out_n1c2) val={vdd/2} fall=1
.meas tran sr_n1c2 trig v(out_n1c2) val={0.2*vdd} rise=1 targ v(out_n1c2) val={0.8*vdd} rise=1
.meas tran sf_n1c2 trig v(out_n1c2) val={0.8*vdd} fall=1 targ v(out_n1c2) val={0.2*vdd} fall=1
.meas tran tpd_ps_n1c2 param='(tr_n1c2+tf_n1c2)/2*1e12'
.meas tran slew_ps_n1c2 param='(sr_n1c2+sf_n1c2)/2*1e12'
.meas tran tr_n1c4 trig v(in_n1c4) val={vdd/2} fall=1 targ v(out_n1c4) val={vdd/2} rise=1
.meas tran tf_n1c4 trig v(in_n1c4) val={vdd/2} rise=1 targ v(out_n1c4) val={vdd/2} fall=1
.meas tran sr_n1c4 trig v(out_n1c4) val={0.2*vdd} rise=1 targ v(out_n1c4) val={0.8*vdd} rise=1
.meas tran sf_n1c4 trig v(out_n1c4) val={0.8*vdd} fall=1 targ v(out_n1c4) val={0.2*vdd} fall=1
.meas tran tpd_ps_n1c4 param='(tr_n1c4+tf_n1c4)/2*1e12'
.meas tran slew_ps_n1c4 param='(sr_n1c4+sf_n1c4)/2*1e12'
.meas tran tr_n1c8 trig v(in_n1c8) val={vdd/2} fall=1 targ v(out_n1c8) val={vdd/2} rise=1
.meas tran tf_n1c8 trig v(in_n1c8) val={vdd/2} rise=1 targ v(out_n1c8) val={vdd/2} fall=1
.meas tran sr_n1c8 trig v(out_n1c8) val={0.2*vdd} rise=1 targ v(out_n1c8) val={0.8*vdd} rise=1
.meas tran sf_n1c8 trig v(out_n1c8) val={0.8*vdd} fall=1 targ v(out_n1c8) val={0.2*vdd} fall=1
.meas tran tpd_ps_n1c8 param='(tr_n1c8+tf_n1c8)/2*1e12'
.meas tran slew_ps_n1c8 param='(sr_n1c8+sf_n1c8)/2*1e12'
.meas tran tr_n1c12 trig v(in_n1c12) val={vdd/2} fall=1 targ v(out_n1c12) val={vdd/2} rise=1
.meas tran tf_n1c12 trig v(in_n1c12) val={vdd/2} rise=1 targ v(out_n1c12) val={vdd/2} fall=1
.meas tran sr_n1c12 trig v(out_n1c12) val={0.2*vdd} rise=1 targ v(out_n1c12) val={0.8*vdd} rise=1
.meas tran sf_n1c12 trig v(out_n1c12) val={0.8*vdd} fall=1 targ v(out_n1c12) val={0.2*vdd} fall=1
.meas tran tpd_ps_n1c12 param='(tr_n1c12+tf_n1c12)/2*1e12'
.meas tran slew_ps_n1c12 param='(sr_n1c12+sf_n1c12)/2*1e12'
.meas tran tr_n2c1 trig v(in_n2c1) val={vdd/2} fall=1 targ v(out_n2c1) val={vdd/2} rise=1
.meas tran tf_n2c1 trig v(in_n2c1) val={vdd/2} rise=1 targ v(out_n2c1) val={vdd/2} fall=1
.meas tran sr_n2c1 trig v(out_n2c1) val={0.2*vdd} rise=1 targ v(out_n2c1) val={0.8*vdd} rise=1
.meas tran sf_n2c1 trig v(out_n2c1) val={0.8*vdd} fall=1 targ v(out_n2c1) val={0.2*vdd} fall=1
.meas tran tpd_ps_n2c1 param='(tr_n2c1+tf_n2c1)/2*1e12'
.meas tran slew_ps_n2c1 param='(sr_n2c1+sf_n2c1)/2*1e12'
.meas tran tr_n2c2 trig v(in_n2c2) val={vdd/2} fall=1 targ v(out_n2c2) val={vdd/2} rise=1
.meas tran tf_n2c2 trig v(in_n2c2) val={vdd/2} rise=1 targ v(out_n2c2) val={vdd/2} fall=1
.meas tran sr_n2c2 trig v(out_n2c2) val={0.2*vdd} rise=1 targ v(out_n2c2) val={0.8*vdd} rise=1
.meas tran sf_n2c2 trig v(out_n2c2) val={0.8*vdd} fall=1 targ v(out_n2c2) val={0.2*vdd} fall=1
.meas tran tpd_ps_n2c2 param='(tr_n2c2+tf_n2c2)/2*1e12'
.meas tran slew_ps_n2c2 param='(sr_n2c2+sf_n2c2)/2*1e12'
.meas tran tr_n2c4 trig v(in_n2c4) val={vdd/2} fall=1 targ v(out_n2c4) val={vdd/2} rise=1
.meas tran tf_n2c4 trig v(in_n2c4) val={vdd/2} rise=1 targ v(out_n2c4) val={vdd/2} fall=1
.meas tran sr_n2c4 trig v(out_n2c4) val={0.2*vdd} rise=1 targ v(out_n2c4) val={0.8*vdd} rise=1
.meas tran sf_n2c4 trig v(out_n2c4) val={0.8*vdd} fall=1 targ v(out_n2c4) val={0.2*vdd} fall=1
.meas tran tpd_ps_n2c4 param='(tr_n2c4+tf_n2c4)/2*1e12'
.meas tran slew_ps_n2c4 param='(sr_n2c4+sf_n2c4)/2*1e12'
.meas tran tr_n2c8 trig v(in_n2c8) val={vdd/2} fall=1 targ v(out_n2c8) val={vdd/2} rise=1
.meas tran tf_n2c8 trig v(in_n2c8) val={vdd/2} rise=1 targ v(out_n2c8) val={vdd/2} fall=1
.meas tran sr_n2c8 trig v(out_n2c8) val={0.2*vdd} rise=1 targ v(out_n2c8) val={0.8*vdd} rise=1
.meas tran sf_n2c8 trig v(out_n2c8) val={0.8*vdd} fall=1 targ v(out_n2c8) val={0.2*vdd} fall=1
.meas tran tpd_ps_n2c8 param='(tr_n2c8+tf_n2c8)/2*1e12'
.meas tran slew_ps_n2c8 param='(sr_n2c8+sf_n2c8)/2*1e12'
.meas tran tr_n2c12 trig v(in_n2c12) val={vdd/2} fall=1 targ v(out_n2c12) val={vdd/2} rise=1
.meas tran tf_n2c12 trig v(in_n2c12) val={vdd/2} rise=1 targ v(out_n2c12) val={vdd/2} fall=1
.meas tran sr_n2c12 trig v(out_n2c12) val={0.2*vdd} rise=1 targ v(out_n2c12) val={0.8*vdd} rise=1
.meas tran sf_n2c12 trig v(out_n2c12) val={0.8*vdd} fall=1 targ v(out_n2c12) val={0.2*vdd} fall=1
.meas tran tpd_ps_n2c12 param='(tr_n2c12+tf_n2c12)/2*1e12'
.meas tran slew_ps_n2c12 param='(sr_n2c12+sf_n2c12)/2*1e12'
.meas tran tr_n3c1 trig v(in_n3c1) val={vdd/2} fall=1 targ v(out_n3c1) val={vdd/2} rise=1
.meas tran tf_n3c1 trig v(in_n3c1) val={vdd/2} rise=1 targ v(out_n3c1) val={vdd/2} fall=1
.meas tran sr_n3c1 trig v(out_n3c1) val={0.2*vdd} rise=1 targ v(out_n3c1) val={0.8*vdd} rise=1
.meas tran sf_n3c1 trig v(out_n3c1) val={0.8*vdd} fall=1 targ v(out_n3c1) val={0.2*vdd} fall=1
.meas tran tpd_ps_n3c1 param='(tr_n3c1+tf_n3c1)/2*1e12'
.meas tran slew_ps_n3c1 param='(sr_n3c1+sf_n3c1)/2*1e12'
.meas tran tr_n3c2 trig v(in_n3c2) val={vdd/2} fall=1 targ v(out_n3c2) val={vdd/2} rise=1
.meas tran tf_n3c2 trig v(in_n3c2) val={vdd/2} rise=1 targ v(out_n3c2) val={vdd/2} fall=1
.meas tran sr_n3c2 trig v(out_n3c2) val={0.2*vdd} rise=1 targ v(out_n3c2) val={0.8*vdd} rise=1
.meas tran sf_n3c2 trig v(out_n3c2) val={0.8*vdd} fall=1 targ v(out_n3c2) val={0.2*vdd} fall=1
.meas tran tpd_ps_n3c2 param='(tr_n3c2+tf_n3c2)/2*1e12'
.meas tran slew_ps_n3c2 param='(sr_n3c2+sf_n3c2)/2*1e12'
.meas tran tr_n3c4 trig v(in_n3c4) val={vdd/2} fall=1 targ v(out_n3c4) val={vdd/2} rise=1
.meas tran tf_n3c4 trig v(in_n3c4) val={vdd/2} rise=1 targ v(out_n3c4) val={vdd/2} fall=1
.meas tran sr_n3c4 trig v(out_n3c4) val={0.2*vdd} rise=1 targ v(out_n3c4) val={0.8*vdd} rise=1
.meas tran sf_n3c4 trig v(out_n3c4) val={0.8*vdd} fall=1 targ v(out_n3c4) val={0.2*vdd} fall=1
.meas tran tpd_ps_n3c4 param='(tr_n3c4+tf_n3c4)/2*1e12'
.meas tran slew_ps_n3c4 param='(sr_n3c4+sf_n3c4)/2*1e12'
.meas tran tr_n3c8 trig v(in_n3c8) val={vdd/2} fall=1 targ v(out_n3c8) val={vdd/2} rise=1
.meas tran tf_n3c8 trig v(in_n3c8) val={vdd/2} rise=1 targ v(out_n3c8) val={vdd/2} fall=1
.meas tran sr_n3c8 trig v(out_n3c8) val={0.2*vdd} rise=1 targ v(out_n3c8) val={0.8*vdd} rise=1
.meas tran sf_n3c8 trig v(out_n3c8) val={0.8*vdd} fall=1 targ v(out_n3c8) val={0.2*vdd} fall=1
.meas tran tpd_ps_n3c8 param='(tr_n3c8+tf_n3c8)/2*1e12'
.meas tran slew_ps_n3c8 param='(sr_n3c8+sf_n3c8)/2*1e12'
.meas tran tr_n3c12 trig v(in_n3c12) val={vdd/2} fall=1 targ v(out_n3c12) val={vdd/2} rise=1
.meas tran tf_n3c12 trig v(in_n3c12) val={vdd/2} rise=1 targ v(out_n3c12) val={vdd/2} fall=1
.meas tran sr_n3c12 trig v(out_n3c12) val={0.2*vdd} rise=1 targ v(out_n3c12) val={0.8*vdd} rise=1
.meas tran sf_n3c12 trig v(out_n3c12) val={0.8*vdd} fall=1 targ v(out_n3c12) val={0.2*vdd} fall=1
.meas tran tpd_ps_n3c12 param='(tr_n3c12+tf_n3c12)/2*1e12'
.meas tran slew_ps_n3c12 param='(sr_n3c12+sf_n3c12)/2*1e12'
.meas tran tr_n4c1 trig v(in_n4c1) val={vdd/2} fall=1 targ v(out_n4c1) val={vdd/2} rise=1
.meas tran tf_n4c1 trig v(in_n4c1) val={vdd/2} rise=1 targ v(out_n4c1) val={vdd/2} fall=1
.meas tran sr_n4c1 trig v(out_n4c1) val={0.2*vdd} rise=1 targ v(out_n4c1) val={0.8*vdd} rise=1
.meas tran sf_n4c1 trig v(out_n4c1) val={0.8*vdd} fall=1 targ v(out_n4c1) val={0.2*vdd} fall=1
.meas tran tpd_ps_n4c1 param='(tr_n4c1+tf_n4c1)/2*1e12'
.meas tran slew_ps_n4c1 param='(sr_n4c1+sf_n4c1)/2*1e12'
.meas tran tr_n4c2 trig v(in_n4c2) val={vdd/2} fall=1 targ v(out_n4c2) val={vdd/2} rise=1
.meas tran tf_n4c2 trig v(in_n4c2) val={vdd/2} rise=1 targ v(out_n4c2) val={vdd/2} fall=1
.meas tran sr_n4c2 trig v(out_n4c2) val={0.2*vdd} rise=1 targ v(out_n4c2) val={0.8*vdd} rise=1
.meas tran sf_n4c2 trig v(out_n4c2) val={0.8*vdd} fall=1 targ v(out_n4c2) val={0.2*vdd} fall=1
.meas tran tpd_ps_n4c2 param='(tr_n4c2+tf_n4c2)/2*1e12'
.meas tran slew_ps_n4c2 param='(sr_n4c2+sf_n4c2)/2*1e12'
.meas tran tr_n4c4 trig v(in_n4c4) val={vdd/2} fall=1 targ v(out_n4c4) val={vdd/2} rise=1
.meas tran tf_n4c4 trig v(in_n4c4) val={vdd/2} rise=1 targ v(out_n4c4) val={vdd/2} fall=1
.meas tran sr_n4c4 trig v(out_n4c4) val={0.2*vdd} rise=1 targ v(out_n4c4) val={0.8*vdd} rise=1
.meas tran sf_n4c4 trig v(out_n4c4) val={0.8*vdd} fall=1 targ v(out_n4c4) val={0.2*vdd} fall=1
.meas tran tpd_ps_n4c4 param='(tr_n4c4+tf_n4c4)/2*1e12'
.meas tran slew_ps_n4c4 param='(sr_n4c4+sf_n4c4)/2*1e12'
.meas tran tr_n4c8 trig v(in_n4c8) val={vdd/2} fall=1 targ v(out_n4c8) val={vdd/2} rise=1
.meas tran tf_n4c8 trig v(in_n4c8) val={vdd/2} rise=1 targ v(out_n4c8) val={vdd/2} fall=1
.meas tran sr_n4c8 trig v(out_n4c8) val={0.2*vdd} rise=1 targ v(out_n4c8) val={0.8*vdd} rise=1
.meas tran sf_n4c8 trig v(out_n4c8) val={0.8*vdd} fall=1 targ v(out_n4c8) val={0.2*vdd} fall=1
.meas tran tpd_ps_n4c8 param='(tr_n4c8+tf_n4c8)/2*1e12'
.meas tran slew_ps_n4c8 param='(sr_n4c8+sf_n4c8)/2*1e12'
.meas tran tr_n4c12 trig v(in_n4c12) val={vdd/2} fall=1 targ v(out_n4c12) val={vdd/2} rise=1
.meas tran tf_n4c12 trig v(in_n4c12) val={vdd/2} rise=1 targ v(out_n4c12) val={vdd/2} fall=1
.meas tran sr_n4c12 trig v(out_n4c12) val={0.2*vdd} rise=1 targ v(out_n4c12) val={0.8*vdd} rise=1
.meas tran sf_n4c12 trig v(out_n4c12) val={0.8*vdd} fall=1 targ v(out_n4c12) val={0.2*vdd} fall=1
.meas tran tpd_ps_n4c12 param='(tr_n4c12+tf_n4c12)/2*1e12'
.meas tran slew_ps_n4c12 param='(sr_n4c12+sf_n4c12)/2*1e12'
.meas tran tr_n6c1 trig v(in_n6c1) val={vdd/2} fall=1 targ v(out_n6c1) val={vdd/2} rise=1
.meas tran tf_n6c1 trig v(in_n6c1) val={vdd/2} rise=1 targ v(out_n6c1) val={vdd/2} fall=1
.meas tran sr_n6c1 trig v(out_n6c1) val={0.2*vdd} rise=1 targ v(out_n6c1) val={0.8*vdd} rise=1
.meas tran sf_n6c1 trig v(out_n6c1) val={0.8*vdd} fall=1 targ v(out_n6c1) val={0.2*vdd} fall=1
.meas tran tpd_ps_n6c1 param='(tr_n6c1+tf_n6c1)/2*1e12'
.meas tran slew_ps_n6c1 param='(sr_n6c1+sf_n6c1)/2*1e12'
.meas tran tr_n6c2 trig v(in_n6c2) val={vdd/2} fall=1 targ v(out_n6c2) val={vdd/2} rise=1
.meas tran tf_n6c2 trig v(in_n6c2) val={vdd/2} rise=1 targ v(out_n6c2) val={vdd/2} fall=1
.meas tran sr_n6c2 trig v(out_n6c2) val={0.2*vdd} rise=1 targ v(out_n6c2) val={0.8*vdd} rise=1
.meas tran sf_n6c2 trig v(out_n6c2) val={0.8*vdd} fall=1 targ v(out_n6c2) val={0.2*vdd} fall=1
.meas tran tpd_ps_n6c2 param='(tr_n6c2+tf_n6c2)/2*1e12'
.meas tran slew_ps_n6c2 param='(sr_n6c2+sf_n6c2)/2*1e12'
.meas tran tr_n6c4 trig v(in_n6c4) val={vdd/2} fall=1 targ v(out_n6c4) val={vdd/2} rise=1
.meas tran tf_n6c4 trig v(in_n6c4) val={vdd/2} rise=1 targ v(out_n6c4) val={vdd/2} fall=1
.meas tran sr_n6c4 trig v(out_n6c4) val={0.2*vdd} rise=1 targ v(out_n6c4) val={0.8*vdd} rise=1
.meas tran sf_n6c4 trig v(out_n6c4) val={0.8*vdd} fall=1 targ v(out_n6c4) val={0.2*vdd} fall=1
.meas tran tpd_ps_n6c4 param='(tr_n6c4+tf_n6c4)/2*1e12'
.meas tran slew_ps_n6c4 param='(sr_n6c4+sf_n6c4)/2*1e12'
.meas tran tr_n6c8 trig v(in_n6c8) val={vdd/2} fall=1 targ v(out_n6c8) val={vdd/2} rise=1
.meas tran tf_n6c8 trig v(in_n6c8) val={vdd/2} rise=1 targ v(out_n6c8) val={vdd/2} fall=1
.meas tran sr_n6c8 trig v(out_n6c8) val={0.2*vdd} rise=1 targ v(out_n6c8) val={0.8*vdd} rise=1
.meas tran sf_n6c8 trig v(out_n6c8) val={0.8*vdd} fall=1 targ v(out_n6c8) val={0.2*vdd} fall=1
.meas tran tpd_ps_n6c8 param='(tr_n6c8+tf_n6c8)/2*1e12'
.meas tran slew_ps_n6c8 param='(sr_n6c8+sf_n6c8)/2*1e12'
.meas tran tr_n6c12 trig v(in_n6c12) val={vdd/2} fall=1 targ v(out_n6c12) val={vdd/2} rise=1
.meas tran tf_n6c12 trig v(in_n6c12) val={vdd/2} rise=1 targ v(out_n6c12) val={vdd/2} fall=1
.meas tran sr_n6c12 trig v(out_n6c12) val={0.2*vdd} rise=1 targ v(out_n6c12) val={0.8*vdd} rise=1
.meas tran sf_n6c12 trig v(out_n6c12) val={0.8*vdd} fall=1 targ v(out_n6c12) val={0.2*vdd} fall=1
.meas tran tpd_ps_n6c12 param='(tr_n6c12+tf_n6c12)/2*1e12'
.meas tran slew_ps_n6c12 param='(sr_n6c12+sf_n6c12)/2*1e12'
.end
