* ifsense judge probe: one trial of the search deck's criteria on synthetic waveforms
*@ figures: a_offset a_passfail a_pushout a_delay a_low a_high
*@ may_fail: {{ may_fail }}
* The output, the constrained pin and a stored node x1.{{ node_name }} are driven by PWL sources, so
* the judge macro of the search deck decides a trial whose waveforms the test chose.
.subckt probe out
vnode {{ node_name }} 0 pwl({{ node_pwl }})
rout out 0 1meg
.ends
vout {{ output }} 0 pwl({{ output_pwl }})
vdata {{ edge.pin }} 0 pwl({{ data_pwl }})
x1 {{ output }} probe
{% from "constraint_judge.sp" import judge with context %}
.control
set reference = "{{ reference }}"
set n_now = 0
{{ judge("a") }}
.endc
.end
