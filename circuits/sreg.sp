* sreg: swing regulator
.subckt sreg iref rext s0 s1 s2 s3 en vref vs ib_r rdy vdd vss
.param vs_nom = {0.25/0.845}                 ; V_s at code 8: 250 mVppd at the receiver / 0.845, the static gain of driver, channel and receiver
.param vref_nom = 0.3                        ; iref x R_ext = 60 uA x 5.00 kOhm
.param m_ext = {nint(140*vref_nom/vs_nom)}   ; P_ext units per 140 DAC units: 142
.param beta = 0.8                            ; V_s divider ratio seen by A (tap 15 = 0.284 V < V_ref)
.param wwin = 0.06                           ; rdy window, +-6 % of V_s
.param rlad = 25k                            ; ladder unit: 177 units, 4.4 MOhm, 0.11 % shunt on R_ext
.param n_top = {m_ext/beta - 5k/rlad - 168}  ; ladder top, units (9.3): tap u = beta vs_eff u/140 with R_ext's shunt
.param rpu = {0.15*m_ext/60u}                ; PMOS unit source resistor: 0.15 V at I_u (355 kOhm)
.param rnu = {0.2*m_ext/60u}                 ; NMOS unit source resistor: 0.2 V at I_u (473 kOhm)
.param rdiv = 200k                           ; V_s divider, 1.3 uA
.param rx = 2.5k                             ; pass-gate load of N_m1

* bias: unit 24 fins at iref/m_ext
Nref iref iref nref_s vss nmos_lvt l=20n nfin=4 nf=6 m={m_ext}   ; m_ext units, 3408 fins: 18 nA/fin, weak inversion (gmid_nmos_tt gm/ID ~ 30), 8x ss_hot's leakage; 0.45 % with N_c
Nc nc_d iref nc_s vss nmos_lvt l=20n nfin=4 nf=6 m=42          ; 42 units: I_c = iref x 42/m_ext = 17.7 uA = P_d (41) + P_u (1), same density as N_ref
Nsw1 pd_d en nc_d vss nmos_lvt l=20n nfin=4 m=2                ; enable switch: cuts I_c when en is low; 8 fins, < 5 mV drop at 15 uA
Npd pd_d pb pd_s vdd pmos_lvt l=20n nfin=4 nf=6 m=41           ; P master, 41 units, 15 nA/fin; its drain held at ~V_ref by N_a (no DIBL error against P_ext)
Npu pb pb pus vdd pmos_lvt l=20n nfin=4 nf=6                   ; 1 unit, diode: N_a's current; closes the master loop
Na pb vg pd_d vss nmos_lvt l=20n nfin=4 m=64                   ; common gate: pd_d = vg - Vgs = V_ref (N_rep: same fins, same 0.37 uA); 1.4 nA/fin keeps vg <= 0.45 V at ss_cold
Nrep vg vg rext vss nmos_lvt l=20n nfin=4 m=64                 ; replica of N_a with its source on V_ref
Nprep vg pb2 vdd vdd pmos_lvt l=20n nfin=4                     ; 0.37 uA (= 1 unit) from pb2 into N_rep and R_ext: P_ext is m_ext - 1 units; also starts pb
Npen1 pb en vdd vdd pmos_lvt l=20n nfin=2                      ; en low: pb to VDD, every P unit off
Nc2 nc2_d iref nc2_s vss nmos_lvt l=20n nfin=4 nf=6 m=2        ; 2 units: 0.74 uA for the undegenerated bias pb2 (stage-2 loads)
Nsw2 pb2 en nc2_d vss nmos_lvt l=20n nfin=2                    ; enable switch
Npd2 pb2 pb2 vdd vdd pmos_lvt l=20n nfin=4 m=2                 ; 8 fins at 92 nA/fin; copies 8 fins = 0.74 uA (no source resistor: headroom for vset)
Npen2 pb2 en vdd vdd pmos_lvt l=20n nfin=2                     ; en low: pb2 to VDD

* reference current into R_ext
Npext rext pb pext_s vdd pmos_lvt l=20n nfin=4 nf=6 m={m_ext-1} ; m_ext - 1 units + N_rep's unit = iref; drain at 0.3 V leaves 0.2 V above its 0.15 V resistor
Rvref rext vref {10k*rscale}                                   ; V_ref out to rreg's gate input

