* Divider that prints a figure other than the declared one
*@ figures: gain
v1 in 0 1
r1 in out 3k
r2 out 0 1k
.control
op
let loss = v(in) / v(out)
print loss
.endc
.end
