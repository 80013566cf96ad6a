* Divider whose figure is the logarithm of zero
*@ figures: gain
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
let zero = v(out) - v(out)
let gain = ln(zero)
print gain
.endc
.end
