* ifsense {{ kind }} trial {{ label }} of {{ cell }} in its own deck: {{ name }}
*@ figures: {{ label }}_offset {{ label }}_passfail {{ label }}_pushout {{ label }}_delay {{ label }}_low {{ label }}_high

*@ may_fail: {{ may_fail }}
{% from "constraint_judge.sp" import judge with context %}
* The edge of v{{ edge.pin }} is placed in the netlist at the trial's offset, and the trial is judged by the
* search deck's own macro. The reference delay is passed in as ngspice printed it in the reference
* trial.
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
.control
set reference = "{{ reference }}"
set n_now = {{ lattice }}
{{ judge(label) }}
.endc
.end
