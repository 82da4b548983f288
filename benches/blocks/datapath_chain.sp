* datapath_chain: the data path from the logic's pins to the final mux outputs
* 16 data pins (PWL through 100 Ohm into kit BUFx2, 60 ps after each rising edge of sclk) -> 8 mux84 ->
* 2 retime -> 4 mux41, each output 5 fF. Clocks: quarter phases through kit BUFx4 into clkbuf; sclk and
* sclkb through kit BUFx4, sclk_lag after every other q0 rise (40 ps at ss, 25 ps at tt, 15 ps at ff_cold:
* clkdiv's range). Pattern: 80 PRBS7 symbols (x^7 + x^6 + 1, seed all ones; symbol i = bits 2i (m),
* 2i+1 (l)); slice k takes symbol 8c+k on d0 and 8c+4+k on d1 in sclk cycle c, as tx_lane wires them.
* uic: the operating point of kit-cell decks fails at the cold corners; figures after 1.4 ns.
* prints (UI = 78.125 ps):
*   hm_<lane>_ui  margin of each main and post lane to its select window; handoff_margin_ui the worst
*   su_<flop>_ui, ho_<flop>_ui  data-to-clock distance at each retime flop input less the flop's worst-corner
*                 set-up and hold (retime_dff); retime_setup_ui, retime_hold_ui the worst of 22
*   order_errors  symbols at the four outputs that differ from those sent, over 64 UI
*   p_mux84_mw, p_retime_mw, p_mux41_mw  power from each block's supply over 8 sclk cycles
.include header.spice
.include cells.spice
.param wscale=1
.param ui=78.125p tck=312.5p tsc=625p tr=15p
.param sclk_lag={vdd < 0.68 ? 40p : (vdd > 0.72 ? 15p : 25p)}
.option abstol=1e-10
vdd vdd 0 {vdd}
vss vss 0 0
v84 vdd84 0 {vdd}
vrt vddrt 0 {vdd}
v41 vdd41 0 {vdd}

