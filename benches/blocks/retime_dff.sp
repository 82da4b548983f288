* retime_dff: set-up, hold and clock-to-q of the retime flop on q2 (inverted clock q0)
* clocks: quarter phases, 15 ps edges, through 100 Ohm into kit BUFx4, into clkbuf; data: PWL through
* 100 Ohm into kit BUFx2. Each flop drives a mux41 input, a flop input and its wire. Four copies: set-up
* passes when q crosses 50 % within its settled clock-to-q plus 10 % (at least 3 ps); hold passes when q
* never comes back across 50 % from 10 ps after that instant until q2 falls. Test edge: q2's fourth rise
* (~1.1 ns); bisection, 6 steps (1.6 ps); uic: the operating point of kit-cell decks fails at the cold corners.
* prints retime_dff_tcq_ps, retime_dff_setup_ps, retime_dff_hold_ps (worse of rising and falling data)
.include header.spice
.include cells.spice
.param wscale=1
.param ui=78.125p tck=312.5p tr=15p
.param tsu_src=950p th_src=1300p tedge=1100p
.option abstol=1e-10
vdd vdd 0 {vdd}
vss vss 0 0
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
* the lane's other flops on the quarter phases: 11 per phase pair x 2 gate fins x 4 ... stand-in load
cq0 q0 0 {2f*cscale}
cq1 q1 0 {2f*cscale}
cq2 q2 0 {2f*cscale}
cq3 q3 0 {2f*cscale}
* data: set-up copies (edge towards the clock), hold copies (new value early, back at edge + h)
vsr esr 0 pwl(0 0 {tsu_src} 0 {tsu_src+10p} {vdd})
vsf esf 0 pwl(0 {vdd} {tsu_src} {vdd} {tsu_src+10p} 0)
vhr ehr 0 pwl(0 0 {tedge-150p} 0 {tedge-140p} {vdd} {th_src} {vdd} {th_src+10p} 0)
vhf ehf 0 pwl(0 {vdd} {tedge-150p} {vdd} {tedge-140p} 0 {th_src} 0 {th_src+10p} {vdd})
rsr esr fsr 100
rsf esf fsf 100
rhr ehr fhr 100
rhf ehf fhf 100
xbsr vss vdd fsr dsr BUFx2_ASAP7_75t_L
xbsf vss vdd fsf dsf BUFx2_ASAP7_75t_L
xbhr vss vdd fhr dhr BUFx2_ASAP7_75t_L
xbhf vss vdd fhf dhf BUFx2_ASAP7_75t_L
xsr dsr q2 q0 ysr vdd vss retime_dff
xsf dsf q2 q0 ysf vdd vss retime_dff
xhr dhr q2 q0 yhr vdd vss retime_dff
xhf dhf q2 q0 yhf vdd vss retime_dff
* lane loads: the next flop and a mux41 input
xlsr ysr q3 q1 zsr vdd vss retime_dff
xlsf ysf q3 q1 zsf vdd vss retime_dff
xlhr yhr q3 q1 zhr vdd vss retime_dff
xlhf yhf q3 q1 zhf vdd vss retime_dff
cmsr ysr 0 {0.3f*cscale}
cmsf ysf 0 {0.3f*cscale}
cmhr yhr 0 {0.3f*cscale}
cmhf yhf 0 {0.3f*cscale}
* wire loads of the port nets
Cw_dsr dsr vss {0.15f*cscale*wscale}
Cw_dsf dsf vss {0.15f*cscale*wscale}
Cw_dhr dhr vss {0.15f*cscale*wscale}
Cw_dhf dhf vss {0.15f*cscale*wscale}
Cw_ysr ysr vss {0.15f*cscale*wscale}
Cw_ysf ysf vss {0.15f*cscale*wscale}
Cw_yhr yhr vss {0.15f*cscale*wscale}
Cw_yhf yhf vss {0.15f*cscale*wscale}
Cw_q0 q0 vss {0.15f*cscale*wscale}
Cw_q1 q1 vss {0.15f*cscale*wscale}
Cw_q2 q2 vss {0.15f*cscale*wscale}
Cw_q3 q3 vss {0.15f*cscale*wscale}
.tran 0.5p 1350p uic
.control
* calibration run: data far from the edge; the edge time and the settled clock-to-q
run
let vh = 0.5*v(vdd)[0]
meas tran te when v(q2)=$&vh rise=1 td=1000p
meas tran tqr when v(ysr)=$&vh rise=1 td=1000p
meas tran tqf when v(ysf)=$&vh fall=1 td=1000p
let tcq = 0.5*(tqr + tqf - 2*te)
let retime_dff_tcq_ps = 1e12*tcq
echo "retime_dff_tcq_ps = $&retime_dff_tcq_ps"
set te = "$&te"
* deadlines of the set-up test, each data polarity by its own settled clock-to-q plus the allowed
* push-out: 10 %, at least 3 ps (10 % of a 10-ps clock-to-q is below the time step)
let tcqr = tqr - te
let tcqf = tqf - te
let dlr = te + tcqr + 0.5*(0.1*tcqr + 3e-12 + abs(0.1*tcqr - 3e-12))
let dlf = te + tcqf + 0.5*(0.1*tcqf + 3e-12 + abs(0.1*tcqf - 3e-12))
let dlh = 0.5*(dlr + dlf + abs(dlr - dlf)) + 10e-12
set dlr = "$&dlr"
set dlf = "$&dlf"
set dlh = "$&dlh"
set vh = "$&vh"
* bisection: set-up over [edge - 80 ps, edge + 20 ps] of source time, hold over [edge - 60 ps, edge + 60 ps]
let slo = $te - 80e-12
let shi = $te + 20e-12
let hlo = $te - 60e-12
let hhi = $te + 60e-12
set slo = "$&slo"
set shi = "$&shi"
set hlo = "$&hlo"
set hhi = "$&hhi"
set spass = 0
set hpass = 0
let i = 0
set i = 0
while $i lt 6
  let smid = 0.5*($slo + $shi)
  let hmid = 0.5*($hlo + $hhi)
  set smid = "$&smid"
  set hmid = "$&hmid"
  alterparam tsu_src = $smid
  alterparam th_src = $hmid
  reset
  destroy all
  run
  let tck2 = $te + 1.8*78.125e-12
  meas tran vsr find v(ysr) at=$dlr
  meas tran vsf find v(ysf) at=$dlf
  meas tran vhr min v(yhr) from=$dlh to=$&tck2
  meas tran vhf max v(yhf) from=$dlh to=$&tck2
  meas tran tdsr when v(dsr)=$vh rise=1 td=700p
  meas tran tdsf when v(dsf)=$vh fall=1 td=700p
  meas tran tdhr when v(dhr)=$vh fall=1 td=1000p
  meas tran tdhf when v(dhf)=$vh rise=1 td=1000p
  let sok = (vsr gt $vh) * (vsf lt $vh)
  let hok = (vhr gt $vh) * (vhf lt $vh)
  * set-up at the pins: the later of the two data edges; hold: the earlier
  let su = $te - (0.5*(tdsr + tdsf + abs(tdsr - tdsf)))
  let ho = (0.5*(tdhr + tdhf - abs(tdhr - tdhf))) - $te
  if sok
    set slo = "$smid"
    set spass = "$&su"
  else
    set shi = "$smid"
  end
  if hok
    set hhi = "$hmid"
    set hpass = "$&ho"
  else
    set hlo = "$hmid"
  end
  let inext = $i + 1
  set i = "$&inext"
end
let retime_dff_setup_ps = 1e12*$spass
let retime_dff_hold_ps = 1e12*$hpass
echo "retime_dff_setup_ps = $&retime_dff_setup_ps"
echo "retime_dff_hold_ps = $&retime_dff_hold_ps"
.endc
.end
