* ifsense input capacitance of {{ cell }}: {{ name }}
*@ figures: charge_rise charge_fall

.lib {{ corner_lib }} {{ section }}
.temp {{ temp }}
.option reltol=1e-4 trtol=1
{% for line in netlist %}
{{ line }}
{% endfor %}
vsupply vdd 0 {{ vdd }}
{% for source in sources %}
v{{ source.pin }} {{ source.pin }} 0 {{ source.value }}
{% endfor %}
x1 {{ ports }} {{ cell }}
.control
tran {{ step }} {{ stop }}
meas tran charge_rise integ i(v{{ pin }}) from={{ rise_from }} to={{ rise_to }}
meas tran charge_fall integ i(v{{ pin }}) from={{ fall_from }} to={{ fall_to }}
.endc
.end
