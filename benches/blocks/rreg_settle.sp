* rreg_settle: start-up from en, swing code 8 (V_s = 0.2958 V and ib_r = 59.2 uA already there, as sreg gives
* them once its own rdy is up). en rises at 200 ns (20 ps edge, through 1 kOhm); the run lasts 6 us at a coarse
* time step (<= 1 ns). Prints the time from en to rdy (t_rdy_us; the budget is <= 5 us for the regulators, doc/architecture.md),
* the time from en until each rail stays within 2 mV of its final value (t_set_vrn_us, t_set_vrp_us, read as
* the last time |rail - final| falls through 2 mV), and the rails at the end (vrn_end, vrp_end; compare rreg_dc.sp).
* Rails loaded by the idle predrivers (no load); rdy into a 1-fin inverter.
* error control down to the 0.15 fF nets: with the default chgtol one step spans a switching gate
* and Newton diverges (doc/failures.md)
.include header.spice
.include cells.spice
.param wscale=1
.option method=gear abstol=1e-12 chgtol=1e-19 trtol=1
vdd vdd 0 {vdd}
vss vss 0 0
ven enx 0 pwl(0 0 200n 0 200.02n {vdd})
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
.tran 1n 6u 0 1n
.control
run
meas tran vrn_end avg v(vrn) from=5.5u to=6u
meas tran vrp_end avg v(vrp) from=5.5u to=6u
meas tran t_rdy when v(rdy)={vdd/2} rise=last
let en_err = abs(v(vrn) - vrn_end)
let ep_err = abs(v(vrp) - vrp_end)
meas tran tn when en_err=0.002 fall=last
meas tran tp when ep_err=0.002 fall=last
let t_rdy_us = (t_rdy - 200n)/1u
let t_set_vrn_us = (tn - 200n)/1u
let t_set_vrp_us = (tp - 200n)/1u
print t_rdy_us t_set_vrn_us t_set_vrp_us vrn_end vrp_end
.endc
.end
