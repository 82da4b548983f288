* txdrv: the driver's wiring level: drvin (full-rate P/N copies, idle polarity, static complements), one predrv
* per leg group (18 groups), and drv (the N-over-N legs of both sides). No devices here.
*
* Ports (direction, domain):
*   mm mmb ml mlb pm pmb pl plb  in   VDD, 12.8 GBd  q/qb of the 4:1 muxes: main m, main l, post m, post l
*   tu0..tu4 td0..td4            in   VDD, static    trim codes of the upper (symbol 2) and lower (symbol 1)
*                                                    inner levels, two's complement, bit 4 the sign; +1 raises
*   de0 de1                      in   VDD, static    de-emphasis code n = de0 + 2 de1: n/24 of the driver on the
*                                                    inverted previous symbol
*   idle                         in   VDD, static    electrical idle: N side legs follow the P side
*   outp outn                    out  0..V_s         core side of the pads
*   vs                           in   V_s            driver supply (sreg)
*   vrp vrn                      in   V_rp, V_rn     predriver rails (rreg)
*   vdd vss
* Load sized for: pads 150 fF a side, 100 Ohm differential channel and receiver.
* Plan budget: V_s path 1.3 mW; predrivers and rreg 1.8 mW (tt).
* predrv multipliers per group of k units (benches/blocks/txdrv_edges.sp: 20-80 % at the leg gates at ss):
*   mu = ceil(k/4) (pull-up gate inverter, 9 leg fins a unit), md = ceil(k/8) (pull-down gate, 3 fins a unit),
*   ms = ceil(k/16) (AOI222 stage).
*
.subckt txdrv mm mmb ml mlb pm pmb pl plb tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 de0 de1 idle
+ outp outn vs vrp vrn vdd vss
xin mm mmb ml mlb pm pmb pl plb idle tu4 td4 de0 de1
+ m_p mb_p l_p lb_p pm_p pmb_p pl_p plb_p m_n mb_n l_n lb_n pm_n pmb_n pl_n plb_n
+ idle_s idleb_s tu4b td4b de0b de1b vdd vss drvin
* mm: 64 units, main m (s = 1, t = 0)
xp_mm m_p mb_p l_p lb_p m_n mb_n l_n lb_n vdd vss idle_s idleb_s mm_pu mm_pd mm_nu mm_nd vrp vrn vdd vss predrv mu=16 md=8 ms=4
* ml: 32 units, main l (s = 0, t = 1)
xp_ml m_p mb_p l_p lb_p m_n mb_n l_n lb_n vss vdd idle_s idleb_s ml_pu ml_pd ml_nu ml_nd vrp vrn vdd vss predrv mu=8 md=4 ms=2
* pm0: 6 units, post m, de0 step: de0 ? NOT previous m : m
xp_pm0 m_p mb_p pmb_p pm_p m_n mb_n pmb_n pm_n de0b de0 idle_s idleb_s pm0_pu pm0_pd pm0_nu pm0_nd vrp vrn vdd vss predrv mu=2 md=1 ms=1
* pm1: 12 units, post m, de1 steps
xp_pm1 m_p mb_p pmb_p pm_p m_n mb_n pmb_n pm_n de1b de1 idle_s idleb_s pm1_pu pm1_pd pm1_nu pm1_nd vrp vrn vdd vss predrv mu=3 md=2 ms=1
* pl0: 3 units, post l, de0 step
xp_pl0 l_p lb_p plb_p pl_p l_n lb_n plb_n pl_n de0b de0 idle_s idleb_s pl0_pu pl0_pd pl0_nu pl0_nd vrp vrn vdd vss predrv mu=1 md=1 ms=1
* pl1: 6 units, post l, de1 steps
xp_pl1 l_p lb_p plb_p pl_p l_n lb_n plb_n pl_n de1b de1 idle_s idleb_s pl1_pu pl1_pd pl1_nu pl1_nd vrp vrn vdd vss predrv mu=2 md=1 ms=1
* and: 16 units, m AND l (s = t = 0)
xp_and m_p mb_p l_p lb_p m_n mb_n l_n lb_n vss vss idle_s idleb_s and_pu and_pd and_nu and_nd vrp vrn vdd vss predrv mu=4 md=2 ms=1
* or: 15 units, m OR l (s = t = 1)
xp_or m_p mb_p l_p lb_p m_n mb_n l_n lb_n vdd vdd idle_s idleb_s or_pu or_pd or_nu or_nd vrp vrn vdd vss predrv mu=4 md=2 ms=1
* tu0: 1 units, upper trim bit 0: tu0 ? m : m AND l
xp_tu0 m_p mb_p l_p lb_p m_n mb_n l_n lb_n tu0 vss idle_s idleb_s tu0_pu tu0_pd tu0_nu tu0_nd vrp vrn vdd vss predrv mu=1 md=1 ms=1
* tu1: 2 units, upper trim bit 1: tu1 ? m : m AND l
xp_tu1 m_p mb_p l_p lb_p m_n mb_n l_n lb_n tu1 vss idle_s idleb_s tu1_pu tu1_pd tu1_nu tu1_nd vrp vrn vdd vss predrv mu=1 md=1 ms=1
* tu2: 4 units, upper trim bit 2: tu2 ? m : m AND l
xp_tu2 m_p mb_p l_p lb_p m_n mb_n l_n lb_n tu2 vss idle_s idleb_s tu2_pu tu2_pd tu2_nu tu2_nd vrp vrn vdd vss predrv mu=1 md=1 ms=1
* tu3: 8 units, upper trim bit 3: tu3 ? m : m AND l
xp_tu3 m_p mb_p l_p lb_p m_n mb_n l_n lb_n tu3 vss idle_s idleb_s tu3_pu tu3_pd tu3_nu tu3_nd vrp vrn vdd vss predrv mu=2 md=1 ms=1
* tu4: 16 units, upper trim sign: tu4 ? m AND l : m
xp_tu4 m_p mb_p l_p lb_p m_n mb_n l_n lb_n tu4b vss idle_s idleb_s tu4_pu tu4_pd tu4_nu tu4_nd vrp vrn vdd vss predrv mu=4 md=2 ms=1
* td0: 1 units, lower trim bit 0: td0 ? m OR l : m
xp_td0 m_p mb_p l_p lb_p m_n mb_n l_n lb_n vdd td0 idle_s idleb_s td0_pu td0_pd td0_nu td0_nd vrp vrn vdd vss predrv mu=1 md=1 ms=1
* td1: 2 units, lower trim bit 1: td1 ? m OR l : m
xp_td1 m_p mb_p l_p lb_p m_n mb_n l_n lb_n vdd td1 idle_s idleb_s td1_pu td1_pd td1_nu td1_nd vrp vrn vdd vss predrv mu=1 md=1 ms=1
* td2: 4 units, lower trim bit 2: td2 ? m OR l : m
xp_td2 m_p mb_p l_p lb_p m_n mb_n l_n lb_n vdd td2 idle_s idleb_s td2_pu td2_pd td2_nu td2_nd vrp vrn vdd vss predrv mu=1 md=1 ms=1
* td3: 8 units, lower trim bit 3: td3 ? m OR l : m
xp_td3 m_p mb_p l_p lb_p m_n mb_n l_n lb_n vdd td3 idle_s idleb_s td3_pu td3_pd td3_nu td3_nd vrp vrn vdd vss predrv mu=2 md=1 ms=1
* td4: 16 units, lower trim sign: td4 ? m : m OR l
xp_td4 m_p mb_p l_p lb_p m_n mb_n l_n lb_n vdd td4b idle_s idleb_s td4_pu td4_pd td4_nu td4_nd vrp vrn vdd vss predrv mu=4 md=2 ms=1
xdrv mm_pu mm_pd mm_nu mm_nd ml_pu ml_pd ml_nu ml_nd pm0_pu pm0_pd pm0_nu pm0_nd
+ pm1_pu pm1_pd pm1_nu pm1_nd pl0_pu pl0_pd pl0_nu pl0_nd pl1_pu pl1_pd pl1_nu pl1_nd
+ and_pu and_pd and_nu and_nd or_pu or_pd or_nu or_nd tu0_pu tu0_pd tu0_nu tu0_nd
+ tu1_pu tu1_pd tu1_nu tu1_nd tu2_pu tu2_pd tu2_nu tu2_nd tu3_pu tu3_pd tu3_nu tu3_nd
+ tu4_pu tu4_pd tu4_nu tu4_nd td0_pu td0_pd td0_nu td0_nd td1_pu td1_pd td1_nu td1_nd
+ td2_pu td2_pd td2_nu td2_nd td3_pu td3_pd td3_nu td3_nd td4_pu td4_pd td4_nu td4_nd
+ outp outn vs vss drv
* wire loads of the local nets
Cw_m_p m_p vss {0.15f*cscale*wscale}
Cw_mb_p mb_p vss {0.15f*cscale*wscale}
Cw_l_p l_p vss {0.15f*cscale*wscale}
Cw_lb_p lb_p vss {0.15f*cscale*wscale}
Cw_pm_p pm_p vss {0.15f*cscale*wscale}
Cw_pmb_p pmb_p vss {0.15f*cscale*wscale}
Cw_pl_p pl_p vss {0.15f*cscale*wscale}
Cw_plb_p plb_p vss {0.15f*cscale*wscale}
Cw_m_n m_n vss {0.15f*cscale*wscale}
Cw_mb_n mb_n vss {0.15f*cscale*wscale}
Cw_l_n l_n vss {0.15f*cscale*wscale}
Cw_lb_n lb_n vss {0.15f*cscale*wscale}
Cw_pm_n pm_n vss {0.15f*cscale*wscale}
Cw_pmb_n pmb_n vss {0.15f*cscale*wscale}
Cw_pl_n pl_n vss {0.15f*cscale*wscale}
Cw_plb_n plb_n vss {0.15f*cscale*wscale}
Cw_idle_s idle_s vss {0.15f*cscale*wscale}
Cw_idleb_s idleb_s vss {0.15f*cscale*wscale}
Cw_tu4b tu4b vss {0.15f*cscale*wscale}
Cw_td4b td4b vss {0.15f*cscale*wscale}
Cw_de0b de0b vss {0.15f*cscale*wscale}
Cw_de1b de1b vss {0.15f*cscale*wscale}
Cw_mm_pu mm_pu vss {0.15f*cscale*wscale}
Cw_mm_pd mm_pd vss {0.15f*cscale*wscale}
Cw_mm_nu mm_nu vss {0.15f*cscale*wscale}
Cw_mm_nd mm_nd vss {0.15f*cscale*wscale}
Cw_ml_pu ml_pu vss {0.15f*cscale*wscale}
Cw_ml_pd ml_pd vss {0.15f*cscale*wscale}
Cw_ml_nu ml_nu vss {0.15f*cscale*wscale}
Cw_ml_nd ml_nd vss {0.15f*cscale*wscale}
Cw_pm0_pu pm0_pu vss {0.15f*cscale*wscale}
Cw_pm0_pd pm0_pd vss {0.15f*cscale*wscale}
Cw_pm0_nu pm0_nu vss {0.15f*cscale*wscale}
Cw_pm0_nd pm0_nd vss {0.15f*cscale*wscale}
Cw_pm1_pu pm1_pu vss {0.15f*cscale*wscale}
Cw_pm1_pd pm1_pd vss {0.15f*cscale*wscale}
Cw_pm1_nu pm1_nu vss {0.15f*cscale*wscale}
Cw_pm1_nd pm1_nd vss {0.15f*cscale*wscale}
Cw_pl0_pu pl0_pu vss {0.15f*cscale*wscale}
Cw_pl0_pd pl0_pd vss {0.15f*cscale*wscale}
Cw_pl0_nu pl0_nu vss {0.15f*cscale*wscale}
Cw_pl0_nd pl0_nd vss {0.15f*cscale*wscale}
Cw_pl1_pu pl1_pu vss {0.15f*cscale*wscale}
Cw_pl1_pd pl1_pd vss {0.15f*cscale*wscale}
Cw_pl1_nu pl1_nu vss {0.15f*cscale*wscale}
Cw_pl1_nd pl1_nd vss {0.15f*cscale*wscale}
Cw_and_pu and_pu vss {0.15f*cscale*wscale}
Cw_and_pd and_pd vss {0.15f*cscale*wscale}
Cw_and_nu and_nu vss {0.15f*cscale*wscale}
Cw_and_nd and_nd vss {0.15f*cscale*wscale}
Cw_or_pu or_pu vss {0.15f*cscale*wscale}
Cw_or_pd or_pd vss {0.15f*cscale*wscale}
Cw_or_nu or_nu vss {0.15f*cscale*wscale}
Cw_or_nd or_nd vss {0.15f*cscale*wscale}
Cw_tu0_pu tu0_pu vss {0.15f*cscale*wscale}
Cw_tu0_pd tu0_pd vss {0.15f*cscale*wscale}
Cw_tu0_nu tu0_nu vss {0.15f*cscale*wscale}
Cw_tu0_nd tu0_nd vss {0.15f*cscale*wscale}
Cw_tu1_pu tu1_pu vss {0.15f*cscale*wscale}
Cw_tu1_pd tu1_pd vss {0.15f*cscale*wscale}
Cw_tu1_nu tu1_nu vss {0.15f*cscale*wscale}
Cw_tu1_nd tu1_nd vss {0.15f*cscale*wscale}
Cw_tu2_pu tu2_pu vss {0.15f*cscale*wscale}
Cw_tu2_pd tu2_pd vss {0.15f*cscale*wscale}
Cw_tu2_nu tu2_nu vss {0.15f*cscale*wscale}
Cw_tu2_nd tu2_nd vss {0.15f*cscale*wscale}
Cw_tu3_pu tu3_pu vss {0.15f*cscale*wscale}
Cw_tu3_pd tu3_pd vss {0.15f*cscale*wscale}
Cw_tu3_nu tu3_nu vss {0.15f*cscale*wscale}
Cw_tu3_nd tu3_nd vss {0.15f*cscale*wscale}
Cw_tu4_pu tu4_pu vss {0.15f*cscale*wscale}
Cw_tu4_pd tu4_pd vss {0.15f*cscale*wscale}
Cw_tu4_nu tu4_nu vss {0.15f*cscale*wscale}
Cw_tu4_nd tu4_nd vss {0.15f*cscale*wscale}
Cw_td0_pu td0_pu vss {0.15f*cscale*wscale}
Cw_td0_pd td0_pd vss {0.15f*cscale*wscale}
Cw_td0_nu td0_nu vss {0.15f*cscale*wscale}
Cw_td0_nd td0_nd vss {0.15f*cscale*wscale}
Cw_td1_pu td1_pu vss {0.15f*cscale*wscale}
Cw_td1_pd td1_pd vss {0.15f*cscale*wscale}
Cw_td1_nu td1_nu vss {0.15f*cscale*wscale}
Cw_td1_nd td1_nd vss {0.15f*cscale*wscale}
Cw_td2_pu td2_pu vss {0.15f*cscale*wscale}
Cw_td2_pd td2_pd vss {0.15f*cscale*wscale}
Cw_td2_nu td2_nu vss {0.15f*cscale*wscale}
Cw_td2_nd td2_nd vss {0.15f*cscale*wscale}
Cw_td3_pu td3_pu vss {0.15f*cscale*wscale}
Cw_td3_pd td3_pd vss {0.15f*cscale*wscale}
Cw_td3_nu td3_nu vss {0.15f*cscale*wscale}
Cw_td3_nd td3_nd vss {0.15f*cscale*wscale}
Cw_td4_pu td4_pu vss {0.15f*cscale*wscale}
Cw_td4_pd td4_pd vss {0.15f*cscale*wscale}
Cw_td4_nu td4_nu vss {0.15f*cscale*wscale}
Cw_td4_nd td4_nd vss {0.15f*cscale*wscale}
.ends txdrv
