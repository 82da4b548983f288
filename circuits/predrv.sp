* predrv: the predrivers of the driver's 18 leg groups, P side and N side
.subckt predrv m_p mb_p m_n mb_n mm_pu mm_pd mm_nu mm_nd l_p lb_p l_n lb_n ml_pu ml_pd ml_nu ml_nd
+ pmb_p pm_p pmb_n pm_n de0b de0 pm0_pu pm0_pd pm0_nu pm0_nd de1b de1 pm1_pu pm1_pd pm1_nu pm1_nd
+ plb_p pl_p plb_n pl_n pl0_pu pl0_pd pl0_nu pl0_nd pl1_pu pl1_pd pl1_nu pl1_nd idleb_s idle_s
+ and_pu and_pd and_nu and_nd or_pu or_pd or_nu or_nd tu0 tub0 tusn0 tusnb0 tutn0 tutnb0 tu0_pu
+ tu0_pd tu0_nu tu0_nd tu1 tub1 tusn1 tusnb1 tutn1 tutnb1 tu1_pu tu1_pd tu1_nu tu1_nd tu2 tub2 tusn2
+ tusnb2 tutn2 tutnb2 tu2_pu tu2_pd tu2_nu tu2_nd tu3 tub3 tusn3 tusnb3 tutn3 tutnb3 tu3_pu tu3_pd
+ tu3_nu tu3_nd tu4b tu4 tusn4 tusnb4 tutn4 tutnb4 tu4_pu tu4_pd tu4_nu tu4_nd td0 tdb0 tdsn0 tdsnb0
+ tdtn0 tdtnb0 td0_pu td0_pd td0_nu td0_nd td1 tdb1 tdsn1 tdsnb1 tdtn1 tdtnb1 td1_pu td1_pd td1_nu
+ td1_nd td2 tdb2 tdsn2 tdsnb2 tdtn2 tdtnb2 td2_pu td2_pd td2_nu td2_nd td3 tdb3 tdsn3 tdsnb3 tdtn3
+ tdtnb3 td3_pu td3_pd td3_nu td3_nd td4b td4 tdsn4 tdsnb4 tdtn4 tdtnb4 td4_pu td4_pd td4_nu td4_nd
+ vrp vrn vdd vss
* groups: first stage by select kind (predrv_aoi, predrv_main, predrv_post), final inverters on the rails
* multipliers for k units (benches/blocks/txdrv_edges.sp, 20-80 % at the leg gates at ss):
* mu = ceil(k/4) for 9 pull-up fins a unit, md = ceil(k/8) for 3 pull-down fins, ms = ceil(k/16)
* mm: 64 units, main m
xp_mm m_p mb_p m_n mb_n mm_pu mm_pd mm_nu mm_nd vrp vrn vdd vss predrv_main mu=16 md=8 ms=4
* ml: 32 units, main l
xp_ml l_p lb_p l_n lb_n ml_pu ml_pd ml_nu ml_nd vrp vrn vdd vss predrv_main mu=8 md=4 ms=2
* pm0: 6 units, post m, de0 step: de0 ? NOT previous m : m
xp_pm0 m_p mb_p pmb_p pm_p m_n mb_n pmb_n pm_n de0b de0
+ pm0_pu pm0_pd pm0_nu pm0_nd vrp vrn vdd vss predrv_post mu=2 md=1 ms=1
* pm1: 12 units, post m, de1 steps
xp_pm1 m_p mb_p pmb_p pm_p m_n mb_n pmb_n pm_n de1b de1
+ pm1_pu pm1_pd pm1_nu pm1_nd vrp vrn vdd vss predrv_post mu=3 md=2 ms=1
* pl0: 3 units, post l, de0 step
xp_pl0 l_p lb_p plb_p pl_p l_n lb_n plb_n pl_n de0b de0
+ pl0_pu pl0_pd pl0_nu pl0_nd vrp vrn vdd vss predrv_post mu=1 md=1 ms=1
* pl1: 6 units, post l, de1 steps
xp_pl1 l_p lb_p plb_p pl_p l_n lb_n plb_n pl_n de1b de1
+ pl1_pu pl1_pd pl1_nu pl1_nd vrp vrn vdd vss predrv_post mu=2 md=1 ms=1
* and: 16 units, m AND l (s = t = 0)
xp_and m_p mb_p l_p lb_p m_n mb_n l_n lb_n vss vdd vss vdd idleb_s idle_s idleb_s idle_s
+ and_pu and_pd and_nu and_nd vrp vrn vdd vss predrv_aoi mu=4 md=2 ms=1
* or: 15 units, m OR l (s = t = 1)
xp_or m_p mb_p l_p lb_p m_n mb_n l_n lb_n vdd vss vdd vss idle_s idleb_s idle_s idleb_s
+ or_pu or_pd or_nu or_nd vrp vrn vdd vss predrv_aoi mu=4 md=2 ms=1
* tu0: 1 unit, upper trim bit 0: tu0 ? m : m AND l
xp_tu0 m_p mb_p l_p lb_p m_n mb_n l_n lb_n tu0 tub0 vss vdd tusn0 tusnb0 tutn0 tutnb0
+ tu0_pu tu0_pd tu0_nu tu0_nd vrp vrn vdd vss predrv_aoi mu=1 md=1 ms=1
* tu1: 2 units, upper trim bit 1: tu1 ? m : m AND l
xp_tu1 m_p mb_p l_p lb_p m_n mb_n l_n lb_n tu1 tub1 vss vdd tusn1 tusnb1 tutn1 tutnb1
+ tu1_pu tu1_pd tu1_nu tu1_nd vrp vrn vdd vss predrv_aoi mu=1 md=1 ms=1
* tu2: 4 units, upper trim bit 2: tu2 ? m : m AND l
xp_tu2 m_p mb_p l_p lb_p m_n mb_n l_n lb_n tu2 tub2 vss vdd tusn2 tusnb2 tutn2 tutnb2
+ tu2_pu tu2_pd tu2_nu tu2_nd vrp vrn vdd vss predrv_aoi mu=1 md=1 ms=1
* tu3: 8 units, upper trim bit 3: tu3 ? m : m AND l
xp_tu3 m_p mb_p l_p lb_p m_n mb_n l_n lb_n tu3 tub3 vss vdd tusn3 tusnb3 tutn3 tutnb3
+ tu3_pu tu3_pd tu3_nu tu3_nd vrp vrn vdd vss predrv_aoi mu=2 md=1 ms=1
* tu4: 16 units, upper trim sign: tu4 ? m AND l : m
xp_tu4 m_p mb_p l_p lb_p m_n mb_n l_n lb_n tu4b tu4 vss vdd tusn4 tusnb4 tutn4 tutnb4
+ tu4_pu tu4_pd tu4_nu tu4_nd vrp vrn vdd vss predrv_aoi mu=4 md=2 ms=1
* td0: 1 unit, lower trim bit 0: td0 ? m OR l : m
xp_td0 m_p mb_p l_p lb_p m_n mb_n l_n lb_n vdd vss td0 tdb0 tdsn0 tdsnb0 tdtn0 tdtnb0
+ td0_pu td0_pd td0_nu td0_nd vrp vrn vdd vss predrv_aoi mu=1 md=1 ms=1
* td1: 2 units, lower trim bit 1: td1 ? m OR l : m
xp_td1 m_p mb_p l_p lb_p m_n mb_n l_n lb_n vdd vss td1 tdb1 tdsn1 tdsnb1 tdtn1 tdtnb1
+ td1_pu td1_pd td1_nu td1_nd vrp vrn vdd vss predrv_aoi mu=1 md=1 ms=1
* td2: 4 units, lower trim bit 2: td2 ? m OR l : m
xp_td2 m_p mb_p l_p lb_p m_n mb_n l_n lb_n vdd vss td2 tdb2 tdsn2 tdsnb2 tdtn2 tdtnb2
+ td2_pu td2_pd td2_nu td2_nd vrp vrn vdd vss predrv_aoi mu=1 md=1 ms=1
* td3: 8 units, lower trim bit 3: td3 ? m OR l : m
xp_td3 m_p mb_p l_p lb_p m_n mb_n l_n lb_n vdd vss td3 tdb3 tdsn3 tdsnb3 tdtn3 tdtnb3
+ td3_pu td3_pd td3_nu td3_nd vrp vrn vdd vss predrv_aoi mu=2 md=1 ms=1
* td4: 16 units, lower trim sign: td4 ? m : m OR l
xp_td4 m_p mb_p l_p lb_p m_n mb_n l_n lb_n vdd vss td4b td4 tdsn4 tdsnb4 tdtn4 tdtnb4
+ td4_pu td4_pd td4_nu td4_nd vrp vrn vdd vss predrv_aoi mu=4 md=2 ms=1
.ends predrv

