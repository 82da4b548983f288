* rreg_loop: stability of the two loops on each rail, swing code 8, idle (0 mA) and data-mode (1 mA) rail load.
* Inner loop (amplifier B, pass device, 400 pF bypass): loop gain from the rail's output impedance,
*   T(f) = Z_open(f) / Z_closed(f) - 1, with Z_closed = v(rail) for 1 A AC into the rail and Z_open = the bypass C
*   (read from the block, x cscale) in parallel with the 20 kOhm divider: the passive load the loop sees when it
*   is open. The bypass C dominates Z_open from 10 kHz up, so T is read where it matters (1..500 MHz).
*   Prints the last crossover ui_f_mhz_* (|T| = 1) and the phase margin there ui_pm_deg_* for each rail and load;
*   Z_closed holds both loops, so below ~5 MHz T is the outer loop's, above it the inner loop's.
* Outer loop (amplifier A on C_c): closed-loop response of the rail to V_s, H(f) = v(rail)/v(vs) (1 V AC on V_s):
*   prints its -3 dB frequency uo_f3db_khz_* and its peaking above the low-frequency value uo_peak_db_* (a
*   peaking under 1 dB means a phase margin above ~60 degrees for a second-order loop).
* Sources: ib_r from a bench current source with 10 MOhm in parallel; V_s from a bench source through 1 Ohm;
* en through 1 kOhm; rdy into a 1-fin inverter.
.include header.spice
.include cells.spice
.param wscale=1
.option abstol=1e-10
vdd vdd 0 {vdd}
vss vss 0 0
ven enx 0 {vdd}
Ren enx en 1k
Cw_en en vss {0.15f*cscale*wscale}
Iib vdd ib_r dc 59.15u
Rib vdd ib_r 10Meg
Vvs vsx 0 dc 0.2958 ac 0
Rvs vsx vs 1
Vref vref 0 0.3
X1 ib_r vref vs en vrn vrp rdy vdd vss rreg
Cw_vrn vrn vss {0.15f*cscale*wscale}
Cw_vrp vrp vss {0.15f*cscale*wscale}
Cw_rdy rdy vss {0.15f*cscale*wscale}
Nrl_p rdyb rdy vdd vdd pmos_lvt l=20n nfin=1
Nrl_n rdyb rdy vss vss nmos_lvt l=20n nfin=1
Cw_rdyb rdyb vss {0.15f*cscale*wscale}
Iln vrn 0 dc 0 ac 0
Ilp vrp 0 dc 0 ac 0
.control
let cb = @c.x1.cn_out[capacitance]
let rdiv = @r.x1.rn_d1[resistance] + @r.x1.rn_d2[resistance]
set cbv = "$&cb"
set rdv = "$&rdiv"
* idle: no rail load
  * --- inner loops: 1 A AC out of each rail in turn (the sign of a load) ---
  alter iln acmag = 1
  alter ilp acmag = 0
  ac dec 40 10k 2g
  let t = 1/(j(2*pi*frequency*$cbv) + 1/$rdv)/(-v(vrn)) - 1
  let tm = mag(t)
  let ph = 180 + 180/pi*cph(t)
  meas ac fc when tm=1 fall=last
  meas ac pm find ph at=fc
  let fmhz = fc/1e6
  echo ui_f_mhz_n_idle = $&fmhz
  echo ui_pm_deg_n_idle = $&pm
  alter iln acmag = 0
  alter ilp acmag = 1
  ac dec 40 10k 2g
  let t = 1/(j(2*pi*frequency*$cbv) + 1/$rdv)/(-v(vrp)) - 1
  let tm = mag(t)
  let ph = 180 + 180/pi*cph(t)
  meas ac fc when tm=1 fall=last
  meas ac pm find ph at=fc
  let fmhz = fc/1e6
  echo ui_f_mhz_p_idle = $&fmhz
  echo ui_pm_deg_p_idle = $&pm
  alter ilp acmag = 0
  * --- outer loops: 1 V AC on V_s ---
  alter vvs acmag = 1
  ac dec 40 1k 100meg
  let hnr = mag(v(vrn)/v(vs))/mag(v(vrn)[0]/v(vs)[0])
  let hpr = mag(v(vrp)/v(vs))/mag(v(vrp)[0]/v(vs)[0])
  meas ac f3n when hnr=0.7071 fall=last
  meas ac f3p when hpr=0.7071 fall=last
  meas ac hnmax max hnr
  meas ac hpmax max hpr
  let f3nk = f3n/1e3
  let f3pk = f3p/1e3
  let pkn = 20*log10(hnmax)
  let pkp = 20*log10(hpmax)
  echo uo_f3db_khz_n_idle = $&f3nk
  echo uo_f3db_khz_p_idle = $&f3pk
  echo uo_peak_db_n_idle = $&pkn
  echo uo_peak_db_p_idle = $&pkp
  alter vvs acmag = 0
* data mode: 1 mA from each rail
alter iln dc = 1m
alter ilp dc = 1m
  * --- inner loops: 1 A AC out of each rail in turn (the sign of a load) ---
  alter iln acmag = 1
  alter ilp acmag = 0
  ac dec 40 10k 2g
  let t = 1/(j(2*pi*frequency*$cbv) + 1/$rdv)/(-v(vrn)) - 1
  let tm = mag(t)
  let ph = 180 + 180/pi*cph(t)
  meas ac fc when tm=1 fall=last
  meas ac pm find ph at=fc
  let fmhz = fc/1e6
  echo ui_f_mhz_n_1ma = $&fmhz
  echo ui_pm_deg_n_1ma = $&pm
  alter iln acmag = 0
  alter ilp acmag = 1
  ac dec 40 10k 2g
  let t = 1/(j(2*pi*frequency*$cbv) + 1/$rdv)/(-v(vrp)) - 1
  let tm = mag(t)
  let ph = 180 + 180/pi*cph(t)
  meas ac fc when tm=1 fall=last
  meas ac pm find ph at=fc
  let fmhz = fc/1e6
  echo ui_f_mhz_p_1ma = $&fmhz
  echo ui_pm_deg_p_1ma = $&pm
  alter ilp acmag = 0
  * --- outer loops: 1 V AC on V_s ---
  alter vvs acmag = 1
  ac dec 40 1k 100meg
  let hnr = mag(v(vrn)/v(vs))/mag(v(vrn)[0]/v(vs)[0])
  let hpr = mag(v(vrp)/v(vs))/mag(v(vrp)[0]/v(vs)[0])
  meas ac f3n when hnr=0.7071 fall=last
  meas ac f3p when hpr=0.7071 fall=last
  meas ac hnmax max hnr
  meas ac hpmax max hpr
  let f3nk = f3n/1e3
  let f3pk = f3p/1e3
  let pkn = 20*log10(hnmax)
  let pkp = 20*log10(hpmax)
  echo uo_f3db_khz_n_1ma = $&f3nk
  echo uo_f3db_khz_p_1ma = $&f3pk
  echo uo_peak_db_n_1ma = $&pkn
  echo uo_peak_db_p_1ma = $&pkp
  alter vvs acmag = 0
.endc
.end
