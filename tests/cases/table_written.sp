* Divider sweep written to a table
*@ tables: sweep.dat
v1 in 0 0
r1 in out 1k
r2 out 0 1k
.control
set wr_singlescale
set wr_vecnames
dc v1 0 1 0.25
wrdata sweep.dat v(out)
.endc
.end
