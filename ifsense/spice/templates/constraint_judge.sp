{# One trial of a search deck: the transient, its measures and its outcome under both criteria #}
{% macro judge(prefix) %}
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
