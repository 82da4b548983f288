* rreg_chord: why the replicas sit where they do. The driver's unit leg (circuits/drv.sp, UNIT LEG) alone, its gate
* swept; at the gate voltage where the leg's slope dV/dI at the pad at V_s/2 is the unit's 10.8 kOhm (50 Ohm
* x 216), it prints the replica's operating-point resistance over that slope:
*   ratio_pd_cN: V/I of the pull-down leg with its pad end at 7/8 V_s (the pull-down replica's point);
*   ratio_pu_cN: V/I of the pull-up leg with its V_s end at V_s and its pad end at vss (the pull-up replica);
*   vi_pd_cN, vi_pu_cN: the first form, V/I at V_s/2, over the same slope;
*   vg_pd_cN, vg_pu_cN: the gate voltage (the rail) there.
* rreg regulates the replicas to 1.005 x (pull-down) and 1.05 x (pull-up) of the unit's 10.8 kOhm, so dV/dI at
* V_s/2 comes out at 1.005/ratio_pd and 1.05/ratio_pu of 50 Ohm. Codes N = 0, 8, 15: V_s = 0.1546, 0.2577, 0.3092 V.
.include header.spice
.include cells.spice
.param wscale=1
vg g 0 0.4
vhalf vh 0 0.1289
vsup s 0 0.2577
vd78 d78 0 0.2255
* pull-down: R_dn from the pad to y, FET from y to vss; pads at 7/8 V_s, V_s/2 - 2 mV, V_s/2, V_s/2 + 2 mV
rdc d78 yc {7k*rscale}
ndc yc g 0 0 nmos_lvt l=20n nfin=3
va1 vh p1 0.002
rd1 p1 y1 {7k*rscale}
nd1 y1 g 0 0 nmos_lvt l=20n nfin=3
rd2 vh y2 {7k*rscale}
nd2 y2 g 0 0 nmos_lvt l=20n nfin=3
va3 p3 vh 0.002
rd3 p3 y3 {7k*rscale}
nd3 y3 g 0 0 nmos_lvt l=20n nfin=3
* pull-up: FET from V_s to x, R_up from x to the pad; pads at vss (chord), V_s/2 - 2 mV, V_s/2, V_s/2 + 2 mV
nuc s g xc 0 nmos_lvt l=20n nfin=9
ruc xc 0 {7k*rscale}
nu1 s g x1 0 nmos_lvt l=20n nfin=9
ru1 x1 p1 {7k*rscale}
nu2 s g x2 0 nmos_lvt l=20n nfin=9
ru2 x2 vh {7k*rscale}
nu3 s g x3 0 nmos_lvt l=20n nfin=9
ru3 x3 p3 {7k*rscale}
.control
let r = @rd2[resistance]
set rv = "$&r"
* code 0
alter vhalf dc = 0.0773
alter vsup dc = 0.1546
alter vd78 dc = 0.13527499999999998
dc vg 0.25 0.72 0.001
let idn1 = (v(p1)-v(y1))/$rv
let idn3 = (v(p3)-v(y3))/$rv
let sd = 0.004/(idn3-idn1)
let vid = v(vh)/((v(vh)-v(y2))/$rv)
let chd = v(d78)/((v(d78)-v(yc))/$rv)
let iu1 = (v(x1)-v(p1))/$rv
let iu3 = (v(x3)-v(p3))/$rv
let su = 0.004/(iu1-iu3)
let viu = (v(s)-v(vh))/((v(x2)-v(vh))/$rv)
let chu = v(s)/(v(xc)/$rv)
let qd = chd/sd
let qu = chu/su
let wd = vid/sd
let wu = viu/su
meas dc vg_pd_c0 when sd=10800 fall=1
meas dc vg_pu_c0 when su=10800 fall=1
meas dc ratio_pd_c0 find qd at=vg_pd_c0
meas dc ratio_pu_c0 find qu at=vg_pu_c0
meas dc vi_pd_c0 find wd at=vg_pd_c0
meas dc vi_pu_c0 find wu at=vg_pu_c0
* code 8
alter vhalf dc = 0.12885
alter vsup dc = 0.2577
alter vd78 dc = 0.22548749999999998
dc vg 0.25 0.72 0.001
let idn1 = (v(p1)-v(y1))/$rv
let idn3 = (v(p3)-v(y3))/$rv
let sd = 0.004/(idn3-idn1)
let vid = v(vh)/((v(vh)-v(y2))/$rv)
let chd = v(d78)/((v(d78)-v(yc))/$rv)
let iu1 = (v(x1)-v(p1))/$rv
let iu3 = (v(x3)-v(p3))/$rv
let su = 0.004/(iu1-iu3)
let viu = (v(s)-v(vh))/((v(x2)-v(vh))/$rv)
let chu = v(s)/(v(xc)/$rv)
let qd = chd/sd
let qu = chu/su
let wd = vid/sd
let wu = viu/su
meas dc vg_pd_c8 when sd=10800 fall=1
meas dc vg_pu_c8 when su=10800 fall=1
meas dc ratio_pd_c8 find qd at=vg_pd_c8
meas dc ratio_pu_c8 find qu at=vg_pu_c8
meas dc vi_pd_c8 find wd at=vg_pd_c8
meas dc vi_pu_c8 find wu at=vg_pu_c8
* code 15
alter vhalf dc = 0.1546
alter vsup dc = 0.3092
alter vd78 dc = 0.27054999999999996
dc vg 0.25 0.72 0.001
let idn1 = (v(p1)-v(y1))/$rv
let idn3 = (v(p3)-v(y3))/$rv
let sd = 0.004/(idn3-idn1)
let vid = v(vh)/((v(vh)-v(y2))/$rv)
let chd = v(d78)/((v(d78)-v(yc))/$rv)
let iu1 = (v(x1)-v(p1))/$rv
let iu3 = (v(x3)-v(p3))/$rv
let su = 0.004/(iu1-iu3)
let viu = (v(s)-v(vh))/((v(x2)-v(vh))/$rv)
let chu = v(s)/(v(xc)/$rv)
let qd = chd/sd
let qu = chu/su
let wd = vid/sd
let wu = viu/su
meas dc vg_pd_c15 when sd=10800 fall=1
meas dc vg_pu_c15 when su=10800 fall=1
meas dc ratio_pd_c15 find qd at=vg_pd_c15
meas dc ratio_pu_c15 find qu at=vg_pu_c15
meas dc vi_pd_c15 find wd at=vg_pd_c15
meas dc vi_pu_c15 find wu at=vg_pu_c15
.endc
.end
