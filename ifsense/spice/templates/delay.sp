* ifsense delay of {{ cell }}: {{ name }}
*@ figures: {% for point in points %}delay_{{ loop.index0 }} transition_{{ loop.index0 }} start_level_{{ loop.index0 }} end_level_{{ loop.index0 }} {% endfor %}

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
c{{ output }} {{ output }} 0 {{ points[0] }}
* every load starts from the state that the edge's preload deck saved
.ic{% for node, value in initial %} v({{ node }})={{ value }}{% endfor %}

.control
{% for load in points %}
alter c{{ output }} = {{ load }}
tran {{ steps[loop.index0] }} {{ stops[loop.index0] }}
meas tran delay_{{ loop.index0 }} trig v({{ pin }}) val={{ trig }} {{ edge }}=1 td={{ start }} targ v({{ output }}) val={{ targ }} {{ output_edge }}=1 td={{ start }}
meas tran transition_{{ loop.index0 }} trig v({{ output }}) val={{ first }} {{ output_edge }}=1 td={{ start }} targ v({{ output }}) val={{ second }} {{ output_edge }}=1 td={{ start }}
meas tran start_level_{{ loop.index0 }} find v({{ output }}) at={{ start }}
meas tran end_level_{{ loop.index0 }} find v({{ output }}) at={{ ends[loop.index0] }}
destroy all
{% endfor %}
.endc
.end
