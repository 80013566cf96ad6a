* Divider whose figure line is not a number
*@ figures: gain
v1 in 0 1
r1 in out 3k
r2 out 0 1k
.control
op
echo "gain = 0.25.0"
.endc
.end
