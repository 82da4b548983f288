* drvsel: static select decoder of the driver's 18 predriver groups
.subckt drvsel idle tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 de0 de1
+ idle_s idleb_s de0b de1b tu4b td4b
+ tub0 tub1 tub2 tub3 tusn0 tusn1 tusn2 tusn3 tusn4 tusnb0 tusnb1 tusnb2 tusnb3 tusnb4
+ tutn0 tutn1 tutn2 tutn3 tutn4 tutnb0 tutnb1 tutnb2 tutnb3 tutnb4
+ tdb0 tdb1 tdb2 tdb3 tdsn0 tdsn1 tdsn2 tdsn3 tdsn4 tdsnb0 tdsnb1 tdsnb2 tdsnb3 tdsnb4
+ tdtn0 tdtn1 tdtn2 tdtn3 tdtn4 tdtnb0 tdtnb1 tdtnb2 tdtnb3 tdtnb4 vdd vss
* idle buffer
Nib_p idleb_s idle vdd vdd pmos_lvt l=20n nfin=2       ; 2 fins: fans out to drvin's 8 N copies and 12 groups
Nib_n idleb_s idle vss vss nmos_lvt l=20n nfin=2
Nis_p idle_s idleb_s vdd vdd pmos_lvt l=20n nfin=2
Nis_n idle_s idleb_s vss vss nmos_lvt l=20n nfin=2
* de-emphasis complements
Nde0_p de0b de0 vdd vdd pmos_lvt l=20n nfin=1           ; 1 fin: static nets, no speed needed
Nde0_n de0b de0 vss vss nmos_lvt l=20n nfin=1
Nde1_p de1b de1 vdd vdd pmos_lvt l=20n nfin=1
Nde1_n de1b de1 vss vss nmos_lvt l=20n nfin=1
* upper trim groups: s = a, t = 0; sn = idle ? a : 1, tn = idle ? 0 : NOT a (all gates 1 fin: static)
* upper trim bit 0
Ntua0_p tub0 tu0 vdd vdd pmos_lvt l=20n nfin=1
Ntua0_n tub0 tu0 vss vss nmos_lvt l=20n nfin=1
Ntusn0_p1 tusn0 idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntusn0_p2 tusn0 tub0 vdd vdd pmos_lvt l=20n nfin=1
Ntusn0_n1 tusn0 idle_s tusn0_m vss nmos_lvt l=20n nfin=1
Ntusn0_n2 tusn0_m tub0 vss vss nmos_lvt l=20n nfin=1
Ntusnb0_p tusnb0 tusn0 vdd vdd pmos_lvt l=20n nfin=1
Ntusnb0_n tusnb0 tusn0 vss vss nmos_lvt l=20n nfin=1
Ntutn0_p1 tutn0_m idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntutn0_p2 tutn0 tu0 tutn0_m vdd pmos_lvt l=20n nfin=1
Ntutn0_n1 tutn0 idle_s vss vss nmos_lvt l=20n nfin=1
Ntutn0_n2 tutn0 tu0 vss vss nmos_lvt l=20n nfin=1
Ntutnb0_p tutnb0 tutn0 vdd vdd pmos_lvt l=20n nfin=1
Ntutnb0_n tutnb0 tutn0 vss vss nmos_lvt l=20n nfin=1
* upper trim bit 1
Ntua1_p tub1 tu1 vdd vdd pmos_lvt l=20n nfin=1
Ntua1_n tub1 tu1 vss vss nmos_lvt l=20n nfin=1
Ntusn1_p1 tusn1 idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntusn1_p2 tusn1 tub1 vdd vdd pmos_lvt l=20n nfin=1
Ntusn1_n1 tusn1 idle_s tusn1_m vss nmos_lvt l=20n nfin=1
Ntusn1_n2 tusn1_m tub1 vss vss nmos_lvt l=20n nfin=1
Ntusnb1_p tusnb1 tusn1 vdd vdd pmos_lvt l=20n nfin=1
Ntusnb1_n tusnb1 tusn1 vss vss nmos_lvt l=20n nfin=1
Ntutn1_p1 tutn1_m idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntutn1_p2 tutn1 tu1 tutn1_m vdd pmos_lvt l=20n nfin=1
Ntutn1_n1 tutn1 idle_s vss vss nmos_lvt l=20n nfin=1
Ntutn1_n2 tutn1 tu1 vss vss nmos_lvt l=20n nfin=1
Ntutnb1_p tutnb1 tutn1 vdd vdd pmos_lvt l=20n nfin=1
Ntutnb1_n tutnb1 tutn1 vss vss nmos_lvt l=20n nfin=1
* upper trim bit 2
Ntua2_p tub2 tu2 vdd vdd pmos_lvt l=20n nfin=1
Ntua2_n tub2 tu2 vss vss nmos_lvt l=20n nfin=1
Ntusn2_p1 tusn2 idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntusn2_p2 tusn2 tub2 vdd vdd pmos_lvt l=20n nfin=1
Ntusn2_n1 tusn2 idle_s tusn2_m vss nmos_lvt l=20n nfin=1
Ntusn2_n2 tusn2_m tub2 vss vss nmos_lvt l=20n nfin=1
Ntusnb2_p tusnb2 tusn2 vdd vdd pmos_lvt l=20n nfin=1
Ntusnb2_n tusnb2 tusn2 vss vss nmos_lvt l=20n nfin=1
Ntutn2_p1 tutn2_m idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntutn2_p2 tutn2 tu2 tutn2_m vdd pmos_lvt l=20n nfin=1
Ntutn2_n1 tutn2 idle_s vss vss nmos_lvt l=20n nfin=1
Ntutn2_n2 tutn2 tu2 vss vss nmos_lvt l=20n nfin=1
Ntutnb2_p tutnb2 tutn2 vdd vdd pmos_lvt l=20n nfin=1
Ntutnb2_n tutnb2 tutn2 vss vss nmos_lvt l=20n nfin=1
* upper trim bit 3
Ntua3_p tub3 tu3 vdd vdd pmos_lvt l=20n nfin=1
Ntua3_n tub3 tu3 vss vss nmos_lvt l=20n nfin=1
Ntusn3_p1 tusn3 idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntusn3_p2 tusn3 tub3 vdd vdd pmos_lvt l=20n nfin=1
Ntusn3_n1 tusn3 idle_s tusn3_m vss nmos_lvt l=20n nfin=1
Ntusn3_n2 tusn3_m tub3 vss vss nmos_lvt l=20n nfin=1
Ntusnb3_p tusnb3 tusn3 vdd vdd pmos_lvt l=20n nfin=1
Ntusnb3_n tusnb3 tusn3 vss vss nmos_lvt l=20n nfin=1
Ntutn3_p1 tutn3_m idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntutn3_p2 tutn3 tu3 tutn3_m vdd pmos_lvt l=20n nfin=1
Ntutn3_n1 tutn3 idle_s vss vss nmos_lvt l=20n nfin=1
Ntutn3_n2 tutn3 tu3 vss vss nmos_lvt l=20n nfin=1
Ntutnb3_p tutnb3 tutn3 vdd vdd pmos_lvt l=20n nfin=1
Ntutnb3_n tutnb3 tutn3 vss vss nmos_lvt l=20n nfin=1
* upper trim sign: a = NOT tu4
Ntua4_p tu4b tu4 vdd vdd pmos_lvt l=20n nfin=1
Ntua4_n tu4b tu4 vss vss nmos_lvt l=20n nfin=1
Ntusn4_p1 tusn4 idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntusn4_p2 tusn4 tu4 vdd vdd pmos_lvt l=20n nfin=1
Ntusn4_n1 tusn4 idle_s tusn4_m vss nmos_lvt l=20n nfin=1
Ntusn4_n2 tusn4_m tu4 vss vss nmos_lvt l=20n nfin=1
Ntusnb4_p tusnb4 tusn4 vdd vdd pmos_lvt l=20n nfin=1
Ntusnb4_n tusnb4 tusn4 vss vss nmos_lvt l=20n nfin=1
Ntutn4_p1 tutn4_m idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntutn4_p2 tutn4 tu4b tutn4_m vdd pmos_lvt l=20n nfin=1
Ntutn4_n1 tutn4 idle_s vss vss nmos_lvt l=20n nfin=1
Ntutn4_n2 tutn4 tu4b vss vss nmos_lvt l=20n nfin=1
Ntutnb4_p tutnb4 tutn4 vdd vdd pmos_lvt l=20n nfin=1
Ntutnb4_n tutnb4 tutn4 vss vss nmos_lvt l=20n nfin=1
* lower trim groups: s = 1, t = a; sn = idle ? 1 : NOT a, tn = idle ? a : 0
* lower trim bit 0
Ntda0_p tdb0 td0 vdd vdd pmos_lvt l=20n nfin=1
Ntda0_n tdb0 td0 vss vss nmos_lvt l=20n nfin=1
Ntdsn0_p1 tdsn0 idleb_s vdd vdd pmos_lvt l=20n nfin=1
Ntdsn0_p2 tdsn0 td0 vdd vdd pmos_lvt l=20n nfin=1
Ntdsn0_n1 tdsn0 idleb_s tdsn0_m vss nmos_lvt l=20n nfin=1
Ntdsn0_n2 tdsn0_m td0 vss vss nmos_lvt l=20n nfin=1
Ntdsnb0_p tdsnb0 tdsn0 vdd vdd pmos_lvt l=20n nfin=1
Ntdsnb0_n tdsnb0 tdsn0 vss vss nmos_lvt l=20n nfin=1
Ntdtnb0_p1 tdtnb0 idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntdtnb0_p2 tdtnb0 td0 vdd vdd pmos_lvt l=20n nfin=1
Ntdtnb0_n1 tdtnb0 idle_s tdtnb0_m vss nmos_lvt l=20n nfin=1
Ntdtnb0_n2 tdtnb0_m td0 vss vss nmos_lvt l=20n nfin=1
Ntdtn0_p tdtn0 tdtnb0 vdd vdd pmos_lvt l=20n nfin=1
Ntdtn0_n tdtn0 tdtnb0 vss vss nmos_lvt l=20n nfin=1
* lower trim bit 1
Ntda1_p tdb1 td1 vdd vdd pmos_lvt l=20n nfin=1
Ntda1_n tdb1 td1 vss vss nmos_lvt l=20n nfin=1
Ntdsn1_p1 tdsn1 idleb_s vdd vdd pmos_lvt l=20n nfin=1
Ntdsn1_p2 tdsn1 td1 vdd vdd pmos_lvt l=20n nfin=1
Ntdsn1_n1 tdsn1 idleb_s tdsn1_m vss nmos_lvt l=20n nfin=1
Ntdsn1_n2 tdsn1_m td1 vss vss nmos_lvt l=20n nfin=1
Ntdsnb1_p tdsnb1 tdsn1 vdd vdd pmos_lvt l=20n nfin=1
Ntdsnb1_n tdsnb1 tdsn1 vss vss nmos_lvt l=20n nfin=1
Ntdtnb1_p1 tdtnb1 idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntdtnb1_p2 tdtnb1 td1 vdd vdd pmos_lvt l=20n nfin=1
Ntdtnb1_n1 tdtnb1 idle_s tdtnb1_m vss nmos_lvt l=20n nfin=1
Ntdtnb1_n2 tdtnb1_m td1 vss vss nmos_lvt l=20n nfin=1
Ntdtn1_p tdtn1 tdtnb1 vdd vdd pmos_lvt l=20n nfin=1
Ntdtn1_n tdtn1 tdtnb1 vss vss nmos_lvt l=20n nfin=1
* lower trim bit 2
Ntda2_p tdb2 td2 vdd vdd pmos_lvt l=20n nfin=1
Ntda2_n tdb2 td2 vss vss nmos_lvt l=20n nfin=1
Ntdsn2_p1 tdsn2 idleb_s vdd vdd pmos_lvt l=20n nfin=1
Ntdsn2_p2 tdsn2 td2 vdd vdd pmos_lvt l=20n nfin=1
Ntdsn2_n1 tdsn2 idleb_s tdsn2_m vss nmos_lvt l=20n nfin=1
Ntdsn2_n2 tdsn2_m td2 vss vss nmos_lvt l=20n nfin=1
Ntdsnb2_p tdsnb2 tdsn2 vdd vdd pmos_lvt l=20n nfin=1
Ntdsnb2_n tdsnb2 tdsn2 vss vss nmos_lvt l=20n nfin=1
Ntdtnb2_p1 tdtnb2 idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntdtnb2_p2 tdtnb2 td2 vdd vdd pmos_lvt l=20n nfin=1
Ntdtnb2_n1 tdtnb2 idle_s tdtnb2_m vss nmos_lvt l=20n nfin=1
Ntdtnb2_n2 tdtnb2_m td2 vss vss nmos_lvt l=20n nfin=1
Ntdtn2_p tdtn2 tdtnb2 vdd vdd pmos_lvt l=20n nfin=1
Ntdtn2_n tdtn2 tdtnb2 vss vss nmos_lvt l=20n nfin=1
* lower trim bit 3
Ntda3_p tdb3 td3 vdd vdd pmos_lvt l=20n nfin=1
Ntda3_n tdb3 td3 vss vss nmos_lvt l=20n nfin=1
Ntdsn3_p1 tdsn3 idleb_s vdd vdd pmos_lvt l=20n nfin=1
Ntdsn3_p2 tdsn3 td3 vdd vdd pmos_lvt l=20n nfin=1
Ntdsn3_n1 tdsn3 idleb_s tdsn3_m vss nmos_lvt l=20n nfin=1
Ntdsn3_n2 tdsn3_m td3 vss vss nmos_lvt l=20n nfin=1
Ntdsnb3_p tdsnb3 tdsn3 vdd vdd pmos_lvt l=20n nfin=1
Ntdsnb3_n tdsnb3 tdsn3 vss vss nmos_lvt l=20n nfin=1
Ntdtnb3_p1 tdtnb3 idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntdtnb3_p2 tdtnb3 td3 vdd vdd pmos_lvt l=20n nfin=1
Ntdtnb3_n1 tdtnb3 idle_s tdtnb3_m vss nmos_lvt l=20n nfin=1
Ntdtnb3_n2 tdtnb3_m td3 vss vss nmos_lvt l=20n nfin=1
Ntdtn3_p tdtn3 tdtnb3 vdd vdd pmos_lvt l=20n nfin=1
Ntdtn3_n tdtn3 tdtnb3 vss vss nmos_lvt l=20n nfin=1
* lower trim sign: a = NOT td4
Ntda4_p td4b td4 vdd vdd pmos_lvt l=20n nfin=1
Ntda4_n td4b td4 vss vss nmos_lvt l=20n nfin=1
Ntdsn4_p1 tdsn4 idleb_s vdd vdd pmos_lvt l=20n nfin=1
Ntdsn4_p2 tdsn4 td4b vdd vdd pmos_lvt l=20n nfin=1
Ntdsn4_n1 tdsn4 idleb_s tdsn4_m vss nmos_lvt l=20n nfin=1
Ntdsn4_n2 tdsn4_m td4b vss vss nmos_lvt l=20n nfin=1
Ntdsnb4_p tdsnb4 tdsn4 vdd vdd pmos_lvt l=20n nfin=1
Ntdsnb4_n tdsnb4 tdsn4 vss vss nmos_lvt l=20n nfin=1
Ntdtnb4_p1 tdtnb4 idle_s vdd vdd pmos_lvt l=20n nfin=1
Ntdtnb4_p2 tdtnb4 td4b vdd vdd pmos_lvt l=20n nfin=1
Ntdtnb4_n1 tdtnb4 idle_s tdtnb4_m vss nmos_lvt l=20n nfin=1
Ntdtnb4_n2 tdtnb4_m td4b vss vss nmos_lvt l=20n nfin=1
Ntdtn4_p tdtn4 tdtnb4 vdd vdd pmos_lvt l=20n nfin=1
Ntdtn4_n tdtn4 tdtnb4 vss vss nmos_lvt l=20n nfin=1
* wire loads of the local nets
Cw_tusn0_m tusn0_m vss {0.15f*cscale*wscale}
Cw_tutn0_m tutn0_m vss {0.15f*cscale*wscale}
Cw_tusn1_m tusn1_m vss {0.15f*cscale*wscale}
Cw_tutn1_m tutn1_m vss {0.15f*cscale*wscale}
Cw_tusn2_m tusn2_m vss {0.15f*cscale*wscale}
Cw_tutn2_m tutn2_m vss {0.15f*cscale*wscale}
Cw_tusn3_m tusn3_m vss {0.15f*cscale*wscale}
Cw_tutn3_m tutn3_m vss {0.15f*cscale*wscale}
Cw_tusn4_m tusn4_m vss {0.15f*cscale*wscale}
Cw_tutn4_m tutn4_m vss {0.15f*cscale*wscale}
Cw_tdsn0_m tdsn0_m vss {0.15f*cscale*wscale}
Cw_tdtnb0_m tdtnb0_m vss {0.15f*cscale*wscale}
Cw_tdsn1_m tdsn1_m vss {0.15f*cscale*wscale}
Cw_tdtnb1_m tdtnb1_m vss {0.15f*cscale*wscale}
Cw_tdsn2_m tdsn2_m vss {0.15f*cscale*wscale}
Cw_tdtnb2_m tdtnb2_m vss {0.15f*cscale*wscale}
Cw_tdsn3_m tdsn3_m vss {0.15f*cscale*wscale}
Cw_tdtnb3_m tdtnb3_m vss {0.15f*cscale*wscale}
Cw_tdsn4_m tdsn4_m vss {0.15f*cscale*wscale}
Cw_tdtnb4_m tdtnb4_m vss {0.15f*cscale*wscale}
.ends drvsel
