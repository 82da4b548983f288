* sacmp offset: trip point of pad minus ref for one mismatch sample, straight and swapped, at 130 mV
.include header.spice
.include cells.spice
.param wscale=1
.param rdac=30k
* the default 10 fC charge tolerance (and truncation factor 7) let the latch regenerate within one 5 ps step, and that step fails
.option abstol=1e-10 chgtol=1e-18 trtol=1

* bench: pads on 50 ohm, ref on the dac's output resistance (string and tree at mid-scale), controls through 1 kohm
.subckt fix a b r s w clk out vdd vss
rpa a padp 50
cpa padp vss {150f*cscale}
rpb b padn 50
cpb padn vss {150f*cscale}
rref r ref {rdac}
cref ref vss {2f*cscale}
rsel s sel 1k
rswp w swap 1k
cwsel sel vss {0.15f*cscale}
cwswp swap vss {0.15f*cscale}
xc padp padn ref sel swap clk out vdd vss sacmp mc=1
cout out vss {1f*cscale}
.ends

vdd vdd 0 pwl(0 0 20p {vdd})
vss vss 0 0
vlo lo 0 0
vclk clks 0 pulse(0 {vdd} 7n 20p 20p 2.48n 5n)
rclk clks clk 200
cwclk clk 0 {0.5f*cscale}

* pad p at 130 mV (swing code 8's middle) against ref
vc c 0 0.130
vd a c 0
vb b 0 0.130
vr r 0 0.130
vsw w 0 0
x0 a b r lo w clk out vdd vss fix
.ic v(x0.ref)=0.13 v(x0.xc.refs)=0.13 v(x0.xc.ga)=0.13 v(x0.xc.gb)=0.13 v(x0.xc.pad)=0.13

.control
set noaskquit
setplot const
* the mismatch sample is drawn at parse time from the header's .option seed (agauss on each device line, mc=1)

* two bisections of pad minus ref, +-30 mV in 11 halvings each, one decision a clock (rising edges at 7 + 5k ns,
* after the ref node has settled from start-up; the next input 0.5 ns after each edge): straight, then swapped
let lo = -0.03
let hi = 0.03
let sw = 0
let mid = 0
let trip = vector(2)
let it = 0
stop when time > 7.5n
tran 2p 117n 0 20p uic
set tp = $curplot
while it lt 22
  setplot $tp
  let n = length(time) - 1
  let vo = v(out)[n]
  let vv = v(vdd)[n]
  set os = "$&vo"
  set vs = "$&vv"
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
  let mid = (lo + hi)/2
  alter vd dc = $&mid
  let tnext = 7.5e-9 + 5e-9*it
  set ts = "$&tnext"
  if it lt 22
    delete all
    stop when time > $ts
    resume
  end
end
let trip[1] = (lo + hi)/2
if vecmax(abs(trip)) gt 0.029
  echo error: a trip point lies at the end of the search span
end
let offset_v = trip[0]
let offset_swap_v = trip[1]
let offset_mean_v = (trip[0] + trip[1])/2
print offset_v offset_swap_v offset_mean_v
.endc
.end
