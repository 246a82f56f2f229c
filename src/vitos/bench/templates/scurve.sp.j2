{{ bench }} bench: decisions of {{ cell }} over {{ sweep_cycles }} cycles at thresholds about its trip point{{ static_note }}
* Rendered by `{{ command }}` from src/vitos/bench/templates/scurve.sp.j2 and {{ table_name }},
* at run time, into the run folder.
.include {{ header }}
.include {{ netlist }}

{% include "_comparator.sp.j2" %}

.control
* trip point without noise, from the first two cycles
{% include "_bisect.sp.j2" %}
alterparam thr = $trip
let trip_mv = $trip * 1000
print trip_mv
set trip_mv = "$&trip_mv"

* every cycle with noise, the threshold spread about the trip point
alterparam white_sigma = {{ white_sigma }}
alterparam cycle_sigma = {{ cycle_sigma }}
alterparam noise_on = 1
reset
tran {{ step }} {{ stop }}n 0 {{ noise.step }}
echo "* cycle threshold_mv decision" > decisions.txt
let supply = v(vdd)[0]
{% for read, shift in reads %}
meas tran decision find v(out) at={{ read }}n
let one = decision gt (supply / 2)
let threshold_mv = $trip_mv {{ shift }}
echo "{{ loop.index0 }} $&threshold_mv $&one" >> decisions.txt
{% endfor %}
.endc
.end
