{{ bench }} bench: drift of {{ cell }}'s {{ difference }} at each strobe with storage held off, without noise
* Rendered by `{{ command }}` from src/vitos/bench/templates/scurve_pilot.sp.j2 and {{ table_name }},
* at run time, into the run folder.
.include {{ header }}
.include {{ netlist }}

{% include "_comparator.sp.j2" %}

.control
alterparam latch_on = 0
alterparam {{ prior.name }} = {{ prior.zero }}
{% if white_sigma is defined %}
alterparam white_sigma = {{ white_sigma }}
alterparam noise_on = 1
{% endif %}
reset
tran {{ step }} {{ stop }}n 0 {{ max_step }}
{% set a, b = latch_inputs %}
let difference = v(xdut.{{ a }}) - v(xdut.{{ b }})
{% for read in reads %}
meas tran difference_{{ loop.index0 }} find difference at={{ read }}n
{% endfor %}
.endc
.end
