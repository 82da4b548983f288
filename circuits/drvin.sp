* drvin: input stage of the predrivers, P and N copies of the four full-rate bits
.subckt drvin mm mmb ml mlb pm pmb pl plb idle_s idleb_s
+ m_p mb_p l_p lb_p pm_p pmb_p pl_p plb_p m_n mb_n l_n lb_n pm_n pmb_n pl_n plb_n vdd vss
* the N copy is the complement in data mode and the bit itself in electrical idle; every copy has one
* matched aoi22 and inverter, so both sides and all groups see the same delay
* each copy: z = aoi22, out = inv(z); P copy z = NOT(q.vdd + qb.vss) = qb, N copy z = NOT(q.idle + qb.idleb)
* aoi22 2 N / 3 P fins: each mux41 output sees 4 aoi22 inputs, 20 fins, ~1.2 fF (tables/summary_tt.csv)
* inverters of m, l 8 N / 10 P fins (P/N 1.17) for ~20 fF of aoi222 inputs in 16 groups; post m, l 3 N / 4 P (2 groups)
* mm: P side
Namp_n1 zmp mm amp_m1 vss nmos_lvt l=20n nfin=2
Namp_n2 amp_m1 vdd vss vss nmos_lvt l=20n nfin=2
Namp_n3 zmp mmb amp_m2 vss nmos_lvt l=20n nfin=2
Namp_n4 amp_m2 vss vss vss nmos_lvt l=20n nfin=2
Namp_p1 amp_p1 vdd vdd vdd pmos_lvt l=20n nfin=3
Namp_p2 amp_p1 mm vdd vdd pmos_lvt l=20n nfin=3
Namp_p3 zmp mmb amp_p1 vdd pmos_lvt l=20n nfin=3
Namp_p4 zmp vss amp_p1 vdd pmos_lvt l=20n nfin=3
Nomp_p m_p zmp vdd vdd pmos_lvt l=20n nfin=10
Nomp_n m_p zmp vss vss nmos_lvt l=20n nfin=8
Nambp_n1 zmbp mmb ambp_m1 vss nmos_lvt l=20n nfin=2
Nambp_n2 ambp_m1 vdd vss vss nmos_lvt l=20n nfin=2
Nambp_n3 zmbp mm ambp_m2 vss nmos_lvt l=20n nfin=2
Nambp_n4 ambp_m2 vss vss vss nmos_lvt l=20n nfin=2
Nambp_p1 ambp_p1 vdd vdd vdd pmos_lvt l=20n nfin=3
Nambp_p2 ambp_p1 mmb vdd vdd pmos_lvt l=20n nfin=3
Nambp_p3 zmbp mm ambp_p1 vdd pmos_lvt l=20n nfin=3
Nambp_p4 zmbp vss ambp_p1 vdd pmos_lvt l=20n nfin=3
Nombp_p mb_p zmbp vdd vdd pmos_lvt l=20n nfin=10
Nombp_n mb_p zmbp vss vss nmos_lvt l=20n nfin=8
* mm: N side (idle ? q : qb)
Namn_n1 zmn mm amn_m1 vss nmos_lvt l=20n nfin=2
Namn_n2 amn_m1 idle_s vss vss nmos_lvt l=20n nfin=2
Namn_n3 zmn mmb amn_m2 vss nmos_lvt l=20n nfin=2
Namn_n4 amn_m2 idleb_s vss vss nmos_lvt l=20n nfin=2
Namn_p1 amn_p1 idle_s vdd vdd pmos_lvt l=20n nfin=3
Namn_p2 amn_p1 mm vdd vdd pmos_lvt l=20n nfin=3
Namn_p3 zmn mmb amn_p1 vdd pmos_lvt l=20n nfin=3
Namn_p4 zmn idleb_s amn_p1 vdd pmos_lvt l=20n nfin=3
Nomn_p m_n zmn vdd vdd pmos_lvt l=20n nfin=10
Nomn_n m_n zmn vss vss nmos_lvt l=20n nfin=8
Nambn_n1 zmbn mmb ambn_m1 vss nmos_lvt l=20n nfin=2
Nambn_n2 ambn_m1 idle_s vss vss nmos_lvt l=20n nfin=2
Nambn_n3 zmbn mm ambn_m2 vss nmos_lvt l=20n nfin=2
Nambn_n4 ambn_m2 idleb_s vss vss nmos_lvt l=20n nfin=2
Nambn_p1 ambn_p1 idle_s vdd vdd pmos_lvt l=20n nfin=3
Nambn_p2 ambn_p1 mmb vdd vdd pmos_lvt l=20n nfin=3
Nambn_p3 zmbn mm ambn_p1 vdd pmos_lvt l=20n nfin=3
Nambn_p4 zmbn idleb_s ambn_p1 vdd pmos_lvt l=20n nfin=3
Nombn_p mb_n zmbn vdd vdd pmos_lvt l=20n nfin=10
Nombn_n mb_n zmbn vss vss nmos_lvt l=20n nfin=8
* ml: P side
Nalp_n1 zlp ml alp_m1 vss nmos_lvt l=20n nfin=2
Nalp_n2 alp_m1 vdd vss vss nmos_lvt l=20n nfin=2
Nalp_n3 zlp mlb alp_m2 vss nmos_lvt l=20n nfin=2
Nalp_n4 alp_m2 vss vss vss nmos_lvt l=20n nfin=2
Nalp_p1 alp_p1 vdd vdd vdd pmos_lvt l=20n nfin=3
Nalp_p2 alp_p1 ml vdd vdd pmos_lvt l=20n nfin=3
Nalp_p3 zlp mlb alp_p1 vdd pmos_lvt l=20n nfin=3
Nalp_p4 zlp vss alp_p1 vdd pmos_lvt l=20n nfin=3
Nolp_p l_p zlp vdd vdd pmos_lvt l=20n nfin=10
Nolp_n l_p zlp vss vss nmos_lvt l=20n nfin=8
Nalbp_n1 zlbp mlb albp_m1 vss nmos_lvt l=20n nfin=2
Nalbp_n2 albp_m1 vdd vss vss nmos_lvt l=20n nfin=2
Nalbp_n3 zlbp ml albp_m2 vss nmos_lvt l=20n nfin=2
Nalbp_n4 albp_m2 vss vss vss nmos_lvt l=20n nfin=2
Nalbp_p1 albp_p1 vdd vdd vdd pmos_lvt l=20n nfin=3
Nalbp_p2 albp_p1 mlb vdd vdd pmos_lvt l=20n nfin=3
Nalbp_p3 zlbp ml albp_p1 vdd pmos_lvt l=20n nfin=3
Nalbp_p4 zlbp vss albp_p1 vdd pmos_lvt l=20n nfin=3
Nolbp_p lb_p zlbp vdd vdd pmos_lvt l=20n nfin=10
Nolbp_n lb_p zlbp vss vss nmos_lvt l=20n nfin=8
* ml: N side (idle ? q : qb)
Naln_n1 zln ml aln_m1 vss nmos_lvt l=20n nfin=2
Naln_n2 aln_m1 idle_s vss vss nmos_lvt l=20n nfin=2
Naln_n3 zln mlb aln_m2 vss nmos_lvt l=20n nfin=2
Naln_n4 aln_m2 idleb_s vss vss nmos_lvt l=20n nfin=2
Naln_p1 aln_p1 idle_s vdd vdd pmos_lvt l=20n nfin=3
Naln_p2 aln_p1 ml vdd vdd pmos_lvt l=20n nfin=3
Naln_p3 zln mlb aln_p1 vdd pmos_lvt l=20n nfin=3
Naln_p4 zln idleb_s aln_p1 vdd pmos_lvt l=20n nfin=3
Noln_p l_n zln vdd vdd pmos_lvt l=20n nfin=10
Noln_n l_n zln vss vss nmos_lvt l=20n nfin=8
Nalbn_n1 zlbn mlb albn_m1 vss nmos_lvt l=20n nfin=2
Nalbn_n2 albn_m1 idle_s vss vss nmos_lvt l=20n nfin=2
Nalbn_n3 zlbn ml albn_m2 vss nmos_lvt l=20n nfin=2
Nalbn_n4 albn_m2 idleb_s vss vss nmos_lvt l=20n nfin=2
Nalbn_p1 albn_p1 idle_s vdd vdd pmos_lvt l=20n nfin=3
Nalbn_p2 albn_p1 mlb vdd vdd pmos_lvt l=20n nfin=3
Nalbn_p3 zlbn ml albn_p1 vdd pmos_lvt l=20n nfin=3
Nalbn_p4 zlbn idleb_s albn_p1 vdd pmos_lvt l=20n nfin=3
Nolbn_p lb_n zlbn vdd vdd pmos_lvt l=20n nfin=10
Nolbn_n lb_n zlbn vss vss nmos_lvt l=20n nfin=8
* pm: P side
Napmp_n1 zpmp pm apmp_m1 vss nmos_lvt l=20n nfin=2
Napmp_n2 apmp_m1 vdd vss vss nmos_lvt l=20n nfin=2
Napmp_n3 zpmp pmb apmp_m2 vss nmos_lvt l=20n nfin=2
Napmp_n4 apmp_m2 vss vss vss nmos_lvt l=20n nfin=2
Napmp_p1 apmp_p1 vdd vdd vdd pmos_lvt l=20n nfin=3
Napmp_p2 apmp_p1 pm vdd vdd pmos_lvt l=20n nfin=3
Napmp_p3 zpmp pmb apmp_p1 vdd pmos_lvt l=20n nfin=3
Napmp_p4 zpmp vss apmp_p1 vdd pmos_lvt l=20n nfin=3
Nopmp_p pm_p zpmp vdd vdd pmos_lvt l=20n nfin=4
Nopmp_n pm_p zpmp vss vss nmos_lvt l=20n nfin=3
Napmbp_n1 zpmbp pmb apmbp_m1 vss nmos_lvt l=20n nfin=2
Napmbp_n2 apmbp_m1 vdd vss vss nmos_lvt l=20n nfin=2
Napmbp_n3 zpmbp pm apmbp_m2 vss nmos_lvt l=20n nfin=2
Napmbp_n4 apmbp_m2 vss vss vss nmos_lvt l=20n nfin=2
Napmbp_p1 apmbp_p1 vdd vdd vdd pmos_lvt l=20n nfin=3
Napmbp_p2 apmbp_p1 pmb vdd vdd pmos_lvt l=20n nfin=3
Napmbp_p3 zpmbp pm apmbp_p1 vdd pmos_lvt l=20n nfin=3
Napmbp_p4 zpmbp vss apmbp_p1 vdd pmos_lvt l=20n nfin=3
Nopmbp_p pmb_p zpmbp vdd vdd pmos_lvt l=20n nfin=4
Nopmbp_n pmb_p zpmbp vss vss nmos_lvt l=20n nfin=3
* pm: N side (idle ? q : qb)
Napmn_n1 zpmn pm apmn_m1 vss nmos_lvt l=20n nfin=2
Napmn_n2 apmn_m1 idle_s vss vss nmos_lvt l=20n nfin=2
Napmn_n3 zpmn pmb apmn_m2 vss nmos_lvt l=20n nfin=2
Napmn_n4 apmn_m2 idleb_s vss vss nmos_lvt l=20n nfin=2
Napmn_p1 apmn_p1 idle_s vdd vdd pmos_lvt l=20n nfin=3
Napmn_p2 apmn_p1 pm vdd vdd pmos_lvt l=20n nfin=3
Napmn_p3 zpmn pmb apmn_p1 vdd pmos_lvt l=20n nfin=3
Napmn_p4 zpmn idleb_s apmn_p1 vdd pmos_lvt l=20n nfin=3
Nopmn_p pm_n zpmn vdd vdd pmos_lvt l=20n nfin=4
Nopmn_n pm_n zpmn vss vss nmos_lvt l=20n nfin=3
Napmbn_n1 zpmbn pmb apmbn_m1 vss nmos_lvt l=20n nfin=2
Napmbn_n2 apmbn_m1 idle_s vss vss nmos_lvt l=20n nfin=2
Napmbn_n3 zpmbn pm apmbn_m2 vss nmos_lvt l=20n nfin=2
Napmbn_n4 apmbn_m2 idleb_s vss vss nmos_lvt l=20n nfin=2
Napmbn_p1 apmbn_p1 idle_s vdd vdd pmos_lvt l=20n nfin=3
Napmbn_p2 apmbn_p1 pmb vdd vdd pmos_lvt l=20n nfin=3
Napmbn_p3 zpmbn pm apmbn_p1 vdd pmos_lvt l=20n nfin=3
Napmbn_p4 zpmbn idleb_s apmbn_p1 vdd pmos_lvt l=20n nfin=3
Nopmbn_p pmb_n zpmbn vdd vdd pmos_lvt l=20n nfin=4
Nopmbn_n pmb_n zpmbn vss vss nmos_lvt l=20n nfin=3
* pl: P side
Naplp_n1 zplp pl aplp_m1 vss nmos_lvt l=20n nfin=2
Naplp_n2 aplp_m1 vdd vss vss nmos_lvt l=20n nfin=2
Naplp_n3 zplp plb aplp_m2 vss nmos_lvt l=20n nfin=2
Naplp_n4 aplp_m2 vss vss vss nmos_lvt l=20n nfin=2
Naplp_p1 aplp_p1 vdd vdd vdd pmos_lvt l=20n nfin=3
Naplp_p2 aplp_p1 pl vdd vdd pmos_lvt l=20n nfin=3
Naplp_p3 zplp plb aplp_p1 vdd pmos_lvt l=20n nfin=3
Naplp_p4 zplp vss aplp_p1 vdd pmos_lvt l=20n nfin=3
Noplp_p pl_p zplp vdd vdd pmos_lvt l=20n nfin=4
Noplp_n pl_p zplp vss vss nmos_lvt l=20n nfin=3
Naplbp_n1 zplbp plb aplbp_m1 vss nmos_lvt l=20n nfin=2
Naplbp_n2 aplbp_m1 vdd vss vss nmos_lvt l=20n nfin=2
Naplbp_n3 zplbp pl aplbp_m2 vss nmos_lvt l=20n nfin=2
Naplbp_n4 aplbp_m2 vss vss vss nmos_lvt l=20n nfin=2
Naplbp_p1 aplbp_p1 vdd vdd vdd pmos_lvt l=20n nfin=3
Naplbp_p2 aplbp_p1 plb vdd vdd pmos_lvt l=20n nfin=3
Naplbp_p3 zplbp pl aplbp_p1 vdd pmos_lvt l=20n nfin=3
Naplbp_p4 zplbp vss aplbp_p1 vdd pmos_lvt l=20n nfin=3
Noplbp_p plb_p zplbp vdd vdd pmos_lvt l=20n nfin=4
Noplbp_n plb_p zplbp vss vss nmos_lvt l=20n nfin=3
* pl: N side (idle ? q : qb)
Napln_n1 zpln pl apln_m1 vss nmos_lvt l=20n nfin=2
Napln_n2 apln_m1 idle_s vss vss nmos_lvt l=20n nfin=2
Napln_n3 zpln plb apln_m2 vss nmos_lvt l=20n nfin=2
Napln_n4 apln_m2 idleb_s vss vss nmos_lvt l=20n nfin=2
Napln_p1 apln_p1 idle_s vdd vdd pmos_lvt l=20n nfin=3
Napln_p2 apln_p1 pl vdd vdd pmos_lvt l=20n nfin=3
Napln_p3 zpln plb apln_p1 vdd pmos_lvt l=20n nfin=3
Napln_p4 zpln idleb_s apln_p1 vdd pmos_lvt l=20n nfin=3
Nopln_p pl_n zpln vdd vdd pmos_lvt l=20n nfin=4
Nopln_n pl_n zpln vss vss nmos_lvt l=20n nfin=3
Naplbn_n1 zplbn plb aplbn_m1 vss nmos_lvt l=20n nfin=2
Naplbn_n2 aplbn_m1 idle_s vss vss nmos_lvt l=20n nfin=2
Naplbn_n3 zplbn pl aplbn_m2 vss nmos_lvt l=20n nfin=2
Naplbn_n4 aplbn_m2 idleb_s vss vss nmos_lvt l=20n nfin=2
Naplbn_p1 aplbn_p1 idle_s vdd vdd pmos_lvt l=20n nfin=3
Naplbn_p2 aplbn_p1 plb vdd vdd pmos_lvt l=20n nfin=3
Naplbn_p3 zplbn pl aplbn_p1 vdd pmos_lvt l=20n nfin=3
Naplbn_p4 zplbn idleb_s aplbn_p1 vdd pmos_lvt l=20n nfin=3
Noplbn_p plb_n zplbn vdd vdd pmos_lvt l=20n nfin=4
Noplbn_n plb_n zplbn vss vss nmos_lvt l=20n nfin=3
* wire loads of the local nets
Cw_amp_m1 amp_m1 vss {0.15f*cscale*wscale}
Cw_amp_m2 amp_m2 vss {0.15f*cscale*wscale}
Cw_amp_p1 amp_p1 vss {0.15f*cscale*wscale}
Cw_ambp_m1 ambp_m1 vss {0.15f*cscale*wscale}
Cw_ambp_m2 ambp_m2 vss {0.15f*cscale*wscale}
Cw_ambp_p1 ambp_p1 vss {0.15f*cscale*wscale}
Cw_amn_m1 amn_m1 vss {0.15f*cscale*wscale}
Cw_amn_m2 amn_m2 vss {0.15f*cscale*wscale}
Cw_amn_p1 amn_p1 vss {0.15f*cscale*wscale}
Cw_ambn_m1 ambn_m1 vss {0.15f*cscale*wscale}
Cw_ambn_m2 ambn_m2 vss {0.15f*cscale*wscale}
Cw_ambn_p1 ambn_p1 vss {0.15f*cscale*wscale}
Cw_zmp zmp vss {0.15f*cscale*wscale}
Cw_zmbp zmbp vss {0.15f*cscale*wscale}
Cw_zmn zmn vss {0.15f*cscale*wscale}
Cw_zmbn zmbn vss {0.15f*cscale*wscale}
Cw_alp_m1 alp_m1 vss {0.15f*cscale*wscale}
Cw_alp_m2 alp_m2 vss {0.15f*cscale*wscale}
Cw_alp_p1 alp_p1 vss {0.15f*cscale*wscale}
Cw_albp_m1 albp_m1 vss {0.15f*cscale*wscale}
Cw_albp_m2 albp_m2 vss {0.15f*cscale*wscale}
Cw_albp_p1 albp_p1 vss {0.15f*cscale*wscale}
Cw_aln_m1 aln_m1 vss {0.15f*cscale*wscale}
Cw_aln_m2 aln_m2 vss {0.15f*cscale*wscale}
Cw_aln_p1 aln_p1 vss {0.15f*cscale*wscale}
Cw_albn_m1 albn_m1 vss {0.15f*cscale*wscale}
Cw_albn_m2 albn_m2 vss {0.15f*cscale*wscale}
Cw_albn_p1 albn_p1 vss {0.15f*cscale*wscale}
Cw_zlp zlp vss {0.15f*cscale*wscale}
Cw_zlbp zlbp vss {0.15f*cscale*wscale}
Cw_zln zln vss {0.15f*cscale*wscale}
Cw_zlbn zlbn vss {0.15f*cscale*wscale}
Cw_apmp_m1 apmp_m1 vss {0.15f*cscale*wscale}
Cw_apmp_m2 apmp_m2 vss {0.15f*cscale*wscale}
Cw_apmp_p1 apmp_p1 vss {0.15f*cscale*wscale}
Cw_apmbp_m1 apmbp_m1 vss {0.15f*cscale*wscale}
Cw_apmbp_m2 apmbp_m2 vss {0.15f*cscale*wscale}
Cw_apmbp_p1 apmbp_p1 vss {0.15f*cscale*wscale}
Cw_apmn_m1 apmn_m1 vss {0.15f*cscale*wscale}
Cw_apmn_m2 apmn_m2 vss {0.15f*cscale*wscale}
Cw_apmn_p1 apmn_p1 vss {0.15f*cscale*wscale}
Cw_apmbn_m1 apmbn_m1 vss {0.15f*cscale*wscale}
Cw_apmbn_m2 apmbn_m2 vss {0.15f*cscale*wscale}
Cw_apmbn_p1 apmbn_p1 vss {0.15f*cscale*wscale}
Cw_zpmp zpmp vss {0.15f*cscale*wscale}
Cw_zpmbp zpmbp vss {0.15f*cscale*wscale}
Cw_zpmn zpmn vss {0.15f*cscale*wscale}
Cw_zpmbn zpmbn vss {0.15f*cscale*wscale}
Cw_aplp_m1 aplp_m1 vss {0.15f*cscale*wscale}
Cw_aplp_m2 aplp_m2 vss {0.15f*cscale*wscale}
Cw_aplp_p1 aplp_p1 vss {0.15f*cscale*wscale}
Cw_aplbp_m1 aplbp_m1 vss {0.15f*cscale*wscale}
Cw_aplbp_m2 aplbp_m2 vss {0.15f*cscale*wscale}
Cw_aplbp_p1 aplbp_p1 vss {0.15f*cscale*wscale}
Cw_apln_m1 apln_m1 vss {0.15f*cscale*wscale}
Cw_apln_m2 apln_m2 vss {0.15f*cscale*wscale}
Cw_apln_p1 apln_p1 vss {0.15f*cscale*wscale}
Cw_aplbn_m1 aplbn_m1 vss {0.15f*cscale*wscale}
Cw_aplbn_m2 aplbn_m2 vss {0.15f*cscale*wscale}
Cw_aplbn_p1 aplbn_p1 vss {0.15f*cscale*wscale}
Cw_zplp zplp vss {0.15f*cscale*wscale}
Cw_zplbp zplbp vss {0.15f*cscale*wscale}
Cw_zpln zpln vss {0.15f*cscale*wscale}
Cw_zplbn zplbn vss {0.15f*cscale*wscale}
.ends drvin
