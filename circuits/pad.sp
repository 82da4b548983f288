* pad: one output pad with its pad and ESD capacitance
.subckt pad pad core vss
Rpad core pad {10m*rscale}   ; one node pre-layout: no series element specified
Cpad pad vss {150f*cscale}   ; 150 fF a side, the specification's
.ends pad
