* Control script that reads a node that does not exist
*@ figures: gain
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
let gain = v(nowhere) / v(in)
print gain
.endc
.end
