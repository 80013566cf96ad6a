* Divider sweep that declares a table but writes none
*@ tables: sweep.dat
v1 in 0 0
r1 in out 1k
r2 out 0 1k
.control
dc v1 0 1 0.25
.endc
.end
