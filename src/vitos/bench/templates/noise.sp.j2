{{ bench }} bench: input-referred noise of {{ cell }} in its {{ phase }} phase
* Rendered by `{{ command }}` from src/vitos/bench/templates/noise.sp.j2 and {{ table_name }},
* at run time, into the run folder. The netlist holds {{ held | join(", ") | upper }} at their
* transient values through noiseless resistors, since they float in this phase.
.include {{ header }}
.include {{ netlist }}

* supplies, references and column bias
Vdd vdd 0 {vdd}
Vcml vcml 0 { {{- levels.vcml -}} }
Vref1 vref1 0 {{ levels.vref1 }}
Vref2 vref2 0 dc {{ levels.vref1 }} ac 1
Vin in 0 {{ levels.in_level }}
.include {{ mirror_netlist }}
Vcol col 0 {vdd}
Iref vbp 0 {{ levels.unit_current }}
Xbias vbp 0 col col 0 {{ mirror }}

* row lines held at their {{ phase }} levels
{% for clock, value in phase_levels.items() %}
V{{ clock }} {{ clock }} 0 {{ value }}
{% endfor %}

Xdut {{ pins }} out out_b {{ cell }}
Cout out 0 {{ levels.out_load }}
Cout_b out_b 0 {{ levels.out_load }}

.control
op
{% for node in hold_values %}
let op_{{ node }} = v(xdut.{{ node }})
{% endfor %}
print {% for node in hold_values %}op_{{ node }} {% endfor %}

* output noise from {{ band[0] }} to {{ band[1] }} Hz; the source's white level e_eq is the one that,
* held for {{ noise_step }} at a time as trrandom holds it, gives the same output noise
noise v(xdut.{{ output[0] }}, xdut.{{ output[1] }}) vref2 dec {{ points }} {{ band[0] }} {{ band[1] }} 1
setplot noise2
print all > contributions.txt
setplot noise1
let gain2 = (onoise_spectrum / inoise_spectrum) ^ 2
let angle = pi * frequency * {{ noise_step_s }}
let hold2 = (sin(angle) / angle) ^ 2
let output2 = integ(onoise_spectrum ^ 2)
let filtered2 = integ(gain2 * hold2)
let last = length(frequency) - 1
let output_mv = sqrt(output2[last]) * 1000
let e_eq = sqrt(output2[last] / filtered2[last])
let peak_gain = sqrt(vecmax(gain2))
print output_mv e_eq peak_gain
.endc
.end
