* crossed_deck: instances for the cell finder
.include header.spice
.include cells.spice
.subckt drvx a y vdd vss
xb vss vdd a y BUFx2_ASAP7_75t_L
.ends
xclk ck0 ck90 ck180 ck270 q0 q1 q2 q3 p0 p1 p2 p3
+ pb0 pb1 pb2 pb3 vdd vss clkbuf
xf d q2 q0 y vdd vss retime_dff       ; a flop of retime.sp
xd a d vdd vss drvx
xk vss vdd a b INVx2_ASAP7_75t_L
.end
