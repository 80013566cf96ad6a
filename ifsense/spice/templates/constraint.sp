* ifsense {{ kind }} search of {{ cell }}: {{ name }}
*@ figures: {% for trial in trials %}{{ trial }}_offset {{ trial }}_passfail {{ trial }}_pushout {{ trial }}_delay {{ trial }}_low {{ trial }}_high {% endfor %}

*@ may_fail: {{ may_fail }}
* Offsets are counted in steps of {{ quantum }} s, so every trial lies on one lattice and the final
* bracket of a bisection does not depend on where the search started. Each trial moves the edge of
* v{{ edge.pin }} by altering its PWL vector, so the models are loaded once for the whole search. The
* counts are kept as variables, because a vector set after a transient belongs to that transient's
* plot and is gone once the next one runs.
.lib {{ corner_lib }} {{ section }}
.temp {{ temp }}
* A 1 Tohm shunt on every node lets a trial next to metastability converge: without it one trial of
* sg13g2_dfrbp_2 D setup fall at ss stopped with Timestep too small where the clock ramp ends.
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
{% if initial %}
* every trial starts from the state that the series' preload deck saved at its branch time
.ic{% for node, value in initial %} v({{ node }})={{ value }}{% endfor %}

{% endif %}
{% from "constraint_judge.sp" import judge with context %}
{% macro trial(prefix) %}
{% for index, time in moves %}
let pwl_edge[{{ index }}] = {{ time }}
{% endfor %}
alter @v{{ edge.pin }}[pwl] = pwl_edge
{{ judge(prefix) }}
{% endmacro %}
.control
compose pwl_edge values {{ edge.values | join(" ") }}

{% if reference %}
* the reference delay of the search that this deck resumes, as ngspice printed it there
set reference = "{{ reference }}"
{% else %}
* reference trial with the data edge far from the clock edge
set reference = 1
set n_now = {{ far }}
{{ trial("r") }}
set reference = "$&delay"
{% endif %}

{% if swept %}
* every offset of the band of a search that was not monotone close to its boundary, or of a check
{% for offset in swept %}
set n_now = {{ offset }}
{{ trial(swept_prefix ~ loop.index0) }}
{% endfor %}
{% elif scan %}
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
{% if not reference %}
* one trial well below the windows, which must fail, so that the log spans the whole offset range
set n_now = {{ anchor }}
{{ trial("a") }}
{% endif %}

* the window of each criterion, its ends untried unless they are trials of the search resumed: a
* boundary outside it leaves the bracket open
{% for criterion, (low, high) in windows.items() %}
set lo_{{ criterion }} = {{ low }}
set hi_{{ criterion }} = {{ high }}
{% endfor %}
{% endif %}

* fixed-count bisection of each bracket
{% for criterion in criteria %}
{% for step in range(steps.get(criterion, 0)) %}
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
