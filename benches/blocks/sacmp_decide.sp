* sacmp decide: decisions at +-1 mV through both pads and both swap states, decision time, input-referred noise,
* at the pad levels of swing codes 0, 8 and 15
.include header.spice
.include cells.spice
.param wscale=1
.param rdac=30k
* the default 10 fC charge tolerance (and truncation factor 7) let the latch regenerate within one 5 ps step, and that step fails
.option abstol=1e-10 chgtol=1e-18 trtol=1

* bench: pads on 50 ohm, vrtap at 119.3 mV on sreg's 240 kOhm (not selected), ref on the dac's output
* resistance (string and tree at mid-scale), controls through 1 kohm
.subckt fix a b r s w clk out vdd vss
rpa a padp 50
cpa padp vss {150f*cscale}
rpb b padn 50
cpb padn vss {150f*cscale}
vtp tp vss 0.1193
rvt tp vrtap 240k
cvt vrtap vss {0.15f*cscale}
rref r ref {rdac}
cref ref vss {2f*cscale}
rsel s sel0 1k
rsel1 vss sel1 1k
rswp w swap 1k
cwsel sel0 vss {0.15f*cscale}
cwsel1 sel1 vss {0.15f*cscale}
cwswp swap vss {0.15f*cscale}
ren vdd en 1k
cwen en vss {0.15f*cscale}
xc padp padn vrtap ref sel0 sel1 swap clk en out vdd vss sacmp
cout out vss {1f*cscale}
.ends

vdd vdd 0 dc {vdd} pwl(0 0 20p {vdd})
vss vss 0 0
vclk clks 0 pulse(0 {vdd} 6n 20p 20p 2.48n 5n)
rclk clks clk 200
cwclk clk 0 {0.5f*cscale}

* decisions k = 0..7 at 6 + 5k ns, after 6 ns of start-up; inputs change 0.5 ns after each rising edge
* pad p = level + d, pad n = level - d, d = +1, -1, +1, ... mV; ref = level
* sel 0 0 0 0 1 1 1 1, swap 0 0 1 1 0 0 1 1: out 1 0 0 1 0 1 1 0
vsel s 0 pwl(0 0 21.5n 0 21.52n {vdd})
vswp w 0 pulse(0 {vdd} 11.5n 20p 20p 9.98n 20n)
vc0 c0 0 0.038
vdp0 a0 c0 pulse(1m -1m 6.5n 20p 20p 4.98n 10n)
vdn0 b0 c0 pulse(-1m 1m 6.5n 20p 20p 4.98n 10n)
vr0 r0 0 0.038
x0 a0 b0 r0 s w clk out0 vdd vss fix
vc1 c1 0 0.130
vdp1 a1 c1 pulse(1m -1m 6.5n 20p 20p 4.98n 10n) ac 1
vdn1 b1 c1 pulse(-1m 1m 6.5n 20p 20p 4.98n 10n)
vr1 r1 0 0.130
x1 a1 b1 r1 s w clk out1 vdd vss fix
vc2 c2 0 0.238
vdp2 a2 c2 pulse(1m -1m 6.5n 20p 20p 4.98n 10n)
vdn2 b2 c2 pulse(-1m 1m 6.5n 20p 20p 4.98n 10n)
vr2 r2 0 0.238
x2 a2 b2 r2 s w clk out2 vdd vss fix
.ic v(x0.ref)=0.038 v(x0.xc.refs)=0.038 v(x0.xc.ga)=0.038 v(x0.xc.gb)=0.038 v(x0.xc.pad)=0.038
.ic v(x1.ref)=0.130 v(x1.xc.refs)=0.130 v(x1.xc.ga)=0.130 v(x1.xc.gb)=0.130 v(x1.xc.pad)=0.130
.ic v(x2.ref)=0.238 v(x2.xc.refs)=0.238 v(x2.xc.ga)=0.238 v(x2.xc.gb)=0.238 v(x2.xc.pad)=0.238

.control
set noaskquit
tran 2p 46n 0 40p uic
let vh = v(vdd)[length(time) - 1]/2
set half = "$&vh"
* each decision read just before the inputs change
set want = ( 1 0 0 1 0 1 1 0 )
let wrong = 0
let t_decide_s = 0
foreach i 0 1 2
  let k = 0
  foreach w $want
    let tk = 6.45n + 5n*k
    meas tran o find v(out$i) at=$&tk
    let got = o gt $half
    if got ne $w
      let wrong = wrong + 1
    end
    * decision time where out changes: clk's 50 % to out's 50 %
    if k gt 0
      if $w ne $wprev
        let ks = k + 1
        meas tran tc when v(clk)=$half rise=$&ks
        meas tran tq when v(out$i)=$half td=$&tc cross=1
        let td = tq - tc
        if td gt 1n
          echo error: out did not change within 1 ns of the clock edge
        end
        if td gt t_decide_s
          let t_decide_s = td
        end
      end
    end
    set wprev = $w
    let k = k + 1
  end
end
let resolution_ok = wrong eq 0
let decisions = 24
* power of one comparator from vdd over the eight clocks (mean of the three)
meas tran iavg avg i(vdd) from=6n to=46n
let p_w = -iavg*2*$half/3
print decisions wrong resolution_ok t_decide_s p_w

* noise: the preamplifier's output noise, sampled by the strongarm, over its gain; from 100 kHz, below which
* the straight and swapped searches of one level (a few us apart) cancel it as an offset
op
ac lin 1 100k 100k
let gain = abs(v(x1.xc.za) - v(x1.xc.zb))
set sg = "$&gain"
noise v(x1.xc.za, x1.xc.zb) vdp1 dec 10 100k 100g
setplot noise2
let noise_v = onoise_total/$sg
let preamp_gain = $sg
print preamp_gain noise_v
.endc
.end
