* smoke test of the runner: one kit inverter driving 1 fF
.include header.spice
.include cells.spice
.param wscale=1
vdd vdd 0 {vdd}
vss vss 0 0
vin a 0 pulse(0 {vdd} 10p 10p 10p 100p 200p)
xi vss vdd a y INVx1_ASAP7_75t_L
c1 y 0 1f
.tran 0.5p 400p
.meas tran tpd_ps trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.control
run
.endc
.end
