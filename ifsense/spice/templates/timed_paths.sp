* ifsense timed paths of {{ design }} at {{ corner }}
*@ figures: {% for measure in measures %}{{ measure.name }} {% endfor %}

.lib {{ corner_lib }} {{ section }}
.include {{ cell_netlist }}
.temp {{ temp }}

* supply
vsupply vdd 0 {{ vdd }}

* input ports, straight ramps of {{ ramp }} ns
{% for source in sources %}
v{{ source.port }} {{ source.port }} 0 pwl({{ source.pwl }})
{% endfor %}

* cells
{% for instance in instances %}
x{{ instance.name }} {{ instance.nodes }} {{ instance.cell }}
{% endfor %}

* wires, with the fixed test values of R and C that the SPEF holds
{% for resistor in resistors %}
rwire{{ loop.index }} {{ resistor.first }} {{ resistor.second }} {{ resistor.value }}
{% endfor %}
{% for capacitor in capacitors %}
cwire{{ loop.index }} {{ capacitor.node }} 0 {{ capacitor.value }}f
{% endfor %}

* output loads
{% for load in loads %}
cload_{{ load.port }} {{ load.port }} 0 {{ load.value }}f
{% endfor %}

.control
tran {{ step }}n {{ stop }}n
{% for measure in measures %}
meas tran {{ measure.name }} trig v({{ measure.start }}) val={{ half }} td={{ measure.after }}n {{ measure.start_edge }}=1 targ v({{ measure.end }}) val={{ half }} td={{ measure.after }}n {{ measure.end_edge }}=1
{% endfor %}
.endc
.end