* tap ladder on V_ref
Rlad0 t0 vss {84*rlad*rscale}                                  ; 84 units: tap 0 = 0.6 x nominal
Rlad1 t1 t0 {7*rlad*rscale}                                    ; codes 1..8: 7 units (0.05 x nominal)
Rlad2 t2 t1 {7*rlad*rscale}
Rlad3 t3 t2 {7*rlad*rscale}
Rlad4 t4 t3 {7*rlad*rscale}
Rlad5 t5 t4 {7*rlad*rscale}
Rlad6 t6 t5 {7*rlad*rscale}
Rlad7 t7 t6 {7*rlad*rscale}
Rlad8 t8 t7 {7*rlad*rscale}                                    ; tap 8 = 140 units = nominal
Rlad9 t9 t8 {4*rlad*rscale}                                    ; codes 9..15: 4 units (0.2/7 x nominal)
Rlad10 t10 t9 {4*rlad*rscale}
Rlad11 t11 t10 {4*rlad*rscale}
Rlad12 t12 t11 {4*rlad*rscale}
Rlad13 t13 t12 {4*rlad*rscale}
Rlad14 t14 t13 {4*rlad*rscale}
Rlad15 t15 t14 {4*rlad*rscale}                                 ; tap 15 = 168 units = 1.2 x nominal
Rladt rext t15 {n_top*rlad*rscale}                             ; top: tap u = beta x vs_eff x u/140 with the R_ext shunt

* code inverters and tap mux
Ni0p s0b s0 vdd vdd pmos_lvt l=20n nfin=2                      ; static code inverters, minimum size
Ni0n s0b s0 vss vss nmos_lvt l=20n nfin=2
Ni1p s1b s1 vdd vdd pmos_lvt l=20n nfin=2
Ni1n s1b s1 vss vss nmos_lvt l=20n nfin=2
Ni2p s2b s2 vdd vdd pmos_lvt l=20n nfin=2
Ni2n s2b s2 vss vss nmos_lvt l=20n nfin=2
Ni3p s3b s3 vdd vdd pmos_lvt l=20n nfin=2
Ni3n s3b s3 vss vss nmos_lvt l=20n nfin=2
Nmx0a0 m0_0 s0b t0 vss nmos_lvt l=20n nfin=2                   ; 2 fins: ~5 kOhm at Vgs 0.4 V into A's 60 fF, far faster than the ladder's 1 MOhm
Nmx0b0 m0_0 s0 t1 vss nmos_lvt l=20n nfin=2
Nmx0a1 m0_1 s0b t2 vss nmos_lvt l=20n nfin=2
Nmx0b1 m0_1 s0 t3 vss nmos_lvt l=20n nfin=2
Nmx0a2 m0_2 s0b t4 vss nmos_lvt l=20n nfin=2
Nmx0b2 m0_2 s0 t5 vss nmos_lvt l=20n nfin=2
Nmx0a3 m0_3 s0b t6 vss nmos_lvt l=20n nfin=2
Nmx0b3 m0_3 s0 t7 vss nmos_lvt l=20n nfin=2
Nmx0a4 m0_4 s0b t8 vss nmos_lvt l=20n nfin=2
Nmx0b4 m0_4 s0 t9 vss nmos_lvt l=20n nfin=2
Nmx0a5 m0_5 s0b t10 vss nmos_lvt l=20n nfin=2
Nmx0b5 m0_5 s0 t11 vss nmos_lvt l=20n nfin=2
Nmx0a6 m0_6 s0b t12 vss nmos_lvt l=20n nfin=2
Nmx0b6 m0_6 s0 t13 vss nmos_lvt l=20n nfin=2
Nmx0a7 m0_7 s0b t14 vss nmos_lvt l=20n nfin=2
Nmx0b7 m0_7 s0 t15 vss nmos_lvt l=20n nfin=2
Nmx1a0 m1_0 s1b m0_0 vss nmos_lvt l=20n nfin=2
Nmx1b0 m1_0 s1 m0_1 vss nmos_lvt l=20n nfin=2
Nmx1a1 m1_1 s1b m0_2 vss nmos_lvt l=20n nfin=2
Nmx1b1 m1_1 s1 m0_3 vss nmos_lvt l=20n nfin=2
Nmx1a2 m1_2 s1b m0_4 vss nmos_lvt l=20n nfin=2
Nmx1b2 m1_2 s1 m0_5 vss nmos_lvt l=20n nfin=2
Nmx1a3 m1_3 s1b m0_6 vss nmos_lvt l=20n nfin=2
Nmx1b3 m1_3 s1 m0_7 vss nmos_lvt l=20n nfin=2
Nmx2a0 m2_0 s2b m1_0 vss nmos_lvt l=20n nfin=2
Nmx2b0 m2_0 s2 m1_1 vss nmos_lvt l=20n nfin=2
Nmx2a1 m2_1 s2b m1_2 vss nmos_lvt l=20n nfin=2
Nmx2b1 m2_1 s2 m1_3 vss nmos_lvt l=20n nfin=2
Nmx3a vt s3b m2_0 vss nmos_lvt l=20n nfin=2
Nmx3b vt s3 m2_1 vss nmos_lvt l=20n nfin=2

