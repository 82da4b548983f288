* vrefdac static: all 256 codes at the largest V_s, and the settling of a full-scale code step
.include header.spice
.include cells.spice
.param wscale=1
.param vsmax={1.2*0.25/0.9565}
.option abstol=1e-10 chgtol=1e-17 noopiter

* V_s of swing code 15 on sreg's output resistance and bypass; codes from the logic through 1 kohm: a static value
* and, for the settling run, a full-scale step up at 1 ns
vvs vsrc 0 {vsmax}
rvs vsrc vs 0.5
cvs vs 0 {200p*cscale}
vdd vdd 0 {vdd}
vss vss 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0
vs0 s0 c0 pwl(0 0 1n 0 1.02n {vdd} 8n {vdd} 8.02n 0)
rc0 s0 code0 1k
vs1 s1 c1 pwl(0 0 1n 0 1.02n {vdd} 8n {vdd} 8.02n 0)
rc1 s1 code1 1k
vs2 s2 c2 pwl(0 0 1n 0 1.02n {vdd} 8n {vdd} 8.02n 0)
rc2 s2 code2 1k
vs3 s3 c3 pwl(0 0 1n 0 1.02n {vdd} 8n {vdd} 8.02n 0)
rc3 s3 code3 1k
vs4 s4 c4 pwl(0 0 1n 0 1.02n {vdd} 8n {vdd} 8.02n 0)
rc4 s4 code4 1k
vs5 s5 c5 pwl(0 0 1n 0 1.02n {vdd} 8n {vdd} 8.02n 0)
rc5 s5 code5 1k
vs6 s6 c6 pwl(0 0 1n 0 1.02n {vdd} 8n {vdd} 8.02n 0)
rc6 s6 code6 1k
vs7 s7 c7 pwl(0 0 1n 0 1.02n {vdd} 8n {vdd} 8.02n 0)
rc7 s7 code7 1k
cw0 code0 0 {0.15f*cscale}
cw1 code1 0 {0.15f*cscale}
cw2 code2 0 {0.15f*cscale}
cw3 code3 0 {0.15f*cscale}
cw4 code4 0 {0.15f*cscale}
cw5 code5 0 {0.15f*cscale}
cw6 code6 0 {0.15f*cscale}
cw7 code7 0 {0.15f*cscale}
xd vs code0 code1 code2 code3 code4 code5 code6 code7 en out vdd vss vrefdac
cwout out 0 {0.15f*cscale}
* en_trim from the logic through 1 kohm: high, the trim loop running; low for the data-mode draw
ven ens 0 {vdd}
ren ens en 1k
cwen en 0 {0.15f*cscale}

* the next stage: sacmp's ref input, comparator held in reset, pads at their code-8 middle, vrtap on its 240 kOhm
vpad pad 0 0.13
rpp pad padp 50
rpn pad padn 50
vtp tp 0 0.1193
rvt tp vrtap 240k
xc padp padn vrtap out vss vss vss vss en cmpout vdd vss sacmp

.control
set noaskquit
setplot const
op
let vh = v(vdd)
set svdd = "$&vh"
set tp = $curplot
setplot const
destroy $tp
let nk = 256
let vout = vector(256)
let k = 0
while k lt nk
  let bit = 0
  let r = k
  while bit lt 8
    let b = r - 2*floor(r/2)
    let r = floor(r/2)
    let vb = b*$svdd
    alter vc$&bit dc = $&vb
    let bit = bit + 1
  end
  op
  let ivs = -i(vvs)
  set sivs = "$&ivs"
  let vo = v(out)
  let vsv = v(vs)
  set so = "$&vo"
  set svs = "$&vsv"
  set tp = $curplot
  setplot const
  destroy $tp
  let vout[k] = $so
  let k = k + 1
end
let vsv = $svs
let lsb = (vout[255] - vout[0])/255
let steps = vout[1,255] - vout[0,254]
let line = vout[0] + lsb*vector(256)
let frac0 = vout[0]/vsv
let frac_step = lsb/vsv
let step_v_max = vecmax(steps)
let step_v_min = vecmin(steps)
let inl_lsb = vecmax(abs(vout - line))/lsb
let dnl_lsb = vecmax(abs(steps/lsb - 1))
let vs_v = vsv
let ivs_a = $sivs

print vs_v ivs_a frac0 frac_step step_v_max step_v_min inl_lsb dnl_lsb

* data mode: en_trim low, the string's current from V_s and the cells' from VDD (leakage); with en_trim high
* the balanced latch of an operating point would add its crowbar current, so the enabled VDD draw is sacmp_decide's
alter ven dc = 0
op
let ivs_off_a = -i(vvs)
let idd_off_a = -i(vdd)
print ivs_off_a idd_off_a
set tp = $curplot
setplot const
destroy $tp
alter ven dc = $svdd

* full-scale settling to 1/4 lsb, from the code's 50 % at the pins
foreach b 0 1 2 3 4 5 6 7
  alter vc$b dc = 0
end
tran 1p 7n 0 5p
let up = (time gt 1.01n)*(abs(v(out) - vout[255]) gt lsb/4)
let t_last = vecmax(up*time)
set tp = $curplot
set sup = "$&t_last"
let vend = v(out)[length(time) - 1]
set send = "$&vend"
setplot const
let settle_s = $sup - 1.01n
if $sup gt 6.5n
  let v_end = $send
  print v_end
  echo error: the dac output has not settled 5.5 ns after the code step
end
print settle_s
.endc
.end