* bench quarter phases -> clkbuf
vc0 s0 0 pulse(0 {vdd} {0*ui+20p} {tr} {tr} {tck/2-tr} {tck})
vc1 s1 0 pulse(0 {vdd} {1*ui+20p} {tr} {tr} {tck/2-tr} {tck})
vc2 s2 0 pulse(0 {vdd} {2*ui+20p} {tr} {tr} {tck/2-tr} {tck})
vc3 s3 0 pulse(0 {vdd} {3*ui+20p} {tr} {tr} {tck/2-tr} {tck})
rc0 s0 t0 100
rc1 s1 t1 100
rc2 s2 t2 100
rc3 s3 t3 100
xbc0 vss vdd t0 ck0 BUFx4_ASAP7_75t_L
xbc1 vss vdd t1 ck90 BUFx4_ASAP7_75t_L
xbc2 vss vdd t2 ck180 BUFx4_ASAP7_75t_L
xbc3 vss vdd t3 ck270 BUFx4_ASAP7_75t_L
xclk ck0 ck90 ck180 ck270 q0 q1 q2 q3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd vss clkbuf
* sclk, sclkb (clkdiv's stand-in); the source delay puts the edge sclk_lag after q0 at the pins
vsc ssc 0 pulse(0 {vdd} {20p+10p+sclk_lag} {tr} {tr} {tsc/2-tr} {tsc})
vscb sscb 0 pulse({vdd} 0 {20p+10p+sclk_lag} {tr} {tr} {tsc/2-tr} {tsc})
rsc ssc tsc0 100
rscb sscb tscb0 100
xbsc vss vdd tsc0 sclk BUFx4_ASAP7_75t_L
xbscb vss vdd tscb0 sclkb BUFx4_ASAP7_75t_L

* the logic's pins: PWL through 100 Ohm into kit BUFx2
vdm0 em0 0 pwl(0 0 {715.000p+sclk_lag} 0 {725.000p+sclk_lag} 0 {1340.000p+sclk_lag} 0 {1350.000p+sclk_lag} 0 {1965.000p+sclk_lag} 0 {1975.000p+sclk_lag} 0 {2590.000p+sclk_lag} 0 {2600.000p+sclk_lag} 0 {3215.000p+sclk_lag} 0 {3225.000p+sclk_lag} {vdd} {3840.000p+sclk_lag} {vdd} {3850.000p+sclk_lag} {vdd} {4465.000p+sclk_lag} {vdd} {4475.000p+sclk_lag} 0 {5090.000p+sclk_lag} 0 {5100.000p+sclk_lag} 0 {5715.000p+sclk_lag} 0 {5725.000p+sclk_lag} 0)
rdm0 em0 fm0 100
xbdm0 vss vdd fm0 dm0 BUFx2_ASAP7_75t_L
vdm4 em4 0 pwl(0 0 {715.000p+sclk_lag} 0 {725.000p+sclk_lag} {vdd} {1340.000p+sclk_lag} {vdd} {1350.000p+sclk_lag} {vdd} {1965.000p+sclk_lag} {vdd} {1975.000p+sclk_lag} 0 {2590.000p+sclk_lag} 0 {2600.000p+sclk_lag} {vdd} {3215.000p+sclk_lag} {vdd} {3225.000p+sclk_lag} {vdd} {3840.000p+sclk_lag} {vdd} {3850.000p+sclk_lag} 0 {4465.000p+sclk_lag} 0 {4475.000p+sclk_lag} {vdd} {5090.000p+sclk_lag} {vdd} {5100.000p+sclk_lag} 0 {5715.000p+sclk_lag} 0 {5725.000p+sclk_lag} {vdd})
rdm4 em4 fm4 100
xbdm4 vss vdd fm4 dm4 BUFx2_ASAP7_75t_L
vdm1 em1 0 pwl(0 0 {715.000p+sclk_lag} 0 {725.000p+sclk_lag} {vdd} {1340.000p+sclk_lag} {vdd} {1350.000p+sclk_lag} {vdd} {1965.000p+sclk_lag} {vdd} {1975.000p+sclk_lag} {vdd} {2590.000p+sclk_lag} {vdd} {2600.000p+sclk_lag} {vdd} {3215.000p+sclk_lag} {vdd} {3225.000p+sclk_lag} 0 {3840.000p+sclk_lag} 0 {3850.000p+sclk_lag} 0 {4465.000p+sclk_lag} 0 {4475.000p+sclk_lag} {vdd} {5090.000p+sclk_lag} {vdd} {5100.000p+sclk_lag} 0 {5715.000p+sclk_lag} 0 {5725.000p+sclk_lag} 0)
rdm1 em1 fm1 100
xbdm1 vss vdd fm1 dm1 BUFx2_ASAP7_75t_L
vdm5 em5 0 pwl(0 0 {715.000p+sclk_lag} 0 {725.000p+sclk_lag} {vdd} {1340.000p+sclk_lag} {vdd} {1350.000p+sclk_lag} {vdd} {1965.000p+sclk_lag} {vdd} {1975.000p+sclk_lag} 0 {2590.000p+sclk_lag} 0 {2600.000p+sclk_lag} 0 {3215.000p+sclk_lag} 0 {3225.000p+sclk_lag} 0 {3840.000p+sclk_lag} 0 {3850.000p+sclk_lag} {vdd} {4465.000p+sclk_lag} {vdd} {4475.000p+sclk_lag} {vdd} {5090.000p+sclk_lag} {vdd} {5100.000p+sclk_lag} 0 {5715.000p+sclk_lag} 0 {5725.000p+sclk_lag} {vdd})
rdm5 em5 fm5 100
xbdm5 vss vdd fm5 dm5 BUFx2_ASAP7_75t_L
vdm2 em2 0 pwl(0 0 {715.000p+sclk_lag} 0 {725.000p+sclk_lag} {vdd} {1340.000p+sclk_lag} {vdd} {1350.000p+sclk_lag} {vdd} {1965.000p+sclk_lag} {vdd} {1975.000p+sclk_lag} {vdd} {2590.000p+sclk_lag} {vdd} {2600.000p+sclk_lag} 0 {3215.000p+sclk_lag} 0 {3225.000p+sclk_lag} {vdd} {3840.000p+sclk_lag} {vdd} {3850.000p+sclk_lag} 0 {4465.000p+sclk_lag} 0 {4475.000p+sclk_lag} {vdd} {5090.000p+sclk_lag} {vdd} {5100.000p+sclk_lag} 0 {5715.000p+sclk_lag} 0 {5725.000p+sclk_lag} 0)
rdm2 em2 fm2 100
xbdm2 vss vdd fm2 dm2 BUFx2_ASAP7_75t_L
vdm6 em6 0 pwl(0 {vdd} {715.000p+sclk_lag} {vdd} {725.000p+sclk_lag} 0 {1340.000p+sclk_lag} 0 {1350.000p+sclk_lag} {vdd} {1965.000p+sclk_lag} {vdd} {1975.000p+sclk_lag} {vdd} {2590.000p+sclk_lag} {vdd} {2600.000p+sclk_lag} {vdd} {3215.000p+sclk_lag} {vdd} {3225.000p+sclk_lag} 0 {3840.000p+sclk_lag} 0 {3850.000p+sclk_lag} 0 {4465.000p+sclk_lag} 0 {4475.000p+sclk_lag} {vdd} {5090.000p+sclk_lag} {vdd} {5100.000p+sclk_lag} {vdd} {5715.000p+sclk_lag} {vdd} {5725.000p+sclk_lag} 0)
rdm6 em6 fm6 100
xbdm6 vss vdd fm6 dm6 BUFx2_ASAP7_75t_L
vdm3 em3 0 pwl(0 {vdd} {715.000p+sclk_lag} {vdd} {725.000p+sclk_lag} 0 {1340.000p+sclk_lag} 0 {1350.000p+sclk_lag} 0 {1965.000p+sclk_lag} 0 {1975.000p+sclk_lag} 0 {2590.000p+sclk_lag} 0 {2600.000p+sclk_lag} 0 {3215.000p+sclk_lag} 0 {3225.000p+sclk_lag} {vdd} {3840.000p+sclk_lag} {vdd} {3850.000p+sclk_lag} {vdd} {4465.000p+sclk_lag} {vdd} {4475.000p+sclk_lag} {vdd} {5090.000p+sclk_lag} {vdd} {5100.000p+sclk_lag} 0 {5715.000p+sclk_lag} 0 {5725.000p+sclk_lag} 0)
rdm3 em3 fm3 100
xbdm3 vss vdd fm3 dm3 BUFx2_ASAP7_75t_L
vdm7 em7 0 pwl(0 0 {715.000p+sclk_lag} 0 {725.000p+sclk_lag} {vdd} {1340.000p+sclk_lag} {vdd} {1350.000p+sclk_lag} {vdd} {1965.000p+sclk_lag} {vdd} {1975.000p+sclk_lag} {vdd} {2590.000p+sclk_lag} {vdd} {2600.000p+sclk_lag} {vdd} {3215.000p+sclk_lag} {vdd} {3225.000p+sclk_lag} {vdd} {3840.000p+sclk_lag} {vdd} {3850.000p+sclk_lag} {vdd} {4465.000p+sclk_lag} {vdd} {4475.000p+sclk_lag} {vdd} {5090.000p+sclk_lag} {vdd} {5100.000p+sclk_lag} 0 {5715.000p+sclk_lag} 0 {5725.000p+sclk_lag} 0)
rdm7 em7 fm7 100
xbdm7 vss vdd fm7 dm7 BUFx2_ASAP7_75t_L
vdl0 el0 0 pwl(0 0 {715.000p+sclk_lag} 0 {725.000p+sclk_lag} 0 {1340.000p+sclk_lag} 0 {1350.000p+sclk_lag} 0 {1965.000p+sclk_lag} 0 {1975.000p+sclk_lag} {vdd} {2590.000p+sclk_lag} {vdd} {2600.000p+sclk_lag} 0 {3215.000p+sclk_lag} 0 {3225.000p+sclk_lag} {vdd} {3840.000p+sclk_lag} {vdd} {3850.000p+sclk_lag} 0 {4465.000p+sclk_lag} 0 {4475.000p+sclk_lag} 0 {5090.000p+sclk_lag} 0 {5100.000p+sclk_lag} 0 {5715.000p+sclk_lag} 0 {5725.000p+sclk_lag} {vdd})
rdl0 el0 fl0 100
xbdl0 vss vdd fl0 dl0 BUFx2_ASAP7_75t_L
vdl4 el4 0 pwl(0 0 {715.000p+sclk_lag} 0 {725.000p+sclk_lag} {vdd} {1340.000p+sclk_lag} {vdd} {1350.000p+sclk_lag} {vdd} {1965.000p+sclk_lag} {vdd} {1975.000p+sclk_lag} 0 {2590.000p+sclk_lag} 0 {2600.000p+sclk_lag} {vdd} {3215.000p+sclk_lag} {vdd} {3225.000p+sclk_lag} {vdd} {3840.000p+sclk_lag} {vdd} {3850.000p+sclk_lag} {vdd} {4465.000p+sclk_lag} {vdd} {4475.000p+sclk_lag} {vdd} {5090.000p+sclk_lag} {vdd} {5100.000p+sclk_lag} 0 {5715.000p+sclk_lag} 0 {5725.000p+sclk_lag} {vdd})
rdl4 el4 fl4 100
xbdl4 vss vdd fl4 dl4 BUFx2_ASAP7_75t_L
vdl1 el1 0 pwl(0 0 {715.000p+sclk_lag} 0 {725.000p+sclk_lag} 0 {1340.000p+sclk_lag} 0 {1350.000p+sclk_lag} 0 {1965.000p+sclk_lag} 0 {1975.000p+sclk_lag} {vdd} {2590.000p+sclk_lag} {vdd} {2600.000p+sclk_lag} 0 {3215.000p+sclk_lag} 0 {3225.000p+sclk_lag} {vdd} {3840.000p+sclk_lag} {vdd} {3850.000p+sclk_lag} {vdd} {4465.000p+sclk_lag} {vdd} {4475.000p+sclk_lag} 0 {5090.000p+sclk_lag} 0 {5100.000p+sclk_lag} 0 {5715.000p+sclk_lag} 0 {5725.000p+sclk_lag} {vdd})
rdl1 el1 fl1 100
xbdl1 vss vdd fl1 dl1 BUFx2_ASAP7_75t_L
vdl5 el5 0 pwl(0 0 {715.000p+sclk_lag} 0 {725.000p+sclk_lag} {vdd} {1340.000p+sclk_lag} {vdd} {1350.000p+sclk_lag} 0 {1965.000p+sclk_lag} 0 {1975.000p+sclk_lag} 0 {2590.000p+sclk_lag} 0 {2600.000p+sclk_lag} {vdd} {3215.000p+sclk_lag} {vdd} {3225.000p+sclk_lag} 0 {3840.000p+sclk_lag} 0 {3850.000p+sclk_lag} {vdd} {4465.000p+sclk_lag} {vdd} {4475.000p+sclk_lag} {vdd} {5090.000p+sclk_lag} {vdd} {5100.000p+sclk_lag} {vdd} {5715.000p+sclk_lag} {vdd} {5725.000p+sclk_lag} 0)
rdl5 el5 fl5 100
xbdl5 vss vdd fl5 dl5 BUFx2_ASAP7_75t_L
vdl2 el2 0 pwl(0 0 {715.000p+sclk_lag} 0 {725.000p+sclk_lag} 0 {1340.000p+sclk_lag} 0 {1350.000p+sclk_lag} {vdd} {1965.000p+sclk_lag} {vdd} {1975.000p+sclk_lag} {vdd} {2590.000p+sclk_lag} {vdd} {2600.000p+sclk_lag} {vdd} {3215.000p+sclk_lag} {vdd} {3225.000p+sclk_lag} {vdd} {3840.000p+sclk_lag} {vdd} {3850.000p+sclk_lag} {vdd} {4465.000p+sclk_lag} {vdd} {4475.000p+sclk_lag} 0 {5090.000p+sclk_lag} 0 {5100.000p+sclk_lag} {vdd} {5715.000p+sclk_lag} {vdd} {5725.000p+sclk_lag} 0)
rdl2 el2 fl2 100
xbdl2 vss vdd fl2 dl2 BUFx2_ASAP7_75t_L
vdl6 el6 0 pwl(0 {vdd} {715.000p+sclk_lag} {vdd} {725.000p+sclk_lag} 0 {1340.000p+sclk_lag} 0 {1350.000p+sclk_lag} 0 {1965.000p+sclk_lag} 0 {1975.000p+sclk_lag} {vdd} {2590.000p+sclk_lag} {vdd} {2600.000p+sclk_lag} 0 {3215.000p+sclk_lag} 0 {3225.000p+sclk_lag} {vdd} {3840.000p+sclk_lag} {vdd} {3850.000p+sclk_lag} 0 {4465.000p+sclk_lag} 0 {4475.000p+sclk_lag} {vdd} {5090.000p+sclk_lag} {vdd} {5100.000p+sclk_lag} 0 {5715.000p+sclk_lag} 0 {5725.000p+sclk_lag} {vdd})
rdl6 el6 fl6 100
xbdl6 vss vdd fl6 dl6 BUFx2_ASAP7_75t_L
vdl3 el3 0 pwl(0 0 {715.000p+sclk_lag} 0 {725.000p+sclk_lag} 0 {1340.000p+sclk_lag} 0 {1350.000p+sclk_lag} 0 {1965.000p+sclk_lag} 0 {1975.000p+sclk_lag} {vdd} {2590.000p+sclk_lag} {vdd} {2600.000p+sclk_lag} 0 {3215.000p+sclk_lag} 0 {3225.000p+sclk_lag} 0 {3840.000p+sclk_lag} 0 {3850.000p+sclk_lag} {vdd} {4465.000p+sclk_lag} {vdd} {4475.000p+sclk_lag} 0 {5090.000p+sclk_lag} 0 {5100.000p+sclk_lag} 0 {5715.000p+sclk_lag} 0 {5725.000p+sclk_lag} {vdd})
rdl3 el3 fl3 100
xbdl3 vss vdd fl3 dl3 BUFx2_ASAP7_75t_L
vdl7 el7 0 pwl(0 0 {715.000p+sclk_lag} 0 {725.000p+sclk_lag} 0 {1340.000p+sclk_lag} 0 {1350.000p+sclk_lag} 0 {1965.000p+sclk_lag} 0 {1975.000p+sclk_lag} 0 {2590.000p+sclk_lag} 0 {2600.000p+sclk_lag} 0 {3215.000p+sclk_lag} 0 {3225.000p+sclk_lag} 0 {3840.000p+sclk_lag} 0 {3850.000p+sclk_lag} {vdd} {4465.000p+sclk_lag} {vdd} {4475.000p+sclk_lag} 0 {5090.000p+sclk_lag} 0 {5100.000p+sclk_lag} 0 {5715.000p+sclk_lag} 0 {5725.000p+sclk_lag} 0)
rdl7 el7 fl7 100
xbdl7 vss vdd fl7 dl7 BUFx2_ASAP7_75t_L

* the data path, wired as in tx_lane
xmxm0 dm0 dm4 sclk sclkb lm0 vdd84 vss mux84
xmxm1 dm1 dm5 sclk sclkb lm1 vdd84 vss mux84
xmxm2 dm2 dm6 sclk sclkb lm2 vdd84 vss mux84
xmxm3 dm3 dm7 sclk sclkb lm3 vdd84 vss mux84
xmxl0 dl0 dl4 sclk sclkb ll0 vdd84 vss mux84
xmxl1 dl1 dl5 sclk sclkb ll1 vdd84 vss mux84
xmxl2 dl2 dl6 sclk sclkb ll2 vdd84 vss mux84
xmxl3 dl3 dl7 sclk sclkb ll3 vdd84 vss mux84
xrtm lm0 lm1 lm2 lm3 q0 q1 q2 q3 mm0 mm1 mm2 mm3 om0 om1 om2 om3 vddrt vss retime
xrtl ll0 ll1 ll2 ll3 q0 q1 q2 q3 ml0 ml1 ml2 ml3 ol0 ol1 ol2 ol3 vddrt vss retime
xm4mm mm0 mm1 mm2 mm3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 smm smmb vdd41 vss mux41
xm4ml ml0 ml1 ml2 ml3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 sml smlb vdd41 vss mux41
xm4pm om0 om1 om2 om3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 spm spmb vdd41 vss mux41
xm4pl ol0 ol1 ol2 ol3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 spl splb vdd41 vss mux41
* predriver inputs
cl_smm smm 0 {5f*cscale}
cl_smmb smmb 0 {5f*cscale}
cl_sml sml 0 {5f*cscale}
cl_smlb smlb 0 {5f*cscale}
cl_spm spm 0 {5f*cscale}
cl_spmb spmb 0 {5f*cscale}
cl_spl spl 0 {5f*cscale}
cl_splb splb 0 {5f*cscale}

* wire loads of the port nets
Cw_dm0 dm0 vss {0.15f*cscale*wscale}
Cw_dm1 dm1 vss {0.15f*cscale*wscale}
Cw_dm2 dm2 vss {0.15f*cscale*wscale}
Cw_dm3 dm3 vss {0.15f*cscale*wscale}
Cw_dm4 dm4 vss {0.15f*cscale*wscale}
Cw_dm5 dm5 vss {0.15f*cscale*wscale}
Cw_dm6 dm6 vss {0.15f*cscale*wscale}
Cw_dm7 dm7 vss {0.15f*cscale*wscale}
Cw_dl0 dl0 vss {0.15f*cscale*wscale}
Cw_dl1 dl1 vss {0.15f*cscale*wscale}
Cw_dl2 dl2 vss {0.15f*cscale*wscale}
Cw_dl3 dl3 vss {0.15f*cscale*wscale}
Cw_dl4 dl4 vss {0.15f*cscale*wscale}
Cw_dl5 dl5 vss {0.15f*cscale*wscale}
Cw_dl6 dl6 vss {0.15f*cscale*wscale}
Cw_dl7 dl7 vss {0.15f*cscale*wscale}
Cw_lm0 lm0 vss {0.15f*cscale*wscale}
Cw_lm1 lm1 vss {0.15f*cscale*wscale}
Cw_lm2 lm2 vss {0.15f*cscale*wscale}
Cw_lm3 lm3 vss {0.15f*cscale*wscale}
Cw_ll0 ll0 vss {0.15f*cscale*wscale}
Cw_ll1 ll1 vss {0.15f*cscale*wscale}
Cw_ll2 ll2 vss {0.15f*cscale*wscale}
Cw_ll3 ll3 vss {0.15f*cscale*wscale}
Cw_mm0 mm0 vss {0.15f*cscale*wscale}
Cw_mm1 mm1 vss {0.15f*cscale*wscale}
Cw_mm2 mm2 vss {0.15f*cscale*wscale}
Cw_mm3 mm3 vss {0.15f*cscale*wscale}
Cw_ml0 ml0 vss {0.15f*cscale*wscale}
Cw_ml1 ml1 vss {0.15f*cscale*wscale}
Cw_ml2 ml2 vss {0.15f*cscale*wscale}
Cw_ml3 ml3 vss {0.15f*cscale*wscale}
Cw_om0 om0 vss {0.15f*cscale*wscale}
Cw_om1 om1 vss {0.15f*cscale*wscale}
Cw_om2 om2 vss {0.15f*cscale*wscale}
Cw_om3 om3 vss {0.15f*cscale*wscale}
Cw_ol0 ol0 vss {0.15f*cscale*wscale}
Cw_ol1 ol1 vss {0.15f*cscale*wscale}
Cw_ol2 ol2 vss {0.15f*cscale*wscale}
Cw_ol3 ol3 vss {0.15f*cscale*wscale}
Cw_q0 q0 vss {0.15f*cscale*wscale}
Cw_q1 q1 vss {0.15f*cscale*wscale}
Cw_q2 q2 vss {0.15f*cscale*wscale}
Cw_q3 q3 vss {0.15f*cscale*wscale}
Cw_p0 p0 vss {0.15f*cscale*wscale}
Cw_p1 p1 vss {0.15f*cscale*wscale}
Cw_p2 p2 vss {0.15f*cscale*wscale}
Cw_p3 p3 vss {0.15f*cscale*wscale}
Cw_pb0 pb0 vss {0.15f*cscale*wscale}
Cw_pb1 pb1 vss {0.15f*cscale*wscale}
Cw_pb2 pb2 vss {0.15f*cscale*wscale}
Cw_pb3 pb3 vss {0.15f*cscale*wscale}
Cw_sclk sclk vss {0.15f*cscale*wscale}
Cw_sclkb sclkb vss {0.15f*cscale*wscale}
.tran 0.5p 7000p uic
.control
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(p0) v(p1) v(p2) v(p3) v(sclk) v(smm) v(sml) v(spm) v(spl) v(mm0) v(mm1) v(mm2) v(mm3) v(ml0) v(ml1) v(ml2) v(ml3) v(om0) v(om1) v(om2) v(om3) v(ol0) v(ol1) v(ol2) v(ol3) v(lm0) v(lm1) v(lm2) v(lm3) v(ll0) v(ll1) v(ll2) v(ll3) v(xrtm.r1) v(xrtm.r2) v(xrtm.r3) v(xrtl.r1) v(xrtl.r2) v(xrtl.r3) i(v84) i(vrt) i(v41)
run
linearize v(vdd) v(q0) v(q1) v(q2) v(q3) v(p0) v(p1) v(p2) v(p3) v(sclk) v(smm) v(sml) v(spm) v(spl) v(mm0) v(mm1) v(mm2) v(mm3) v(ml0) v(ml1) v(ml2) v(ml3) v(om0) v(om1) v(om2) v(om3) v(ol0) v(ol1) v(ol2) v(ol3) v(lm0) v(lm1) v(lm2) v(lm3) v(ll0) v(ll1) v(ll2) v(ll3) v(xrtm.r1) v(xrtm.r2) v(xrtm.r3) v(xrtl.r1) v(xrtl.r2) v(xrtl.r3) i(v84) i(vrt) i(v41)
write datapath_chain.raw
let vh = 0.5*v(vdd)[0]
let UI = 78.125e-12
let T = 312.5e-12
let n = length(time)
let tt = time[1,n-1]
let late = tt gt 1.4e-9
* the retime flop's own set-up and hold times, worst of the four corners (retime_dff.sp: set-up
* 43.4 ps at ss_hot, hold -13.4 ps at ff_cold)
let tsu_ff = 43.4e-12
let th_ff = -13.4e-12
* power from each block's supply, 8 sclk cycles
meas tran i84 avg i(v84) from=1.9n to=6.9n
meas tran irt avg i(vrt) from=1.9n to=6.9n
meas tran i41 avg i(v41) from=1.9n to=6.9n
let p_mux84_mw = -1e3*i84*v(vdd)[0]
let p_retime_mw = -1e3*irt*v(vdd)[0]
let p_mux41_mw = -1e3*i41*v(vdd)[0]
echo "p_mux84_mw = $&p_mux84_mw"
echo "p_retime_mw = $&p_retime_mw"
echo "p_mux41_mw = $&p_mux41_mw"
* sclk lag behind q0 at the pins
meas tran tsr when v(sclk)=$&vh rise=1 td=1.4n
let tdq = tsr - 60e-12
meas tran tq0s when v(q0)=$&vh rise=1 td=$&tdq
let sclk_lag_ps = 1e12*(tsr - tq0s)
echo "sclk_lag_ps = $&sclk_lag_ps"
* select windows (p_k high) and capture edges (q_k rising), after 1.4 ns
foreach k 0 1 2 3
  meas tran tpr{$k} when v(p{$k})=$&vh rise=1 td=1.4n
  let tmp = tpr{$k}
  meas tran tpf{$k} when v(p{$k})=$&vh fall=1 td=$&tmp
  let wid{$k} = tpf{$k} - tpr{$k}
  meas tran tqr{$k} when v(q{$k})=$&vh rise=1 td=1.4n