* V_s divider and rdy window
Rdv1 vs fbh {rdiv*(1-beta/(1-wwin))*rscale}                    ; 200 kOhm in all: 1.3 uA from V_s
Rdv2 fbh fb {rdiv*(beta/(1-wwin)-beta)*rscale}
Rdv3 fb fbl {rdiv*(beta-beta/(1+wwin))*rscale}
Rdv4 fbl vss {rdiv*beta/(1+wwin)*rscale}

* amplifier A, outer loop
Npta tail pb pta_s vdd pmos_lvt l=20n nfin=4 nf=6 m=14         ; tail 14 units = 5.15 uA
Np1 oa1 fb tail vdd pmos_lvt l=20n nfin=4 nf=8 m=64            ; 2048 fins: sigma_Vt 0.66 mV each (pair 0.94 mV); 1.3 nA/fin, gm/ID ~ 30 (gmid_pmos_tt)
Np2 ob1 vt tail vdd pmos_lvt l=20n nfin=4 nf=8 m=64            ; fb side feeds the P mirror: oa falls when V_s rises
Nl3 oa1 oa1 nl3_s vss nmos_lvt l=20n nfin=4 nf=8 m=32          ; 1024 fins, 16 kOhm (41 mV): each N mirror's offset x 0.45 at the input; 2.5 nA/fin > ss_hot leakage (1.8 nA/fin at Vgs = 0)
Nl4 pm oa1 nl4_s vss nmos_lvt l=20n nfin=4 nf=8 m=32
Nl5 ob1 ob1 nl5_s vss nmos_lvt l=20n nfin=4 nf=8 m=32
Nl6 oa ob1 nl6_s vss nmos_lvt l=20n nfin=4 nf=8 m=32
Npm pm pm pm_s vdd pmos_lvt l=20n nfin=4 nf=8 m=8              ; P mirror 256 fins (10 nA/fin), 0.15 V degeneration: offset x 0.18 at the input
Npm2 oa pm pm2_s vdd pmos_lvt l=20n nfin=4 nf=8 m=8
Npsf vset oa vss vdd pmos_lvt l=20n nfin=4 m=32                ; source follower, 128 fins at 23 nA/fin: vset = oa + ~0.1..0.22 V keeps oa near pm (A is balanced only when Nl6, Npm2 see their diodes' drain voltages)
Npsb vset pb2 vdd vdd pmos_lvt l=20n nfin=4 m=8                ; 2.9 uA follower bias: 1/gm_sf ~ 11 kOhm with Cvset: pole ~ 14 MHz
Nens vset enb vss vss nmos_lvt l=20n nfin=2                    ; en low: vset to 0, N_m1 off, R_x pulls the pass gate to VDD
Neoa oa enb vss vss nmos_lvt l=20n nfin=2                      ; en low: oa to 0, so A ramps vset up from 0 at start-up (V_s rose to 0.43 V without it)

* inner loop and pass device
Nm1 x vset vs vss nmos_lvt l=20n nfin=4 m=256                  ; common gate, 1024 fins at ~0.1 mA (Vsg_pass / R_x, 0.1 uA/fin): vset <= 0.55 V at ss_cold, code 15 (sreg_dc)
Npass vs x vdd vdd pmos_lvt l=20n nfin=4 m=576                 ; 2304 fins: 2.9 mA at ss_cold, code 15, with x = V_s + 0.05 V (sreg_dc); ~1 uA/fin, gm/ID ~ 20 at tt (gmid_pmos_tt); 4608 fins: no ss_cold operating point

* ib_r DAC
Ndb ib_r pb dbs vdd pmos_lvt l=20n nfin=4 nf=6 m=84            ; base 84 units (code 0 = 0.6 x)
Nd3 d3d pb d3s vdd pmos_lvt l=20n nfin=4 nf=6 m=56             ; s3: +56 units (code 8 = 140 units)
Nw3 ib_r s3b d3d vdd pmos_lvt l=20n nfin=4 m=4                 ; switch, 16 fins: < 15 mV at 20.6 uA
Nda0 da0d pb da0s vdd pmos_lvt l=20n nfin=4 nf=6 m=7           ; s0 and not s3: 7 units
Nwa0 ib_r ga0 da0d vdd pmos_lvt l=20n nfin=2                   ; switch
Nda1 da1d pb da1s vdd pmos_lvt l=20n nfin=4 nf=6 m=14          ; s1 and not s3: 14 units
Nwa1 ib_r ga1 da1d vdd pmos_lvt l=20n nfin=4
Nda2 da2d pb da2s vdd pmos_lvt l=20n nfin=4 nf=6 m=28          ; s2 and not s3: 28 units
Nwa2 ib_r ga2 da2d vdd pmos_lvt l=20n nfin=4 m=2
Ndb0 db0d pb db0s vdd pmos_lvt l=20n nfin=4 nf=6 m=4           ; s0 and s3: 4 units
Nwb0 ib_r gb0 db0d vdd pmos_lvt l=20n nfin=2
Ndb1 db1d pb db1s vdd pmos_lvt l=20n nfin=4 nf=6 m=8           ; s1 and s3: 8 units
Nwb1 ib_r gb1 db1d vdd pmos_lvt l=20n nfin=2
Ndb2 db2d pb db2s vdd pmos_lvt l=20n nfin=4 nf=6 m=16          ; s2 and s3: 16 units
Nwb2 ib_r gb2 db2d vdd pmos_lvt l=20n nfin=4
* DAC switch gates
Nga0p ga0 s0 vdd vdd pmos_lvt l=20n nfin=2
Nga0q ga0 s3b vdd vdd pmos_lvt l=20n nfin=2
Nga0n ga0 s0 ga0x vss nmos_lvt l=20n nfin=2
Nga0m ga0x s3b vss vss nmos_lvt l=20n nfin=2
Nga1p ga1 s1 vdd vdd pmos_lvt l=20n nfin=2
Nga1q ga1 s3b vdd vdd pmos_lvt l=20n nfin=2
Nga1n ga1 s1 ga1x vss nmos_lvt l=20n nfin=2
Nga1m ga1x s3b vss vss nmos_lvt l=20n nfin=2
Nga2p ga2 s2 vdd vdd pmos_lvt l=20n nfin=2
Nga2q ga2 s3b vdd vdd pmos_lvt l=20n nfin=2
Nga2n ga2 s2 ga2x vss nmos_lvt l=20n nfin=2
Nga2m ga2x s3b vss vss nmos_lvt l=20n nfin=2
Ngb0p gb0 s0 vdd vdd pmos_lvt l=20n nfin=2
Ngb0q gb0 s3 vdd vdd pmos_lvt l=20n nfin=2
Ngb0n gb0 s0 gb0x vss nmos_lvt l=20n nfin=2
Ngb0m gb0x s3 vss vss nmos_lvt l=20n nfin=2
Ngb1p gb1 s1 vdd vdd pmos_lvt l=20n nfin=2
Ngb1q gb1 s3 vdd vdd pmos_lvt l=20n nfin=2
Ngb1n gb1 s1 gb1x vss nmos_lvt l=20n nfin=2
Ngb1m gb1x s3 vss vss nmos_lvt l=20n nfin=2
Ngb2p gb2 s2 vdd vdd pmos_lvt l=20n nfin=2
Ngb2q gb2 s3 vdd vdd pmos_lvt l=20n nfin=2
Ngb2n gb2 s2 gb2x vss nmos_lvt l=20n nfin=2
Ngb2m gb2x s3 vss vss nmos_lvt l=20n nfin=2

* rdy comparators
Nptl tl pb ptl_s vdd pmos_lvt l=20n nfin=4 nf=6 m=3            ; tail 3 units = 1.1 uA
Ncl1 ola fbh tl vdd pmos_lvt l=20n nfin=4 nf=8 m=8             ; 256 fins: sigma 2.65 mV for the pair, window 6 % = 14 mV at fbh
Ncl2 ol vt tl vdd pmos_lvt l=20n nfin=4 nf=8 m=8               ; ol high when fbh > vt (V_s above 94 %)
Ncl3 ola ola vss vss nmos_lvt l=20n nfin=4 nf=8 m=4            ; 128-fin mirror
Ncl4 ol ola vss vss nmos_lvt l=20n nfin=4 nf=8 m=4
Ncl5 cl ol vss vss nmos_lvt l=20n nfin=4 m=8                   ; gain stage: cl low (ok) when ol high; 32 fins outpull 0.18 uA from ol = 0.15 V at ss_cold
Ncl6 cl pb2 vdd vdd pmos_lvt l=20n nfin=2                      ; 2 fins of pb2: 0.18 uA pull-up
Npth th pb pth_s vdd pmos_lvt l=20n nfin=4 nf=6 m=3            ; tail 3 units
Nch1 oha vt th vdd pmos_lvt l=20n nfin=4 nf=8 m=8              ; oh high when vt > fbl (V_s below 106 %)
Nch2 oh fbl th vdd pmos_lvt l=20n nfin=4 nf=8 m=8
Nch3 oha oha vss vss nmos_lvt l=20n nfin=4 nf=8 m=4
Nch4 oh oha vss vss nmos_lvt l=20n nfin=4 nf=8 m=4
Nch5 ch oh vss vss nmos_lvt l=20n nfin=4 m=8
Nch6 ch pb2 vdd vdd pmos_lvt l=20n nfin=2
Necl cl en vdd vdd pmos_lvt l=20n nfin=2                       ; en low: cl, ch high (not in regulation), no rdy glitch when en rises
Nech ch en vdd vdd pmos_lvt l=20n nfin=2
Nei1p enb en vdd vdd pmos_lvt l=20n nfin=2                     ; enb = NOT en
Nei1n enb en vss vss nmos_lvt l=20n nfin=2
Nrd1p rdx1 cl vdd vdd pmos_lvt l=20n nfin=4                    ; NOR3 (cl, ch, enb): 3-stack pull-up 4 fins, drives a logic input
Nrd2p rdx2 ch rdx1 vdd pmos_lvt l=20n nfin=4
Nrd3p rdy enb rdx2 vdd pmos_lvt l=20n nfin=4
Nrd1n rdy cl vss vss nmos_lvt l=20n nfin=2
Nrd2n rdy ch vss vss nmos_lvt l=20n nfin=2
Nrd3n rdy enb vss vss nmos_lvt l=20n nfin=2

* passives
Rnref nref_s vss {rnu/m_ext*rscale}                            ; 3.33 kOhm: 0.2 V at 60 uA
Rnc nc_s vss {rnu/42*rscale}
Rnc2 nc2_s vss {rnu/2*rscale}
Rpd vdd pd_s {rpu/41*rscale}                                   ; 0.15 V at 15.1 uA
Rpext vdd pext_s {rpu/(m_ext-1)*rscale}                        ; 2.5 kOhm: 0.15 V at 59.6 uA
Rpu vdd pus {rpu*rscale}
Cpb vdd pb {0.5p*cscale}                                      ; master-loop compensation: dominant pole at pb (its pd_d pole is ~60 MHz)
Rpta vdd pta_s {rpu/14*rscale}
Rptl vdd ptl_s {rpu/3*rscale}
Rpth vdd pth_s {rpu/3*rscale}
Rdb vdd dbs {rpu/84*rscale}
Rd3 vdd d3s {rpu/56*rscale}
Rda0 vdd da0s {rpu/7*rscale}
Rda1 vdd da1s {rpu/14*rscale}
Rda2 vdd da2s {rpu/28*rscale}
Rdb0 vdd db0s {rpu/4*rscale}
Rdb1 vdd db1s {rpu/8*rscale}
Rdb2 vdd db2s {rpu/16*rscale}
Rl3 nl3_s vss {16k*rscale}                                     ; 41 mV at 2.58 uA
Rl4 nl4_s vss {16k*rscale}
Rl5 nl5_s vss {16k*rscale}
Rl6 nl6_s vss {16k*rscale}
Rpm vdd pm_s {58k*rscale}                                      ; 0.15 V at 2.58 uA
Rpm2 vdd pm2_s {58k*rscale}
Cvset vset vss {1p*cscale}                                     ; holds N_m1's gate still at the inner loop's crossover (Cgs 30 fF: was a ~100 MHz pole, PM 40 deg)
Ca oa vss {4p*cscale}                                          ; A's unity gain beta gm_in / (2 pi Ca) ~ 3 MHz, well below the inner loop's 100+ MHz
Rx vdd x {rx*rscale}                                           ; gm1 R_x = (gm/ID)_1 x Vsg_pass ~ 6; pass-gate pole 1/(2 pi R_x C_x) > 1 GHz (C_x ~ 0.1 pF)
Crext rext vss {5p*cscale}                                     ; filters I_ext noise on V_ref: 25 ns with R_ext
Cvs vs vss {200p*cscale}                                       ; bypass (>= 100 pF): closes the termination path; 0.2 mV per UI of 0.55 mA; 200 pF keeps the loop's unity gain under 0.5 GHz

* wire loads
Cw_nref_s nref_s vss {0.15f*cscale*wscale}
Cw_nc_d nc_d vss {0.15f*cscale*wscale}
Cw_nc_s nc_s vss {0.15f*cscale*wscale}
Cw_pb pb vss {0.15f*cscale*wscale}
Cw_pd_s pd_s vss {0.15f*cscale*wscale}
Cw_pd_d pd_d vss {0.15f*cscale*wscale}
Cw_pus pus vss {0.15f*cscale*wscale}
Cw_vg vg vss {0.15f*cscale*wscale}
Cw_nc2_d nc2_d vss {0.15f*cscale*wscale}
Cw_nc2_s nc2_s vss {0.15f*cscale*wscale}
Cw_pb2 pb2 vss {0.15f*cscale*wscale}
Cw_pext_s pext_s vss {0.15f*cscale*wscale}
Cw_t0 t0 vss {0.15f*cscale*wscale}
Cw_t1 t1 vss {0.15f*cscale*wscale}
Cw_t2 t2 vss {0.15f*cscale*wscale}
Cw_t3 t3 vss {0.15f*cscale*wscale}
Cw_t4 t4 vss {0.15f*cscale*wscale}
Cw_t5 t5 vss {0.15f*cscale*wscale}
Cw_t6 t6 vss {0.15f*cscale*wscale}
Cw_t7 t7 vss {0.15f*cscale*wscale}
Cw_t8 t8 vss {0.15f*cscale*wscale}
Cw_t9 t9 vss {0.15f*cscale*wscale}
Cw_t10 t10 vss {0.15f*cscale*wscale}
Cw_t11 t11 vss {0.15f*cscale*wscale}
Cw_t12 t12 vss {0.15f*cscale*wscale}
Cw_t13 t13 vss {0.15f*cscale*wscale}
Cw_t14 t14 vss {0.15f*cscale*wscale}
Cw_t15 t15 vss {0.15f*cscale*wscale}
Cw_s0b s0b vss {0.15f*cscale*wscale}
Cw_s1b s1b vss {0.15f*cscale*wscale}
Cw_s2b s2b vss {0.15f*cscale*wscale}
Cw_s3b s3b vss {0.15f*cscale*wscale}
Cw_m0_0 m0_0 vss {0.15f*cscale*wscale}
Cw_m0_1 m0_1 vss {0.15f*cscale*wscale}
Cw_m0_2 m0_2 vss {0.15f*cscale*wscale}
Cw_m0_3 m0_3 vss {0.15f*cscale*wscale}
Cw_m0_4 m0_4 vss {0.15f*cscale*wscale}
Cw_m0_5 m0_5 vss {0.15f*cscale*wscale}
Cw_m0_6 m0_6 vss {0.15f*cscale*wscale}
Cw_m0_7 m0_7 vss {0.15f*cscale*wscale}
Cw_m1_0 m1_0 vss {0.15f*cscale*wscale}
Cw_m1_1 m1_1 vss {0.15f*cscale*wscale}
Cw_m1_2 m1_2 vss {0.15f*cscale*wscale}
Cw_m1_3 m1_3 vss {0.15f*cscale*wscale}
Cw_m2_0 m2_0 vss {0.15f*cscale*wscale}
Cw_m2_1 m2_1 vss {0.15f*cscale*wscale}
Cw_vt vt vss {0.15f*cscale*wscale}
Cw_fbh fbh vss {0.15f*cscale*wscale}
Cw_fb fb vss {0.15f*cscale*wscale}
Cw_fbl fbl vss {0.15f*cscale*wscale}
Cw_tail tail vss {0.15f*cscale*wscale}
Cw_pta_s pta_s vss {0.15f*cscale*wscale}
Cw_oa1 oa1 vss {0.15f*cscale*wscale}
Cw_ob1 ob1 vss {0.15f*cscale*wscale}
Cw_nl3_s nl3_s vss {0.15f*cscale*wscale}
Cw_nl4_s nl4_s vss {0.15f*cscale*wscale}
Cw_nl5_s nl5_s vss {0.15f*cscale*wscale}
Cw_nl6_s nl6_s vss {0.15f*cscale*wscale}
Cw_pm pm vss {0.15f*cscale*wscale}
Cw_pm_s pm_s vss {0.15f*cscale*wscale}
Cw_pm2_s pm2_s vss {0.15f*cscale*wscale}
Cw_oa oa vss {0.15f*cscale*wscale}
Cw_vset vset vss {0.15f*cscale*wscale}
Cw_x x vss {0.15f*cscale*wscale}
Cw_dbs dbs vss {0.15f*cscale*wscale}
Cw_d3s d3s vss {0.15f*cscale*wscale}
Cw_d3d d3d vss {0.15f*cscale*wscale}
Cw_da0s da0s vss {0.15f*cscale*wscale}
Cw_da0d da0d vss {0.15f*cscale*wscale}
Cw_da1s da1s vss {0.15f*cscale*wscale}
Cw_da1d da1d vss {0.15f*cscale*wscale}
Cw_da2s da2s vss {0.15f*cscale*wscale}
Cw_da2d da2d vss {0.15f*cscale*wscale}
Cw_db0s db0s vss {0.15f*cscale*wscale}
Cw_db0d db0d vss {0.15f*cscale*wscale}
Cw_db1s db1s vss {0.15f*cscale*wscale}
Cw_db1d db1d vss {0.15f*cscale*wscale}
Cw_db2s db2s vss {0.15f*cscale*wscale}
Cw_db2d db2d vss {0.15f*cscale*wscale}
Cw_ga0 ga0 vss {0.15f*cscale*wscale}
Cw_ga1 ga1 vss {0.15f*cscale*wscale}
Cw_ga2 ga2 vss {0.15f*cscale*wscale}
Cw_gb0 gb0 vss {0.15f*cscale*wscale}
Cw_gb1 gb1 vss {0.15f*cscale*wscale}
Cw_gb2 gb2 vss {0.15f*cscale*wscale}
Cw_ga0x ga0x vss {0.15f*cscale*wscale}
Cw_ga1x ga1x vss {0.15f*cscale*wscale}
Cw_ga2x ga2x vss {0.15f*cscale*wscale}
Cw_gb0x gb0x vss {0.15f*cscale*wscale}
Cw_gb1x gb1x vss {0.15f*cscale*wscale}
Cw_gb2x gb2x vss {0.15f*cscale*wscale}
Cw_tl tl vss {0.15f*cscale*wscale}
Cw_ptl_s ptl_s vss {0.15f*cscale*wscale}
Cw_ola ola vss {0.15f*cscale*wscale}
Cw_ol ol vss {0.15f*cscale*wscale}
Cw_cl cl vss {0.15f*cscale*wscale}
Cw_th th vss {0.15f*cscale*wscale}
Cw_pth_s pth_s vss {0.15f*cscale*wscale}
Cw_oha oha vss {0.15f*cscale*wscale}
Cw_oh oh vss {0.15f*cscale*wscale}
Cw_ch ch vss {0.15f*cscale*wscale}
Cw_enb enb vss {0.15f*cscale*wscale}
Cw_rdx1 rdx1 vss {0.15f*cscale*wscale}
Cw_rdx2 rdx2 vss {0.15f*cscale*wscale}
.ends sreg
