* supplies and references
Vdd vdd 0 {vdd}
Vcml vcml 0 { {{- levels.vcml -}} }
{% if noise is defined %}
Vref1 vref1 white {{ levels.vref1 }}
Vref2 vref2 per_cycle pwl({{ vref2 }})

* noise in series with the references: white for the preamplifier in both phases, and a value
* held for each cycle on VREF2 alone for what is fixed at the latch input at the strobe
Vwhite white 0 dc 0 trrandom(2 {{ noise.step }} {{ noise.delay }} {white_sigma * noise_on} 0)
Vper_cycle per_cycle white dc 0 trrandom(2 {{ cycle.period }}n {{ noise.cycle_delay }} {cycle_sigma * noise_on} 0)
.param white_sigma=0 cycle_sigma=0 noise_on=0
{% else %}
Vref1 vref1 0 {{ levels.vref1 }}
Vref2 vref2 0 pwl({{ vref2 }})
{% endif %}
Vin in 0 pwl({{ signal }})
.param vref1={{ levels.vref1 }} ts={{ cycle.strobe_delay }} tstrobe={ {{- cycle.compare }} + ts}
.param thr=0 prior=0 prior_in=0 latch_on=1 amplitude=0

* column bias: the reference unit of the PMOS mirror primitive, fed by the column
.include {{ mirror_netlist }}
Vcol col 0 {vdd}
Iref vbp 0 {{ levels.unit_current }}
Xbias vbp 0 col col 0 {{ mirror }}
{% if levels.column_cap is defined %}
Ccol vbp 0 {{ levels.column_cap }}
{% endif %}

* row clocks
{% for clock, points in clocks.items() %}
V{{ clock }} {{ clock }} 0 pwl({{ points }})
{% endfor %}

Xdut {{ pins }} out out_b {{ cell }}
Cout out 0 {{ levels.out_load }}
Cout_b out_b 0 {{ levels.out_load }}
{% if copy %}

* a second comparator {{ copy.mv }} mV further past the threshold, on the same clocks
Vref2_sig vref2_sig 0 pwl({{ copy.vref2 }})
Xsig {{ pins | replace(" vref2 ", " vref2_sig ") }} out_sig out_b_sig {{ cell }}
Cout_sig out_sig 0 {{ levels.out_load }}
Cout_b_sig out_b_sig 0 {{ levels.out_load }}
{% endif %}

* {{ storage_note }}
.ic{% for node, value in initial.items() %} v(xdut.{{ node }})={ {{- value -}} }{% endfor %}

{% if copy %}
.ic{% for node, value in initial.items() %} v(xsig.{{ node }})={ {{- value -}} }{% endfor %}

{% endif %}
