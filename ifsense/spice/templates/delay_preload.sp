* ifsense preload of a delay of {{ cell }}: {{ name }}
*@ figures: {% for node in nodes %}node{{ loop.index0 }} {% endfor %}

* The vectors of one history alone, run to the time at which the measured ramp starts. The voltage
* of each node there is the state that every delay deck of the edge starts from.
.lib {{ corner_lib }} {{ section }}
.temp {{ temp }}
.option reltol=1e-4 trtol=1 chgtol=1e-17 rshunt=1e12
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
{% for node in nodes %}
meas tran node{{ loop.index0 }} find v({{ node }}) at={{ branch }}
{% endfor %}
.endc
.end
