{# One trial of a search deck: the transient, its measures and its outcome under both criteria. The
   criteria follow the judge of the search (search_deck.JUDGES). Each prints the offset, both outcomes,
   the quantity that pushout bounds (a delay in s, or for latch-hold and gate-zero an excursion in V)
   and the output's lowest and highest level over the judged window. #}
{# The transient of one trial. Where ngspice stops it short of the judged window's end ("Timestep
   too small" at a corner of a source, next to metastability), it runs again at each smaller largest
   step in turn until it reaches that end; each retry prints a line that the runner counts against the
   stops in the log, so a transient that no step carries through still fails the deck. #}
{% macro transient() %}
tran {{ step }} {{ stop }}
{% for retry in retries %}
if time[length(time) - 1] < {{ end }}
  echo "retry: tran {{ retry }} {{ stop }}"
  tran {{ retry }} {{ stop }}
end
{% endfor %}
{% endmacro %}
{% macro judge(prefix) %}
{% if rule == "latch-setup" %}
{{ transient() }}
let q_end = {{ half }}
let t_last = 1
meas tran q_end find v({{ output }}) at={{ end }}
meas tran t_data when v({{ edge.pin }})={{ half }} cross=LAST
meas tran t_last when v({{ output }})={{ half }} cross=LAST td={{ since }}
meas tran q_low min v({{ output }}) from={{ since }} to={{ end }}
meas tran q_high max v({{ output }}) from={{ since }} to={{ end }}
let delay = t_last - t_data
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
{% elif rule == "latch-hold" %}
{{ transient() }}
let q_end = {{ half }}
meas tran q_end find v({{ output }}) at={{ end }}
meas tran q_low min v({{ output }}) from={{ clock }} to={{ end }}
meas tran q_high max v({{ output }}) from={{ clock }} to={{ end }}
let delay = {{ excursion }}
let passfail = 0
if {{ settled }}
  let passfail = 1
end
let pushout = 0
if passfail > 0.5
  if delay <= {{ excursion_limit }}
    let pushout = 1
  end
end
{% elif rule == "gate-one" %}
{{ transient() }}
let t_high = -1
let t_last = 1
let t_drop = -1
let t_back = -1
meas tran t_high when v({{ output }})={{ high_level }} rise=1 td={{ clock }}
meas tran t_drop when v({{ output }})={{ high_level }} fall=1 td={{ clock }}
meas tran t_back when v({{ output }})={{ low_level }} fall=1 td={{ clock }}
meas tran t_last when v({{ output }})={{ half }} cross=LAST td={{ clock }}
meas tran q_low min v({{ output }}) from={{ clock }} to={{ end }}
meas tran q_high max v({{ output }}) from={{ clock }} to={{ end }}
let delay = t_last - {{ clock }}
let passfail = 0
if t_high > 0
  if t_drop < 0
    if t_back < 0
      let passfail = 1
    end
  end
end
let pushout = 0
if passfail > 0.5
  if delay <= {{ limit }} * $reference
    let pushout = 1
  end
end
{% elif rule == "gate-zero" %}
{{ transient() }}
meas tran q_low min v({{ output }}) from={{ rise_start }} to={{ end }}
meas tran q_high max v({{ output }}) from={{ rise_start }} to={{ end }}
meas tran n_low min v({{ node }}) from={{ clock }} to={{ end }}
meas tran n_high max v({{ node }}) from={{ clock }} to={{ end }}
let delay = {{ node_excursion }}
let passfail = 0
if q_high <= {{ low_level }}
  let passfail = 1
end
let pushout = 0
if passfail > 0.5
  if delay <= {{ excursion_limit }}
    let pushout = 1
  end
end
{% else %}
{{ transient() }}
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
{% endif %}
echo "{{ prefix }}_offset = $n_now"
echo "{{ prefix }}_passfail = $&passfail"
echo "{{ prefix }}_pushout = $&pushout"
echo "{{ prefix }}_delay = $&delay"
echo "{{ prefix }}_low = $&q_low"
echo "{{ prefix }}_high = $&q_high"
{% endmacro %}
