* ifsense {{ kind }} search of {{ cell }}: {{ name }}
*@ figures: {% for trial in trials %}{{ trial }}_offset {{ trial }}_passfail {{ trial }}_pushout {{ trial }}_delay {{ trial }}_low {{ trial }}_high {% endfor %}

*@ may_fail: t_last
* Offsets are counted in steps of {{ quantum }} s, so every trial lies on one lattice and the final
* bracket of a bisection does not depend on where the search started.
.lib {{ corner_lib }} {{ section }}
.temp {{ temp }}
.option reltol=1e-4 trtol=1
{% for line in netlist %}
{{ line }}
{% endfor %}
.param lattice={{ far }}
.param offset={lattice * {{ quantum }}}
vsupply vdd 0 {{ vdd }}
{% for source in sources %}
v{{ source.pin }} {{ source.pin }} 0 pwl({{ source.pwl }})
{% endfor %}
x1 {{ ports }} {{ cell }}
c{{ output }} {{ output }} 0 {{ load }}
{% macro trial(prefix) %}
alterparam lattice = $n_now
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
echo "{{ prefix }}_offset = $n_now"
echo "{{ prefix }}_passfail = $&passfail"
echo "{{ prefix }}_pushout = $&pushout"
echo "{{ prefix }}_delay = $&delay"
echo "{{ prefix }}_low = $&q_low"
echo "{{ prefix }}_high = $&q_high"
{% endmacro %}
.control
* reference trial with the data edge far from the clock edge
set reference = 1
set n_now = {{ far }}
{{ trial("r") }}
set reference = "$&delay"

{% if scan %}
* fixed scan, then the bracket of each criterion: the greatest failing offset and the next above it
{% for criterion in criteria %}
set lo_{{ criterion }} = {{ unset }}
set hi_{{ criterion }} = {{ unset }}
{% endfor %}
{% for offset in scan %}
set n_now = {{ offset }}
{{ trial("s" ~ loop.index0) }}
{% if not loop.last %}
{% set above = scan[loop.index] %}
{% for criterion in criteria %}
if {{ criterion }} < 0.5
  set lo_{{ criterion }} = {{ offset }}
  set hi_{{ criterion }} = {{ above }}
end
{% endfor %}
{% endif %}
{% endfor %}
{% else %}
* one trial well below the windows, which must fail, so that the log spans the whole offset range
set n_now = {{ anchor }}
{{ trial("a") }}

* the seeded window of each criterion, its ends untried: a boundary outside it leaves the bracket open
{% for criterion in criteria %}
set lo_{{ criterion }} = {{ windows[criterion][0] }}
set hi_{{ criterion }} = {{ windows[criterion][1] }}
{% endfor %}
{% endif %}

* fixed-count bisection of each bracket
{% for criterion in criteria %}
{% for step in range(steps[criterion]) %}
let middle = ($lo_{{ criterion }} + $hi_{{ criterion }}) / 2
set n_now = "$&middle"
{{ trial(prefixes[criterion] ~ step) }}
if {{ criterion }} > 0.5
  set hi_{{ criterion }} = "$n_now"
else
  set lo_{{ criterion }} = "$n_now"
end
{% endfor %}
{% endfor %}
.endc
.end