* predrv_aoi: predriver of one leg group whose selects are codes, P side and N side
.subckt predrv_aoi x xb y yb xn xnb yn ynb s sb t tb sn snb tn tnb pu pd nu nd vrp vrn vdd vss mu=1 md=1 ms=1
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
.ends predrv_aoi

* predrv_main: predriver of a main group, whose selects are constants (U = x, U_n = w)
* inverters of the aoi222's drive: its 2-high 2-fin NMOS and 3-high 3-fin PMOS each equal one fin
.subckt predrv_main x xb w wb pu pd nu nd vrp vrn vdd vss mu=1 md=1 ms=1
* input inverters, ms x (1 N, 1 P fin)
Nub_p ub x vdd vdd pmos_lvt l=20n nfin=1 m={ms}
Nub_n ub x vss vss nmos_lvt l=20n nfin=1 m={ms}
Nuv_p uv xb vdd vdd pmos_lvt l=20n nfin=1 m={ms}
Nuv_n uv xb vss vss nmos_lvt l=20n nfin=1 m={ms}
Nnub_p nub w vdd vdd pmos_lvt l=20n nfin=1 m={ms}
Nnub_n nub w vss vss nmos_lvt l=20n nfin=1 m={ms}
Nnuv_p nuv wb vdd vdd pmos_lvt l=20n nfin=1 m={ms}
Nnuv_n nuv wb vss vss nmos_lvt l=20n nfin=1 m={ms}
* final inverters on the rails, as predrv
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
.ends predrv_main

