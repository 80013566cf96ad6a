* Resistor divider gain
*@ figures: gain
v1 in 0 1
r1 in out 3k
r2 out 0 1k
.control
op
let gain = v(out) / v(in)
print gain
.endc
.end
