* predrv: predriver of one leg group of the driver, P side and N side.
* A leg of the group pulls up when  U = x.(s + y) + t.y  (x, y full-rate symbol bits, s, t static selects):
*   main m: x = m, s = 1, t = 0 -> m            main l: x = m, s = 0, t = 1 -> l (y = l)
*   m AND l: s = t = 0 -> m.l                   m OR l: s = t = 1 -> m + l
*   upper trim bit: s = tu_i, t = 0 -> tu_i ? m : m.l      sign: s = NOT tu4 -> tu4 ? m.l : m
*   lower trim bit: s = 1, t = td_i -> td_i ? m + l : m    sign: t = NOT td4 -> td4 ? m : m + l
*   post step: x = main bit, y = NOT previous bit, s = NOT de_k, t = de_k -> de_k ? NOT previous : main
* (U = x.s + x.y + y.t; its complement is NOT U = xb.yb + xb.tb + sb.yb: the same form, so each polarity is
* one AOI222 and the pair has equal delay.) The N side in data mode is NOT U of the same inputs, which is the
* same form with x, y complemented and (s, t) -> (NOT t, NOT s); in electrical idle it is U itself. So the N side
* takes its full-rate inputs from drvin (complemented, or not in idle) and its static selects from the idle
* muxes here: sN = idle ? s : NOT t, tN = idle ? t : NOT s.
* Path (both sides, every group alike): drvin stage (VDD) -> AOI222 (VDD) -> final inverter on V_rp (pull-up
* gate, 0..V_rp) or on V_rn (pull-down gate, 0..V_rn). The pull-up gate net is U, the pull-down gate NOT U.
*
* Ports (direction, domain):
*   x xb y yb      in   VDD, 12.8 GBd   P side full-rate bits and complements (from drvin)
*   xn xnb yn ynb  in   VDD, 12.8 GBd   N side full-rate bits (complemented by drvin in data mode)
*   s t            in   VDD, static     the group's selects (codes, de-emphasis, or tied to vdd / vss)
*   idle idleb     in   VDD, static     electrical idle and its complement (from drvin)
*   pu pd          out  V_rp, V_rn      P side pull-up and pull-down gate nets of the group's legs
*   nu nd          out  V_rp, V_rn      N side pull-up and pull-down gate nets
*   vrp vrn        in                   predriver rails from rreg (<= VDD - 60 mV)
*   vdd vss
* Parameters: mu, md = multiplier of the final pull-up and pull-down gate inverters; ms = multiplier of the
*   AOI222 stage (set per group in txdrv from the group's units: see there).
* Load sized for: per unit of the group, 9 pull-up fins on pu/nu and 3 pull-down fins on pd/nd (circuits/drv.sp).
* Plan budget: predrivers and rreg 1.8 mW at tt together.
*
.subckt predrv x xb y yb xn xnb yn ynb s t idle idleb pu pd nu nd vrp vrn vdd vss mu=1 md=1 ms=1
* -- static selects (1 fin: static nets, no speed needed; tables/summary_tt.csv: I_off 0.14 nA a fin) --
Nsb_p sb s vdd vdd pmos_lvt l=20n nfin=1
Nsb_n sb s vss vss nmos_lvt l=20n nfin=1
Ntb_p tb t vdd vdd pmos_lvt l=20n nfin=1
Ntb_n tb t vss vss nmos_lvt l=20n nfin=1
* snb = NOT(idle.s + idleb.tb) (AOI22), sn = NOT snb; tnb = NOT(idle.t + idleb.sb), tn = NOT tnb
Nsn1 snb idle sm1 vss nmos_lvt l=20n nfin=1
Nsn2 sm1 s vss vss nmos_lvt l=20n nfin=1
Nsn3 snb idleb sm2 vss nmos_lvt l=20n nfin=1
Nsn4 sm2 tb vss vss nmos_lvt l=20n nfin=1
Nsn5 sp1 idle vdd vdd pmos_lvt l=20n nfin=1
Nsn6 sp1 s vdd vdd pmos_lvt l=20n nfin=1
Nsn7 snb idleb sp1 vdd pmos_lvt l=20n nfin=1
Nsn8 snb tb sp1 vdd pmos_lvt l=20n nfin=1
Nsn_p sn snb vdd vdd pmos_lvt l=20n nfin=1
Nsn_n sn snb vss vss nmos_lvt l=20n nfin=1
Ntn1 tnb idle tm1 vss nmos_lvt l=20n nfin=1
Ntn2 tm1 t vss vss nmos_lvt l=20n nfin=1
Ntn3 tnb idleb tm2 vss nmos_lvt l=20n nfin=1
Ntn4 tm2 sb vss vss nmos_lvt l=20n nfin=1
Ntn5 tp1 idle vdd vdd pmos_lvt l=20n nfin=1
Ntn6 tp1 t vdd vdd pmos_lvt l=20n nfin=1
Ntn7 tnb idleb tp1 vdd pmos_lvt l=20n nfin=1
Ntn8 tnb sb tp1 vdd pmos_lvt l=20n nfin=1
Ntn_p tn tnb vdd vdd pmos_lvt l=20n nfin=1
Ntn_n tn tnb vss vss nmos_lvt l=20n nfin=1
* -- stage 1: AOI222 x4 (P: ub, uv; N: nub, nuv), ms x (2 N fins, 3 P fins): three-high PMOS stack,
*    3 P fins for rise ~ fall into the final inverters' input (tables/delay_inv_tt.csv, P/N 1.17 for equal edges)
* P side, ub = NOT(x.s + x.y + y.t) = NOT U (full-rate inputs next to the output, static selects on the rail side)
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
* P side, uv = NOT(xb.yb + xb.tb + sb.yb) = U (full-rate inputs next to the output, static selects on the rail side)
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
* N side, nub = NOT(xn.sn + xn.yn + yn.tn) (full-rate inputs next to the output, static selects on the rail side)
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
* N side, nuv = NOT(xnb.ynb + xnb.tnb + snb.ynb) (full-rate inputs next to the output, static selects on the rail side)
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
* -- final inverters on the rails: P fins 2:1 (the PMOS sees only V_r - 0 of gate drive, the NMOS VDD),
*    mu, md from the group's units (txdrv) so that each gate net's 20-80 % edge stays within ~20 ps at ss
Npu_p pu ub vrp vdd pmos_lvt l=20n nfin=2 m={mu}
Npu_n pu ub vss vss nmos_lvt l=20n nfin=1 m={mu}
Npd_p pd uv vrn vdd pmos_lvt l=20n nfin=2 m={md}
Npd_n pd uv vss vss nmos_lvt l=20n nfin=1 m={md}
Nnu_p nu nub vrp vdd pmos_lvt l=20n nfin=2 m={mu}
Nnu_n nu nub vss vss nmos_lvt l=20n nfin=1 m={mu}
Nnd_p nd nuv vrn vdd pmos_lvt l=20n nfin=2 m={md}
Nnd_n nd nuv vss vss nmos_lvt l=20n nfin=1 m={md}
* -- wire loads of the local nets --
Cw_sb sb vss {0.15f*cscale*wscale}
Cw_tb tb vss {0.15f*cscale*wscale}
Cw_snb snb vss {0.15f*cscale*wscale}
Cw_sn sn vss {0.15f*cscale*wscale}
Cw_tnb tnb vss {0.15f*cscale*wscale}
Cw_tn tn vss {0.15f*cscale*wscale}
Cw_sm1 sm1 vss {0.15f*cscale*wscale}
Cw_sm2 sm2 vss {0.15f*cscale*wscale}
Cw_sp1 sp1 vss {0.15f*cscale*wscale}
Cw_tm1 tm1 vss {0.15f*cscale*wscale}
Cw_tm2 tm2 vss {0.15f*cscale*wscale}
Cw_tp1 tp1 vss {0.15f*cscale*wscale}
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