* predrv_post: predriver of a post group, U = s ? x : y on both sides; s and sb are static, so the
* aoi222's consensus term x.y is dropped
.subckt predrv_post x xb y yb xn xnb yn ynb s sb pu pd nu nd vrp vrn vdd vss mu=1 md=1 ms=1
* aoi22 stage, ms x (2 N, 2 P fins): two-high stacks of 2 fins, the aoi222's drive
* P side, ub = NOT(x.s + y.sb)
Npa1_n0a ub x pa1_m0 vss nmos_lvt l=20n nfin=2 m={ms}
Npa1_n0b pa1_m0 s vss vss nmos_lvt l=20n nfin=2 m={ms}
Npa1_n1a ub y pa1_m1 vss nmos_lvt l=20n nfin=2 m={ms}
Npa1_n1b pa1_m1 sb vss vss nmos_lvt l=20n nfin=2 m={ms}
Npa1_p0a pa1_p1 x vdd vdd pmos_lvt l=20n nfin=2 m={ms}
Npa1_p0b pa1_p1 s vdd vdd pmos_lvt l=20n nfin=2 m={ms}
Npa1_p1a ub y pa1_p1 vdd pmos_lvt l=20n nfin=2 m={ms}
Npa1_p1b ub sb pa1_p1 vdd pmos_lvt l=20n nfin=2 m={ms}
* P side, uv = NOT(xb.s + yb.sb)
Npa2_n0a uv xb pa2_m0 vss nmos_lvt l=20n nfin=2 m={ms}
Npa2_n0b pa2_m0 s vss vss nmos_lvt l=20n nfin=2 m={ms}
Npa2_n1a uv yb pa2_m1 vss nmos_lvt l=20n nfin=2 m={ms}
Npa2_n1b pa2_m1 sb vss vss nmos_lvt l=20n nfin=2 m={ms}
Npa2_p0a pa2_p1 xb vdd vdd pmos_lvt l=20n nfin=2 m={ms}
Npa2_p0b pa2_p1 s vdd vdd pmos_lvt l=20n nfin=2 m={ms}
Npa2_p1a uv yb pa2_p1 vdd pmos_lvt l=20n nfin=2 m={ms}
Npa2_p1b uv sb pa2_p1 vdd pmos_lvt l=20n nfin=2 m={ms}
* N side, nub = NOT(xn.s + yn.sb)
Nna1_n0a nub xn na1_m0 vss nmos_lvt l=20n nfin=2 m={ms}
Nna1_n0b na1_m0 s vss vss nmos_lvt l=20n nfin=2 m={ms}
Nna1_n1a nub yn na1_m1 vss nmos_lvt l=20n nfin=2 m={ms}
Nna1_n1b na1_m1 sb vss vss nmos_lvt l=20n nfin=2 m={ms}
Nna1_p0a na1_p1 xn vdd vdd pmos_lvt l=20n nfin=2 m={ms}
Nna1_p0b na1_p1 s vdd vdd pmos_lvt l=20n nfin=2 m={ms}
Nna1_p1a nub yn na1_p1 vdd pmos_lvt l=20n nfin=2 m={ms}
Nna1_p1b nub sb na1_p1 vdd pmos_lvt l=20n nfin=2 m={ms}
* N side, nuv = NOT(xnb.s + ynb.sb)
Nna2_n0a nuv xnb na2_m0 vss nmos_lvt l=20n nfin=2 m={ms}
Nna2_n0b na2_m0 s vss vss nmos_lvt l=20n nfin=2 m={ms}
Nna2_n1a nuv ynb na2_m1 vss nmos_lvt l=20n nfin=2 m={ms}
Nna2_n1b na2_m1 sb vss vss nmos_lvt l=20n nfin=2 m={ms}
Nna2_p0a na2_p1 xnb vdd vdd pmos_lvt l=20n nfin=2 m={ms}
Nna2_p0b na2_p1 s vdd vdd pmos_lvt l=20n nfin=2 m={ms}
Nna2_p1a nuv ynb na2_p1 vdd pmos_lvt l=20n nfin=2 m={ms}
Nna2_p1b nuv sb na2_p1 vdd pmos_lvt l=20n nfin=2 m={ms}
* final inverters on the rails, as predrv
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
Cw_pa1_p1 pa1_p1 vss {0.15f*cscale*wscale}
Cw_pa2_m0 pa2_m0 vss {0.15f*cscale*wscale}
Cw_pa2_m1 pa2_m1 vss {0.15f*cscale*wscale}
Cw_pa2_p1 pa2_p1 vss {0.15f*cscale*wscale}
Cw_na1_m0 na1_m0 vss {0.15f*cscale*wscale}
Cw_na1_m1 na1_m1 vss {0.15f*cscale*wscale}
Cw_na1_p1 na1_p1 vss {0.15f*cscale*wscale}
Cw_na2_m0 na2_m0 vss {0.15f*cscale*wscale}
Cw_na2_m1 na2_m1 vss {0.15f*cscale*wscale}
Cw_na2_p1 na2_p1 vss {0.15f*cscale*wscale}
.ends predrv_post
