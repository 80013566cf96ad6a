* ifsense {{ kind }} search of {{ cell }}: {{ name }}
*@ figures: {% for trial in trials %}{{ trial }}_offset {{ trial }}_passfail {{ trial }}_pushout {{ trial }}_delay {{ trial }}_low {{ trial }}_high {% endfor %}

*@ may_fail: t_last
.lib {{ corner_lib }} {{ section }}
.temp {{ temp }}
.option reltol=1e-4 trtol=1
{% for line in netlist %}
{{ line }}
{% endfor %}
.param offset={{ far }}
vsupply vdd 0 {{ vdd }}
{% for source in sources %}
v{{ source.pin }} {{ source.pin }} 0 pwl({{ source.pwl }})
{% endfor %}
x1 {{ ports }} {{ cell }}
c{{ output }} {{ output }} 0 {{ load }}
{% macro trial(prefix) %}
alterparam offset = $offset_now
reset
tran {{ step }} {{ stop }}
let q_end = {{ half }}
let t_last = 1
meas tran q_end find v({{ output }}) at={{ end }}
meas tran t_last when v({{ output }})={{ half }} cross=LAST td={{ clock }}
meas tran q_low min v({{ output }}) from={{ clock }} to={{ end }}
meas tran q_high max v({{ output }}) from={{ clock }} to={{ end }}
let delay = t_last - {{ clock }}
let passfail = 0
if {{ settled }}
  let passfail = 1
end
let pushout = 0
if passfail > 0.5
  if delay <= {{ limit }} * $reference
    let pushout = 1
  end
end
echo "{{ prefix }}_offset = $offset_now"
echo "{{ prefix }}_passfail = $&passfail"
echo "{{ prefix }}_pushout = $&pushout"
echo "{{ prefix }}_delay = $&delay"
echo "{{ prefix }}_low = $&q_low"
echo "{{ prefix }}_high = $&q_high"
{% endmacro %}
.control
* reference trial with the data edge far from the clock edge
set reference = 1
set offset_now = {{ far }}
{{ trial("r") }}
set reference = "$&delay"

* fixed scan, then the bracket of each criterion: the greatest failing offset and the next above it
set lo_passfail = {{ unset }}
set hi_passfail = {{ unset }}
set lo_pushout = {{ unset }}
set hi_pushout = {{ unset }}
{% for offset in scan %}
set offset_now = {{ offset }}
{{ trial("s" ~ loop.index0) }}
{% if not loop.last %}
if passfail < 0.5
  set lo_passfail = {{ offset }}
  set hi_passfail = {{ scan[loop.index] }}
end
if pushout < 0.5
  set lo_pushout = {{ offset }}
  set hi_pushout = {{ scan[loop.index] }}
end
{% endif %}
{% endfor %}

* fixed-count bisection of each bracket
{% for criterion in ("passfail", "pushout") %}
{% for step in range(steps) %}
let middle = ($lo_{{ criterion }} + $hi_{{ criterion }}) / 2
set offset_now = "$&middle"
{{ trial(prefixes[criterion] ~ step) }}
if {{ criterion }} > 0.5
  set hi_{{ criterion }} = "$offset_now"
else
  set lo_{{ criterion }} = "$offset_now"
end
{% endfor %}
{% endfor %}
.endc
.end
