* ifsense test: one output edge of {{ cell }} in a plain transient from time zero
*@ figures: {% for load in loads %}delay_{{ loop.index0 }} transition_{{ loop.index0 }} start_level_{{ loop.index0 }} end_level_{{ loop.index0 }} {% endfor %}

* Every input steps through the vectors of one history, then the measured pin ramps, once for
* each load. Nothing is carried from the product's delay decks but the vectors; the step is
* fixed and the tolerances are ngspice's own but reltol.
.lib {{ corner_lib }} {{ section }}
.temp {{ temp }}
.option reltol=1e-4
{% for line in netlist %}
{{ line }}
{% endfor %}
vsupply vdd 0 {{ vdd }}
{% for source in sources %}
v{{ source.pin }} {{ source.pin }} 0 pwl({{ source.pwl }})
{% endfor %}
x1 {{ ports }} {{ cell }}
c{{ output }} {{ output }} 0 {{ loads[0] }}
.control
{% for load in loads %}
alter c{{ output }} = {{ load }}
tran {{ step }} {{ stop }}
meas tran delay_{{ loop.index0 }} trig v({{ pin }}) val={{ half }} {{ edge }}=1 td={{ start }} targ v({{ output }}) val={{ half }} {{ output_edge }}=1 td={{ start }}
meas tran transition_{{ loop.index0 }} trig v({{ output }}) val={{ first }} {{ output_edge }}=1 td={{ start }} targ v({{ output }}) val={{ second }} {{ output_edge }}=1 td={{ start }}
meas tran start_level_{{ loop.index0 }} find v({{ output }}) at={{ start }}
meas tran end_level_{{ loop.index0 }} find v({{ output }}) at={{ end }}
destroy all
{% endfor %}
.endc
.end
