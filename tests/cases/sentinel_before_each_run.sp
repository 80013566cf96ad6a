* Two trials whose second measure fails, sentinel set before each run
*@ figures: first second
*@ may_fail: delay
v1 in 0 pwl 0 0 1n 1
r1 in out 1k
r2 out 0 1k
.control
let trial = 0
let found = vector(2)
foreach level 0.25 2.0
  let delay = -1
  tran 10p 1n
  meas tran delay when v(out)=$level
  let found[trial] = delay
  let trial = trial + 1
end
let first = found[0]
let second = found[1]
print first second
.endc
.end
