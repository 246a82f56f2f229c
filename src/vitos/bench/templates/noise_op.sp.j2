{{ bench }} bench: operating point of {{ cell }} at the strobe, and the gain from REF to {{ difference }}
* Rendered by `{{ command }}` from src/vitos/bench/templates/noise_op.sp.j2 and {{ table_name }},
* at run time, into the run folder.
.include {{ header }}
.include {{ netlist }}

{% include "_comparator.sp.j2" %}

.control
* LATCH held low, the threshold a little either side of zero
alterparam latch_on = 0
alterparam {{ prior.name }} = {{ prior.zero }}
{% set a, b = latch_inputs %}
{% for sign, label in ((1, "high"), (-1, "low")) %}
alterparam thr = {{ sign * gain_mv / 1000 }}
reset
tran {{ step }} {{ strobe + 1 }}n
{% for node in held %}
meas tran {{ node }}_{{ label }} find v(xdut.{{ node }}) at={{ strobe }}n
{% endfor %}
let difference = v(xdut.{{ a }}) - v(xdut.{{ b }})
meas tran difference_{{ label }} find difference at={{ strobe }}n
{% endfor %}
{% for node in storage_held %}
meas tran {{ node }}_storage find v(xdut.{{ node }}) at={{ storage_time }}n
{% endfor %}
.endc
.end
