* mux84_window: set-up and hold of d0 and d1 to the rising edge of sclk at the slice's pins, sclk-to-q
* sclk, sclkb: 1.6 GHz, 15 ps edges, through 100 Ohm into kit BUFx4; data: PWL through 100 Ohm into kit
* BUFx2; q loads one retime flop input and its wire. Eight slices in one run: d0 and d1, set-up and hold,
* rising and falling data, against E, the third rising edge of sclk (~1.3 ns).
* set-up passes when q crosses 50 % no later than its settled sclk-to-q plus 10 % (at least 3 ps) after
* the edge that sends it (E for d0, sclk's fall 312.5 ps later for d1); hold passes when q never comes
* back across 50 % from 20 ps after that instant to the end of its slot. Bisection, 6 steps (2.5 ps).
* uic: the operating point of kit-cell decks fails at the cold corners.
* prints mux84_tcq_ps, mux84_setup_ps, mux84_hold_ps (worse of d0 and d1, rising and falling data)
.include header.spice
.include cells.spice
.param wscale=1
.param tsc=625p tr=15p
.param tsu_src=900p th_src=1500p tedge=1300p
.option abstol=1e-10
vdd vdd 0 {vdd}
vss vss 0 0
vsc ssc 0 pulse(0 {vdd} 30p {tr} {tr} {tsc/2-tr} {tsc})
vscb sscb 0 pulse({vdd} 0 30p {tr} {tr} {tsc/2-tr} {tsc})
rsc ssc tsc0 100
rscb sscb tscb0 100
xbsc vss vdd tsc0 sclk BUFx4_ASAP7_75t_L
xbscb vss vdd tscb0 sclkb BUFx4_ASAP7_75t_L
vlo lo 0 0
vhi hi 0 {vdd}
* set-up copies: d0 moves (d1 held opposite), d1 moves (d0 held opposite)
v0sr e0sr 0 pwl(0 0 {tsu_src} 0 {tsu_src+10p} {vdd})
v0sf e0sf 0 pwl(0 {vdd} {tsu_src} {vdd} {tsu_src+10p} 0)
v1sr e1sr 0 pwl(0 0 {tsu_src} 0 {tsu_src+10p} {vdd})
v1sf e1sf 0 pwl(0 {vdd} {tsu_src} {vdd} {tsu_src+10p} 0)
* hold copies: new value 150 ps before E, back at th_src
v0hr e0hr 0 pwl(0 0 {tedge-150p} 0 {tedge-140p} {vdd} {th_src} {vdd} {th_src+10p} 0)
v0hf e0hf 0 pwl(0 {vdd} {tedge-150p} {vdd} {tedge-140p} 0 {th_src} 0 {th_src+10p} {vdd})
v1hr e1hr 0 pwl(0 0 {tedge-150p} 0 {tedge-140p} {vdd} {th_src} {vdd} {th_src+10p} 0)
v1hf e1hf 0 pwl(0 {vdd} {tedge-150p} {vdd} {tedge-140p} 0 {th_src} 0 {th_src+10p} {vdd})
.subckt drv84 src d vdd vss
r1 src f 100
xb vss vdd f d BUFx2_ASAP7_75t_L
.ends
* moving data pins
xd0sr e0sr a0sr vdd vss drv84
xd0sf e0sf a0sf vdd vss drv84
xd1sr e1sr b1sr vdd vss drv84
xd1sf e1sf b1sf vdd vss drv84
xd0hr e0hr a0hr vdd vss drv84
xd0hf e0hf a0hf vdd vss drv84
xd1hr e1hr b1hr vdd vss drv84
xd1hf e1hf b1hf vdd vss drv84
* held pins (the other input of each slice, opposite to the new value)
xh0sr lo b0sr vdd vss drv84
xh0sf hi b0sf vdd vss drv84
xh1sr lo a1sr vdd vss drv84
xh1sf hi a1sf vdd vss drv84
xh0hr lo b0hr vdd vss drv84
xh0hf hi b0hf vdd vss drv84
xh1hr lo a1hr vdd vss drv84
xh1hf hi a1hf vdd vss drv84
* slices: d0 d1 sclk sclkb q
x0sr a0sr b0sr sclk sclkb y0sr vdd vss mux84
x0sf a0sf b0sf sclk sclkb y0sf vdd vss mux84
x1sr a1sr b1sr sclk sclkb y1sr vdd vss mux84
x1sf a1sf b1sf sclk sclkb y1sf vdd vss mux84
x0hr a0hr b0hr sclk sclkb y0hr vdd vss mux84
x0hf a0hf b0hf sclk sclkb y0hf vdd vss mux84
x1hr a1hr b1hr sclk sclkb y1hr vdd vss mux84
x1hf a1hf b1hf sclk sclkb y1hf vdd vss mux84
* loads: one retime flop input each (its clock on sclk: only its gate load matters here)
xl0sr y0sr sclk sclkb z0sr vdd vss retime_dff
xl0sf y0sf sclk sclkb z0sf vdd vss retime_dff
xl1sr y1sr sclk sclkb z1sr vdd vss retime_dff
xl1sf y1sf sclk sclkb z1sf vdd vss retime_dff
xl0hr y0hr sclk sclkb z0hr vdd vss retime_dff
xl0hf y0hf sclk sclkb z0hf vdd vss retime_dff
xl1hr y1hr sclk sclkb z1hr vdd vss retime_dff
xl1hf y1hf sclk sclkb z1hf vdd vss retime_dff
* wire loads of the port nets
Cw_sclk sclk vss {0.15f*cscale*wscale}
Cw_sclkb sclkb vss {0.15f*cscale*wscale}
Cw_a0sr a0sr vss {0.15f*cscale*wscale}
Cw_a0sf a0sf vss {0.15f*cscale*wscale}
Cw_a1sr a1sr vss {0.15f*cscale*wscale}
Cw_a1sf a1sf vss {0.15f*cscale*wscale}
Cw_a0hr a0hr vss {0.15f*cscale*wscale}
Cw_a0hf a0hf vss {0.15f*cscale*wscale}
Cw_a1hr a1hr vss {0.15f*cscale*wscale}
Cw_a1hf a1hf vss {0.15f*cscale*wscale}
Cw_b0sr b0sr vss {0.15f*cscale*wscale}
Cw_b0sf b0sf vss {0.15f*cscale*wscale}
Cw_b1sr b1sr vss {0.15f*cscale*wscale}
Cw_b1sf b1sf vss {0.15f*cscale*wscale}
Cw_b0hr b0hr vss {0.15f*cscale*wscale}
Cw_b0hf b0hf vss {0.15f*cscale*wscale}
Cw_b1hr b1hr vss {0.15f*cscale*wscale}
Cw_b1hf b1hf vss {0.15f*cscale*wscale}
Cw_y0sr y0sr vss {0.15f*cscale*wscale}
Cw_y0sf y0sf vss {0.15f*cscale*wscale}
Cw_y1sr y1sr vss {0.15f*cscale*wscale}
Cw_y1sf y1sf vss {0.15f*cscale*wscale}
Cw_y0hr y0hr vss {0.15f*cscale*wscale}
Cw_y0hf y0hf vss {0.15f*cscale*wscale}
Cw_y1hr y1hr vss {0.15f*cscale*wscale}
Cw_y1hf y1hf vss {0.15f*cscale*wscale}
.tran 0.5p 1950p uic
.control
* calibration run: data far from the edge; E and the settled sclk-to-q of both slots
run
let vh = 0.5*v(vdd)[0]
let vlo10 = 0.1*v(vdd)[0]
let vhi90 = 0.9*v(vdd)[0]
meas tran te when v(sclk)=$&vh rise=1 td=1200p
meas tran tf when v(sclk)=$&vh fall=1 td=1400p
meas tran t0r when v(y0sr)=$&vh rise=1 td=1200p
meas tran t0f when v(y0sf)=$&vh fall=1 td=1200p
meas tran t1r when v(y1sr)=$&vh rise=1 td=1400p
meas tran t1f when v(y1sf)=$&vh fall=1 td=1400p
let tcq0 = 0.5*(t0r + t0f) - te
let tcq1 = 0.5*(t1r + t1f) - tf
let mux84_tcq_ps = 0.5e12*(tcq0 + tcq1)
let mux84_tcq_rise_edge_ps = 1e12*tcq0
let mux84_tcq_fall_edge_ps = 1e12*tcq1
echo "mux84_tcq_ps = $&mux84_tcq_ps"
echo "mux84_tcq_rise_edge_ps = $&mux84_tcq_rise_edge_ps"
echo "mux84_tcq_fall_edge_ps = $&mux84_tcq_fall_edge_ps"
set te = "$&te"
set tf = "$&tf"
* deadlines of the set-up test, each slot and data polarity by its own settled sclk-to-q plus the
* allowed push-out: 10 %, at least 3 ps; the hold test looks from 20 ps after the later deadline
let k0r = t0r - te
let k0f = t0f - te
let k1r = t1r - tf
let k1f = t1f - tf
let c0r = t0r + 0.5*(0.1*k0r + 3e-12 + abs(0.1*k0r - 3e-12))
let c0f = t0f + 0.5*(0.1*k0f + 3e-12 + abs(0.1*k0f - 3e-12))
let c1r = t1r + 0.5*(0.1*k1r + 3e-12 + abs(0.1*k1r - 3e-12))
let c1f = t1f + 0.5*(0.1*k1f + 3e-12 + abs(0.1*k1f - 3e-12))
let g0 = 0.5*(c0r + c0f + abs(c0r - c0f)) + 20e-12
let g1 = 0.5*(c1r + c1f + abs(c1r - c1f)) + 20e-12
let e0 = tf - 5e-12
let e1 = te + 625e-12 - 5e-12
set c0r = "$&c0r"
set c0f = "$&c0f"
set c1r = "$&c1r"
set c1f = "$&c1f"
set g0 = "$&g0"
set g1 = "$&g1"
set e0 = "$&e0"
set e1 = "$&e1"
set vh = "$&vh"
set vlo10 = "$&vlo10"
set vhi90 = "$&vhi90"
let slo = $te - 120e-12
let shi = $te + 40e-12
let hlo = $te - 80e-12
let hhi = $te + 80e-12
set slo = "$&slo"
set shi = "$&shi"
set hlo = "$&hlo"
set hhi = "$&hhi"
set spass = 0
set hpass = 0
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
  meas tran v0sr find v(y0sr) at=$c0r
  meas tran v0sf find v(y0sf) at=$c0f
  meas tran v1sr find v(y1sr) at=$c1r
  meas tran v1sf find v(y1sf) at=$c1f
  meas tran m0hr min v(y0hr) from=$g0 to=$e0
  meas tran m0hf max v(y0hf) from=$g0 to=$e0
  meas tran m1hr min v(y1hr) from=$g1 to=$e1
  meas tran m1hf max v(y1hf) from=$g1 to=$e1
  meas tran ta0sr when v(a0sr)=$vh rise=1 td=700p
  meas tran ta0sf when v(a0sf)=$vh fall=1 td=700p
  meas tran tb1sr when v(b1sr)=$vh rise=1 td=700p
  meas tran tb1sf when v(b1sf)=$vh fall=1 td=700p
  meas tran ta0hr when v(a0hr)=$vh fall=1 td=1200p
  meas tran ta0hf when v(a0hf)=$vh rise=1 td=1200p
  meas tran tb1hr when v(b1hr)=$vh fall=1 td=1200p
  meas tran tb1hf when v(b1hf)=$vh rise=1 td=1200p
  let sok = (v0sr gt $vh) * (v0sf lt $vh) * (v1sr gt $vh) * (v1sf lt $vh)
  let hok = (m0hr gt $vh) * (m0hf lt $vh) * (m1hr gt $vh) * (m1hf lt $vh)
  let sa = 0.5*(ta0sr + ta0sf + abs(ta0sr - ta0sf))
  let sb = 0.5*(tb1sr + tb1sf + abs(tb1sr - tb1sf))
  let su = $te - 0.5*(sa + sb + abs(sa - sb))
  let ha = 0.5*(ta0hr + ta0hf - abs(ta0hr - ta0hf))
  let hb = 0.5*(tb1hr + tb1hf - abs(tb1hr - tb1hf))
  let ho = 0.5*(ha + hb - abs(ha - hb)) - $te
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
let mux84_setup_ps = 1e12*$spass
let mux84_hold_ps = 1e12*$hpass
echo "mux84_setup_ps = $&mux84_setup_ps"
echo "mux84_hold_ps = $&mux84_hold_ps"
.endc
.end
