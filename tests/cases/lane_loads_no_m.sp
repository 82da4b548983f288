* rail loads case, garbled: an instance that does not set the m of its device on V_rn
.subckt drv a b outp outn vs vss
Nup_a vs a xa vss nmos_lvt l=20n nfin=8 m=4
Rup_a xa outp {1k}
Nup_b vs b xb vss nmos_lvt l=20n nfin=8 m=2
Rup_b outn xb {2k}
Ndn_a outp b vss vss nmos_lvt l=20n nfin=4
.ends drv
.subckt predrv in pu pd vrp vrn vdd vss mu=1
Npu_p pu in vrp vdd pmos_lvt l=20n nfin=3 m={mu}
Npu_n pu in vss vss nmos_lvt l=20n nfin=1 m={mu}
Npd_p pd in vrn vdd pmos_lvt l=20n nfin=3 m={md}
.ends predrv
.subckt txdrv a b outp outn vs vrp vrn vdd vss
xp_a a a_pu a_pd vrp vrn vdd vss predrv mu=3 md=2
xp_b b b_pu
+ b_pd vrp vrn vdd vss predrv mu=5
xdrv a_pu b_pu outp outn vs vss drv
.ends txdrv
