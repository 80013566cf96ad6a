* Device whose model does not exist
*@ figures: vout
v1 in 0 1
r1 in out 1k
m1 out in 0 0 nosuchmodel
.control
op
let vout = v(out)
print vout
.endc
.end
