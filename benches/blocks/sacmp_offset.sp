* sacmp offset: trip point of the input minus ref for one mismatch sample, straight and swapped, through pad P
* at 130 mV and through vrtap at 119.3 mV
.include header.spice
.include cells.spice
.param wscale=1
.param rdac=30k
.param rtap=240k
* the default 10 fC charge tolerance (and truncation factor 7) let the latch regenerate within one 5 ps step, and that step fails
.option abstol=1e-10 chgtol=1e-18 trtol=1

* bench: pads on 50 ohm, vrtap on sreg's divider (0.6 and 0.4 MOhm: 240 kOhm), ref on the dac's output
* resistance (string and tree at mid-scale), controls through 1 kohm
.subckt fix a b t r s0 s1 w clk out vdd vss
rpa a padp 50
cpa padp vss {150f*cscale}
rpb b padn 50
cpb padn vss {150f*cscale}
rvt t vrtap {rtap}
cvt vrtap vss {0.15f*cscale}
rref r ref {rdac}
cref ref vss {2f*cscale}
rsel0 s0 sel0 1k
rsel1 s1 sel1 1k
rswp w swap 1k
cwsel0 sel0 vss {0.15f*cscale}
cwsel1 sel1 vss {0.15f*cscale}
cwswp swap vss {0.15f*cscale}
ren vdd en 1k
cwen en vss {0.15f*cscale}
xc padp padn vrtap ref sel0 sel1 swap clk en out vdd vss sacmp mc=1
cout out vss {1f*cscale}
.ends

vdd vdd 0 pwl(0 0 20p {vdd})
vss vss 0 0
vlo lo 0 0
vclk clks 0 pulse(0 {vdd} 7n 20p 20p 2.48n 5n)
rclk clks clk 200
cwclk clk 0 {0.5f*cscale}

* pad p at 130 mV (swing code 8's middle) against ref; vrtap at 119.3 mV
vc c 0 0.130
vd a c 0
vb b 0 0.130
vt t 0 0.1193
vr r 0 0.130
vs1 s1 0 0
vsw w 0 0
x0 a b t r lo s1 w clk out vdd vss fix
.ic v(x0.ref)=0.13 v(x0.xc.refs)=0.13 v(x0.xc.ga)=0.13 v(x0.xc.gb)=0.13 v(x0.xc.pad)=0.13 v(x0.vrtap)=0.1193

.control
set noaskquit
setplot const
* the mismatch sample is drawn at parse time from the header's .option seed (agauss on each device line, mc=1)

* four bisections of input minus ref, +-30 mV in 11 halvings each, one decision a clock (rising edges at
* 7 + 5k ns, after the ref node has settled from start-up; the next input 0.5 ns after each edge): pad P
* straight and swapped, moving the pad; then vrtap straight and swapped, moving ref as the dac does, each
* after 10 and 5 clocks for the tap's settling through its 240 kOhm from the select and from the swap;
* searches 1: pad P straight alone (offset_v), the model bench's figure
let searches = 4
let lo = -0.03
let hi = 0.03
let sw = 0
let mid = 0
let trip = vector(4)
let it = 0
let skip = 0
let t_sel = 0
stop when time > 7.5n
tran 2p 302n 0 20p uic
set tp = $curplot
while it lt 11*searches
  setplot $tp
  let n = length(time) - 1
  let vo = v(out)[n]
  let vv = v(vdd)[n]
  let tn = time[n]
  set os = "$&vo"
  set vs = "$&vv"
  set tns = "$&tn"
  setplot const
  let o = $os gt $vs/2
  let u = o + sw - 2*o*sw
  let hi = u*mid + (1 - u)*hi
  let lo = (1 - u)*mid + u*lo
  let it = it + 1
  if it eq 11
    let trip[0] = (lo + hi)/2
    let lo = -0.03
    let hi = 0.03
    let sw = 1
    alter vsw dc = $vs
  end
  if it eq 22
    let trip[1] = (lo + hi)/2
    let lo = -0.03
    let hi = 0.03
    let sw = 0
    let skip = 10
    let t_sel = $tns
    alter vsw dc = 0
    alter vd dc = 0
    alter vs1 dc = $vs
  end
  if it eq 33
    let trip[2] = (lo + hi)/2
    let lo = -0.03
    let hi = 0.03
    let sw = 1
    let skip = 15
    alter vsw dc = $vs
  end
  let mid = (lo + hi)/2
  if it lt 22
    alter vd dc = $&mid
  else
    let vref_in = 0.1193 - mid
    alter vr dc = $&vref_in
  end
  let tnext = 7.5e-9 + 5e-9*(it + skip)
  set ts = "$&tnext"
  if it lt 11*searches
    delete all
    stop when time > $ts
    resume
  end
end
if searches eq 1
  let offset_v = trip[0]
  if abs(offset_v) gt 0.029
    echo error: the trip point lies at the end of the search span
  end
  print offset_v
  quit
end
let trip[3] = (lo + hi)/2
if vecmax(abs(trip)) gt 0.029
  echo error: a trip point lies at the end of the search span
end
let offset_v = trip[0]
let offset_swap_v = trip[1]
let offset_mean_v = (trip[0] + trip[1])/2
let offset_tap_v = trip[2]
let offset_tap_swap_v = trip[3]
let offset_tap_mean_v = (trip[2] + trip[3])/2
* the tap's settling at the comparator's input (ga, swap 0) after the select: its distance at the 2nd and 5th
* clock edge after the select (decision instants, 0.5 ns before the next input) from its value at the 10th
let t2 = t_sel + 9.5n
let t5 = t_sel + 24.5n
let tend = t_sel + 49.5n
set s2 = "$&t2"
set s5 = "$&t5"
set send = "$&tend"
setplot $tp
meas tran ga2 find v(x0.xc.ga) at=$s2
meas tran ga5 find v(x0.xc.ga) at=$s5
meas tran gaend find v(x0.xc.ga) at=$send
let e2 = 1e3*abs(ga2 - gaend)
let e5 = 1e3*abs(ga5 - gaend)
set e2s = "$&e2"
set e5s = "$&e5"
setplot const
let tap_err_c2_mv = $e2s
let tap_err_c5_mv = $e5s
print offset_v offset_swap_v offset_mean_v offset_tap_v offset_tap_swap_v offset_tap_mean_v tap_err_c2_mv tap_err_c5_mv
.endc
.end
