* pad: one output pad of the transmitter with its ESD and pad capacitance.
* Ports (direction, domain):
*   pad   out  0..V_s  the pad (to the channel)
*   core  in   0..V_s  the driver side (txdrv outp or outn)
*   vss        ground
* Load sized for: the specification's 150 fF of pad and ESD capacitance per side (x cscale). The pad and the
* core side are one node pre-layout (no series element is specified; 10 mOhm joins the two ports); the wire load of the core net is in the
* level above (tx_lane.sp).
* Plan budget: none (passive).
.subckt pad pad core vss
Rpad core pad {10m*rscale}
Cpad pad vss {150f*cscale}
.ends pad
