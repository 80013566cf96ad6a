* ifsense Ids-Vgs sweeps of {{ key }} at {{ corner }}
*@ tables: lin.dat sat.dat
.lib {{ corner_lib }} {{ section }}
.temp {{ temp }}
{% for line in extra %}
{{ line }}
{% endfor %}
vd d 0 {{ sign * vds_low }}
vg g 0 0
x1 d g 0 0 {{ model }} {{ instance }}
.control
set wr_singlescale
set wr_vecnames
dc vg 0 {{ sign * vdd }} {{ sign * step }}
let ids = {{ -sign }} * i(vd)
wrdata lin.dat ids
alter vd dc = {{ sign * vdd }}
dc vg 0 {{ sign * vdd }} {{ sign * step }}
let ids = {{ -sign }} * i(vd)
wrdata sat.dat ids
.endc
.end
