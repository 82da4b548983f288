* rreg_step: load step on the predriver rails, swing code 8 (V_s = 0.2958 V, ib_r = 59.2 uA).
* The predrivers take ~1 mA from each rail in data mode and ~0 with static symbols or idle; this bench steps
* each rail's load from 0 to 1 mA with 10 ps edges at 100 ns (data resumes), holds it 300 ns, and releases it at
* 400 ns (data stops); the run ends 300 ns later. The rails start at the DC operating point with en high (loops settled).
* Prints per rail: the largest drop after the step (drop_vrn_mv, drop_vrp_mv), the largest rise after the
* release (rise_vrn_mv, rise_vrp_mv), and the rail's error 300 ns after the step (err300_vrn_mv, err300_vrp_mv),
* all against the rail's value before the step.
* Sources: ib_r from a bench current source with 10 MOhm in parallel; V_s from a bench source through 1 Ohm;
* en through 1 kOhm. rdy drives one logic input (a 1-fin inverter; with the kit's INVx1 and its parasitic
* nets on rdy and en the run stalls after the step).
.include header.spice
.include cells.spice
.param wscale=1
* error control down to the 0.15 fF nets: with the default chgtol one step spans a switching gate
* and Newton diverges (doc/failures.md)
.option method=gear abstol=1e-12 chgtol=1e-19 trtol=1
vdd vdd 0 {vdd}
vss vss 0 0
ven enx 0 {vdd}
Ren enx en 1k
Cw_en en vss {0.15f*cscale*wscale}
Iib vdd ib_r dc 59.15u
Rib vdd ib_r 10Meg
Vvs vsx 0 0.2958
Rvs vsx vs 1
Vref vref 0 0.3
X1 ib_r vref vs en vrn vrp rdy vdd vss rreg
Cw_vrn vrn vss {0.15f*cscale*wscale}
Cw_vrp vrp vss {0.15f*cscale*wscale}
Cw_rdy rdy vss {0.15f*cscale*wscale}
Nrl_p rdyb rdy vdd vdd pmos_lvt l=20n nfin=1
Nrl_n rdyb rdy vss vss nmos_lvt l=20n nfin=1
Cw_rdyb rdyb vss {0.15f*cscale*wscale}
* the predrivers' mean data-mode current, 0 -> 1 mA in 10 ps and back
Iln vrn 0 pwl(0 0 100n 0 100.01n 1m 400n 1m 400.01n 0)
Ilp vrp 0 pwl(0 0 100n 0 100.01n 1m 400n 1m 400.01n 0)
.tran 20p 700n 0 20p
.control
run
meas tran vrn0 avg v(vrn) from=90n to=100n
meas tran vrp0 avg v(vrp) from=90n to=100n
meas tran vrnmin min v(vrn) from=100n to=400n
meas tran vrpmin min v(vrp) from=100n to=400n
meas tran vrnmax max v(vrn) from=400n to=700n
meas tran vrpmax max v(vrp) from=400n to=700n
meas tran vrn300 avg v(vrn) from=390n to=400n
meas tran vrp300 avg v(vrp) from=390n to=400n
let drop_vrn_mv = 1000*(vrn0-vrnmin)
let drop_vrp_mv = 1000*(vrp0-vrpmin)
let rise_vrn_mv = 1000*(vrnmax-vrn0)
let rise_vrp_mv = 1000*(vrpmax-vrp0)
let err300_vrn_mv = 1000*(vrn300-vrn0)
let err300_vrp_mv = 1000*(vrp300-vrp0)
print drop_vrn_mv drop_vrp_mv rise_vrn_mv rise_vrp_mv err300_vrn_mv err300_vrp_mv
.endc
.end
