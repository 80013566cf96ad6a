* ifsense edge sweep of {{ cell }}: {{ name }}
*@ tables: sweep.dat

.lib {{ corner_lib }} {{ section }}
.temp {{ temp }}
{% for line in netlist %}
{{ line }}
{% endfor %}
vsupply vdd 0 {{ vdd }}
{% for source in sources %}
v{{ source.pin }} {{ source.pin }} 0 pwl(
{% for line in source.lines %}
+ {{ line }}
{% endfor %}
+ )
{% endfor %}
x1 {{ ports }} {{ cell }}
{% for output in outputs %}
c{{ output }} {{ output }} 0 {{ load }}
{% endfor %}
.control
set wr_singlescale
set wr_vecnames
tran {{ print_step }} {{ stop }} 0 {{ max_step }}
wrdata sweep.dat {% for output in outputs %}v({{ output }}) {% endfor %}

.endc
.end
