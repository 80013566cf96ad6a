* ifsense confirmation of {{ cell }}: {{ name }}
*@ figures: {% for sample in samples %}{{ sample.name }} {% endfor %}

.lib {{ corner_lib }} {{ section }}
.temp {{ temp }}
{% for line in netlist %}
{{ line }}
{% endfor %}
vsupply vdd 0 {{ vdd }}
{% for source in sources %}
v{{ source.pin }} {{ source.pin }} 0 pwl({{ source.pwl }})
{% endfor %}
x1 {{ ports }} {{ cell }}
{% for output in outputs %}
c{{ output }} {{ output }} 0 {{ load }}
{% endfor %}
.control
tran {{ print_step }} {{ stop }}
{% for sample in samples %}
meas tran {{ sample.name }} find v({{ sample.net }}) at={{ sample.time }}
{% endfor %}
.endc
.end