end
let ww = vector(4)
let ww[0] = wid0
let ww[1] = wid1
let ww[2] = wid2
let ww[3] = wid3
let p_width_ui = vecmax(ww)/UI
echo "p_width_max_ui = $&p_width_ui"
* hand-off: each main and post lane against its window
let hworst = 10
foreach g mm ml om ol
  foreach k 0 1 2 3
    let tp = tpr{$k}
    let w = wid{$k}
    let s = v({$g}{$k}) gt vh
    let trn = abs(s[1,n-1] - s[0,n-2]) * late
    let ph = (tt - tp) - T*floor((tt - tp)/T)
    let a = ph - w
    let b = T - ph
    let mg = 0.5*(a + b - abs(a - b))
    let cand = mg*trn + 1e-9*(1 - trn)
    let hm = vecmin(cand)/UI
    let ntr = mean(trn)*length(trn)
    echo "hm_{$g}{$k}_ui = $&hm"
    echo "transitions_{$g}{$k} = $&ntr"
    let hworst = 0.5*(hworst + hm - abs(hworst - hm))
  end
end
echo "handoff_margin_ui = $&hworst"
* retime flops: data-to-clock distance at each input, less the flop's set-up and hold
let sworst = 10
let howorst = 10
let tq = tqr2
let s = v(lm0) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtm_r0_ui = $&su_ui"
echo "ho_rtm_r0_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr2
let s = v(lm1) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtm_r1_ui = $&su_ui"
echo "ho_rtm_r1_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr2
let s = v(lm2) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtm_r2_ui = $&su_ui"
echo "ho_rtm_r2_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr2
let s = v(lm3) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtm_r3_ui = $&su_ui"
echo "ho_rtm_r3_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr3
let s = v(xrtm.r1) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtm_m1_ui = $&su_ui"
echo "ho_rtm_m1_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr0
let s = v(xrtm.r2) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtm_m2_ui = $&su_ui"
echo "ho_rtm_m2_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr1
let s = v(xrtm.r3) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtm_m3_ui = $&su_ui"
echo "ho_rtm_m3_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr3
let s = v(mm0) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtm_o1_ui = $&su_ui"
echo "ho_rtm_o1_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr0
let s = v(mm1) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtm_o2_ui = $&su_ui"
echo "ho_rtm_o2_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr1
let s = v(mm2) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtm_o3_ui = $&su_ui"
echo "ho_rtm_o3_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr2
let s = v(mm3) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtm_o0_ui = $&su_ui"
echo "ho_rtm_o0_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr2
let s = v(ll0) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtl_r0_ui = $&su_ui"
echo "ho_rtl_r0_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr2
let s = v(ll1) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtl_r1_ui = $&su_ui"
echo "ho_rtl_r1_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr2
let s = v(ll2) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtl_r2_ui = $&su_ui"
echo "ho_rtl_r2_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr2
let s = v(ll3) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtl_r3_ui = $&su_ui"
echo "ho_rtl_r3_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr3
let s = v(xrtl.r1) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtl_m1_ui = $&su_ui"
echo "ho_rtl_m1_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr0
let s = v(xrtl.r2) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtl_m2_ui = $&su_ui"
echo "ho_rtl_m2_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr1
let s = v(xrtl.r3) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtl_m3_ui = $&su_ui"
echo "ho_rtl_m3_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr3
let s = v(ml0) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtl_o1_ui = $&su_ui"
echo "ho_rtl_o1_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr0
let s = v(ml1) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtl_o2_ui = $&su_ui"
echo "ho_rtl_o2_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr1
let s = v(ml2) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtl_o3_ui = $&su_ui"
echo "ho_rtl_o3_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
let tq = tqr2
let s = v(ml3) gt vh
let trn = abs(s[1,n-1] - s[0,n-2]) * late
let ph = (tt - tq) - T*floor((tt - tq)/T)
let su = vecmin((T - ph)*trn + 1e-9*(1 - trn))
let ho = vecmin(ph*trn + 1e-9*(1 - trn))
let su_ui = (su - tsu_ff)/UI
let ho_ui = (ho - th_ff)/UI
echo "su_rtl_o0_ui = $&su_ui"
echo "ho_rtl_o0_ui = $&ho_ui"
let sworst = 0.5*(sworst + su_ui - abs(sworst - su_ui))
let howorst = 0.5*(howorst + ho_ui - abs(howorst - ho_ui))
echo "retime_setup_ui = $&sworst"
echo "retime_hold_ui = $&howorst"
* symbol order at the mux41 outputs: sample 0.85 UI into each window from the first p0 window after 1.4 ns
compose sym_m values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0
compose sym_l values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0
let nw = 64
let outm = vector(nw)
let outl = vector(nw)
let outpm = vector(nw)
let outpl = vector(nw)
let dt = time[1] - time[0]
let j = 0
while j lt nw
  let idx = floor((tpr0 + j*UI + 0.85*UI - time[0])/dt + 0.5)
  let outm[j] = v(smm)[idx] gt vh
  let outl[j] = v(sml)[idx] gt vh
  let outpm[j] = v(spm)[idx] gt vh
  let outpl[j] = v(spl)[idx] gt vh
  let j = j + 1
end
let best = 1e9
let bestl = 1
let lat = 1
while lat le 15
  let e = mean(abs(outm - sym_m[lat,lat+nw-1]))*nw + mean(abs(outl - sym_l[lat,lat+nw-1]))*nw
  if e lt best
    let best = e
    let bestl = lat
  end
  let lat = lat + 1
end
let ep = mean(abs(outpm - sym_m[bestl-1,bestl+nw-2]))*nw + mean(abs(outpl - sym_l[bestl-1,bestl+nw-2]))*nw
let order_errors = best + ep
let main_errors = best
let post_errors = ep
echo "order_errors = $&order_errors"
echo "main_errors = $&main_errors"
echo "post_errors = $&post_errors"
echo "symbols_checked = $&nw"
echo "first_symbol_index = $&bestl"
.endc
.end
