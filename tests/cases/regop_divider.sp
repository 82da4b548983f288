divider with a temperature coefficient
.include header.spice
.include cells.spice
v1 a 0 1
r1 a b 1k
r2 b 0 {1k*(1+0.01*(temper-25))}
.control
op
print all
.endc
.end
