* Divider ramp with one measure that is allowed to fail
*@ figures: half
*@ may_fail: never
v1 in 0 pwl 0 0 1n 1
r1 in out 1k
r2 out 0 1k
.control
tran 10p 1n
meas tran half when v(out)=0.25
meas tran never when v(out)=2.0
.endc
.end
