* ifsense {{ kind }} trial of {{ cell }}: {{ name }}
*@ tables: trial.txt

.lib {{ corner_lib }} {{ section }}
.temp {{ temp }}
.option reltol=1e-4 trtol=1 rshunt=1e12
{% for line in netlist %}
{{ line }}
{% endfor %}
vsupply vdd 0 {{ vdd }}
{% for source in sources %}
v{{ source.pin }} {{ source.pin }} 0 pwl({{ source.pwl }})
{% endfor %}
x1 {{ ports }} {{ cell }}
c{{ output }} {{ output }} 0 {{ load }}
.control
tran {{ step }} {{ stop }}
set wr_singlescale
set wr_vecnames
wrdata trial.txt v({{ output }})
.endc
.end
