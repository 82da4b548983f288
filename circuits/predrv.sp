* predrv: predriver of one leg group of the driver, P side and N side
.subckt predrv x xb y yb xn xnb yn ynb s sb t tb sn snb tn tnb pu pd nu nd vrp vrn vdd vss mu=1 md=1 ms=1
* a leg pulls up when U = x.s + x.y + y.t; NOT U = xb.yb + xb.tb + sb.yb has the same form, so both
* polarities are one AOI222 each with equal delay; the static selects (drvsel) sit on the rail side
* aoi222 stage, ms x (2 N, 3 P fins)
* three-high PMOS stack: 3 P fins for rise ~ fall into the final inverters (tables/delay_inv_tt.csv, P/N 1.17)
* P side, ub = NOT(x.s + x.y + y.t) = NOT U
Npa1_n0a ub x pa1_m0 vss nmos_lvt l=20n nfin=2 m={ms}
Npa1_n0b pa1_m0 s vss vss nmos_lvt l=20n nfin=2 m={ms}
Npa1_n1a ub x pa1_m1 vss nmos_lvt l=20n nfin=2 m={ms}
Npa1_n1b pa1_m1 y vss vss nmos_lvt l=20n nfin=2 m={ms}
Npa1_n2a ub y pa1_m2 vss nmos_lvt l=20n nfin=2 m={ms}
Npa1_n2b pa1_m2 t vss vss nmos_lvt l=20n nfin=2 m={ms}
Npa1_p0a pa1_p1 x vdd vdd pmos_lvt l=20n nfin=3 m={ms}
Npa1_p0b pa1_p1 s vdd vdd pmos_lvt l=20n nfin=3 m={ms}
Npa1_p1a pa1_p2 x pa1_p1 vdd pmos_lvt l=20n nfin=3 m={ms}
Npa1_p1b pa1_p2 y pa1_p1 vdd pmos_lvt l=20n nfin=3 m={ms}
Npa1_p2a ub y pa1_p2 vdd pmos_lvt l=20n nfin=3 m={ms}
Npa1_p2b ub t pa1_p2 vdd pmos_lvt l=20n nfin=3 m={ms}
* P side, uv = NOT(xb.yb + xb.tb + sb.yb) = U
Npa2_n0a uv xb pa2_m0 vss nmos_lvt l=20n nfin=2 m={ms}
Npa2_n0b pa2_m0 yb vss vss nmos_lvt l=20n nfin=2 m={ms}
Npa2_n1a uv xb pa2_m1 vss nmos_lvt l=20n nfin=2 m={ms}
Npa2_n1b pa2_m1 tb vss vss nmos_lvt l=20n nfin=2 m={ms}
Npa2_n2a uv yb pa2_m2 vss nmos_lvt l=20n nfin=2 m={ms}
Npa2_n2b pa2_m2 sb vss vss nmos_lvt l=20n nfin=2 m={ms}
Npa2_p0a pa2_p1 xb vdd vdd pmos_lvt l=20n nfin=3 m={ms}
Npa2_p0b pa2_p1 yb vdd vdd pmos_lvt l=20n nfin=3 m={ms}
Npa2_p1a pa2_p2 xb pa2_p1 vdd pmos_lvt l=20n nfin=3 m={ms}
Npa2_p1b pa2_p2 tb pa2_p1 vdd pmos_lvt l=20n nfin=3 m={ms}
Npa2_p2a uv yb pa2_p2 vdd pmos_lvt l=20n nfin=3 m={ms}
Npa2_p2b uv sb pa2_p2 vdd pmos_lvt l=20n nfin=3 m={ms}
* N side, nub = NOT(xn.sn + xn.yn + yn.tn)
Nna1_n0a nub xn na1_m0 vss nmos_lvt l=20n nfin=2 m={ms}
Nna1_n0b na1_m0 sn vss vss nmos_lvt l=20n nfin=2 m={ms}
Nna1_n1a nub xn na1_m1 vss nmos_lvt l=20n nfin=2 m={ms}
Nna1_n1b na1_m1 yn vss vss nmos_lvt l=20n nfin=2 m={ms}
Nna1_n2a nub yn na1_m2 vss nmos_lvt l=20n nfin=2 m={ms}
Nna1_n2b na1_m2 tn vss vss nmos_lvt l=20n nfin=2 m={ms}
Nna1_p0a na1_p1 xn vdd vdd pmos_lvt l=20n nfin=3 m={ms}
Nna1_p0b na1_p1 sn vdd vdd pmos_lvt l=20n nfin=3 m={ms}
Nna1_p1a na1_p2 xn na1_p1 vdd pmos_lvt l=20n nfin=3 m={ms}
Nna1_p1b na1_p2 yn na1_p1 vdd pmos_lvt l=20n nfin=3 m={ms}
Nna1_p2a nub yn na1_p2 vdd pmos_lvt l=20n nfin=3 m={ms}
Nna1_p2b nub tn na1_p2 vdd pmos_lvt l=20n nfin=3 m={ms}
* N side, nuv = NOT(xnb.ynb + xnb.tnb + snb.ynb)
Nna2_n0a nuv xnb na2_m0 vss nmos_lvt l=20n nfin=2 m={ms}
Nna2_n0b na2_m0 ynb vss vss nmos_lvt l=20n nfin=2 m={ms}
Nna2_n1a nuv xnb na2_m1 vss nmos_lvt l=20n nfin=2 m={ms}
Nna2_n1b na2_m1 tnb vss vss nmos_lvt l=20n nfin=2 m={ms}
Nna2_n2a nuv ynb na2_m2 vss nmos_lvt l=20n nfin=2 m={ms}
Nna2_n2b na2_m2 snb vss vss nmos_lvt l=20n nfin=2 m={ms}
Nna2_p0a na2_p1 xnb vdd vdd pmos_lvt l=20n nfin=3 m={ms}
Nna2_p0b na2_p1 ynb vdd vdd pmos_lvt l=20n nfin=3 m={ms}
Nna2_p1a na2_p2 xnb na2_p1 vdd pmos_lvt l=20n nfin=3 m={ms}
Nna2_p1b na2_p2 tnb na2_p1 vdd pmos_lvt l=20n nfin=3 m={ms}
Nna2_p2a nuv ynb na2_p2 vdd pmos_lvt l=20n nfin=3 m={ms}
Nna2_p2b nuv snb na2_p2 vdd pmos_lvt l=20n nfin=3 m={ms}
* final inverters on the rails
* P fins 2:1: the PMOS sees only V_r of gate drive, the NMOS VDD; mu, md set per group in txdrv
Npu_p pu ub vrp vdd pmos_lvt l=20n nfin=2 m={mu}
Npu_n pu ub vss vss nmos_lvt l=20n nfin=1 m={mu}
Npd_p pd uv vrn vdd pmos_lvt l=20n nfin=2 m={md}
Npd_n pd uv vss vss nmos_lvt l=20n nfin=1 m={md}
Nnu_p nu nub vrp vdd pmos_lvt l=20n nfin=2 m={mu}
Nnu_n nu nub vss vss nmos_lvt l=20n nfin=1 m={mu}
Nnd_p nd nuv vrn vdd pmos_lvt l=20n nfin=2 m={md}
Nnd_n nd nuv vss vss nmos_lvt l=20n nfin=1 m={md}
* wire loads of the local nets
Cw_ub ub vss {0.15f*cscale*wscale}
Cw_uv uv vss {0.15f*cscale*wscale}
Cw_nub nub vss {0.15f*cscale*wscale}
Cw_nuv nuv vss {0.15f*cscale*wscale}
Cw_pa1_m0 pa1_m0 vss {0.15f*cscale*wscale}
Cw_pa1_m1 pa1_m1 vss {0.15f*cscale*wscale}
Cw_pa1_m2 pa1_m2 vss {0.15f*cscale*wscale}
Cw_pa1_p1 pa1_p1 vss {0.15f*cscale*wscale}
Cw_pa1_p2 pa1_p2 vss {0.15f*cscale*wscale}
Cw_pa2_m0 pa2_m0 vss {0.15f*cscale*wscale}
Cw_pa2_m1 pa2_m1 vss {0.15f*cscale*wscale}
Cw_pa2_m2 pa2_m2 vss {0.15f*cscale*wscale}
Cw_pa2_p1 pa2_p1 vss {0.15f*cscale*wscale}
Cw_pa2_p2 pa2_p2 vss {0.15f*cscale*wscale}
Cw_na1_m0 na1_m0 vss {0.15f*cscale*wscale}
Cw_na1_m1 na1_m1 vss {0.15f*cscale*wscale}
Cw_na1_m2 na1_m2 vss {0.15f*cscale*wscale}
Cw_na1_p1 na1_p1 vss {0.15f*cscale*wscale}
Cw_na1_p2 na1_p2 vss {0.15f*cscale*wscale}
Cw_na2_m0 na2_m0 vss {0.15f*cscale*wscale}
Cw_na2_m1 na2_m1 vss {0.15f*cscale*wscale}
Cw_na2_m2 na2_m2 vss {0.15f*cscale*wscale}
Cw_na2_p1 na2_p1 vss {0.15f*cscale*wscale}
Cw_na2_p2 na2_p2 vss {0.15f*cscale*wscale}
.ends predrv
