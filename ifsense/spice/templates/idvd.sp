* ifsense Ids-Vds family of {{ key }} at {{ corner }}
*@ tables: {% for level in levels %}family{{ loop.index0 }}.dat {% endfor %}

.lib {{ corner_lib }} {{ section }}
.temp {{ temp }}
{% for line in extra %}
{{ line }}
{% endfor %}
vd d 0 0
vg g 0 0
x1 d g 0 0 {{ model }} {{ instance }}
.control
set wr_singlescale
set wr_vecnames
{% for level in levels %}
alter vg dc = {{ sign * level }}
dc vd {{ sign * step }} {{ sign * vdd }} {{ sign * step }}
let ids = {{ -sign }} * i(vd)
wrdata family{{ loop.index0 }}.dat ids
{% endfor %}
.endc
.end
