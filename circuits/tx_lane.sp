* tx_lane: the pam4tx lane, wiring only
.subckt tx_lane dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7
+ ck0 ck90 ck180 ck270 rst_n s0 s1 s2 s3 f0 f1 f2 f3 f4 tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 de0 de1 idle
+ en_sreg en_rreg iref rext vrtap padp padn sclk sclkb wclk vs_rdy vr_rdy
+ en_trim cmp_sel0 cmp_sel1 cmp_swap cmp_clk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 cmp_out
+ vdd_sreg vdd_rreg vdd_clk vdd_data vdd_trim vss
* one VDD pin a supply group: sreg, rreg, clocks, data path (mux84 to the predrivers), trim loop (sacmp, vrefdac's
* code buffers); vrefdac's string hangs on V_s, sreg's group

* clocks
xclkbuf ck0 ck90 ck180 ck270 q0 q1 q2 q3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 vdd_clk vss clkbuf
xclkdiv q0 q2 rst_n sclk sclkb wclk vdd_clk vss clkdiv

* 8:4 latch mux: lane k of m takes dm(k) then dm(k+4); likewise l
xmxm0 dm0 dm4 sclk sclkb lm0 vdd_data vss mux84
xmxm1 dm1 dm5 sclk sclkb lm1 vdd_data vss mux84
xmxm2 dm2 dm6 sclk sclkb lm2 vdd_data vss mux84
xmxm3 dm3 dm7 sclk sclkb lm3 vdd_data vss mux84
xmxl0 dl0 dl4 sclk sclkb ll0 vdd_data vss mux84
xmxl1 dl1 dl5 sclk sclkb ll1 vdd_data vss mux84
xmxl2 dl2 dl6 sclk sclkb ll2 vdd_data vss mux84
xmxl3 dl3 dl7 sclk sclkb ll3 vdd_data vss mux84

* retime: main lanes (mm*, ml*) and post lanes (om*, ol*), staggered by lane
xrtm lm0 lm1 lm2 lm3 q0 q1 q2 q3 mm0 mm1 mm2 mm3 om0 om1 om2 om3 vdd_data vss retime
xrtl ll0 ll1 ll2 ll3 q0 q1 q2 q3 ml0 ml1 ml2 ml3 ol0 ol1 ol2 ol3 vdd_data vss retime

* quarter-rate 4:1: main m, main l, post m, post l
xm4mm mm0 mm1 mm2 mm3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 smm smmb vdd_data vss mux41
xm4ml ml0 ml1 ml2 ml3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 sml smlb vdd_data vss mux41
xm4pm om0 om1 om2 om3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 spm spmb vdd_data vss mux41
xm4pl ol0 ol1 ol2 ol3 p0 p1 p2 p3 pb0 pb1 pb2 pb3 spl spla vdd_data vss mux41

* predrivers and the N-over-N legs
xtxdrv smm smmb sml smlb spm spmb spl spla tu0 tu1 tu2 tu3 tu4 td0 td1 td2 td3 td4 de0 de1 idle
+ corep coren vs vrp vrn vdd_data vss txdrv

* pads
xpadp padp corep vss pad
xpadn padn coren vss pad

* regulators
xsreg iref rext s0 s1 s2 s3 f0 f1 f2 f3 f4 en_sreg vref vrtap vs ib_r vs_rdy vdd_sreg vss sreg
xrreg ib_r vref vs en_rreg vrn vrp vr_rdy vdd_rreg vss rreg

* trim loop: en_trim low in data mode
xdac vs dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 en_trim dacout vdd_trim vss vrefdac
xsacmp padp padn vrtap dacout cmp_sel0 cmp_sel1 cmp_swap cmp_clk en_trim cmp_out vdd_trim vss sacmp

* wire loads of the nets between blocks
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
Cw_smm smm vss {0.15f*cscale*wscale}
Cw_smmb smmb vss {0.15f*cscale*wscale}
Cw_sml sml vss {0.15f*cscale*wscale}
Cw_smlb smlb vss {0.15f*cscale*wscale}
Cw_spm spm vss {0.15f*cscale*wscale}
Cw_spmb spmb vss {0.15f*cscale*wscale}
Cw_spl spl vss {0.15f*cscale*wscale}
Cw_spla spla vss {0.15f*cscale*wscale}
Cw_corep corep vss {0.15f*cscale*wscale}
Cw_coren coren vss {0.15f*cscale*wscale}
Cw_vs vs vss {0.15f*cscale*wscale}
Cw_vrp vrp vss {0.15f*cscale*wscale}
Cw_vrn vrn vss {0.15f*cscale*wscale}
Cw_vref vref vss {0.15f*cscale*wscale}
Cw_ib_r ib_r vss {0.15f*cscale*wscale}
Cw_dacout dacout vss {0.15f*cscale*wscale}
.ends tx_lane
