* supplies and references
Vdd vdd 0 {vdd}
Vcml vcml 0 { {{- levels.vcml -}} }
Vref1 vref1 0 {{ levels.vref1 }}
Vref2 vref2 0 pwl({{ vref2 }})
Vin in 0 pwl({{ signal }})
.param vref1={{ levels.vref1 }} ts={{ cycle.strobe_delay }} tstrobe={ {{- cycle.compare }} + ts}
.param thr=0 prior=0 prior_in=0 latch_on=1 amplitude=0

* column bias: the reference unit of the PMOS mirror primitive, fed by the column
.include {{ mirror_netlist }}
Vcol col 0 {vdd}
Iref vbp 0 {{ levels.unit_current }}
Xbias vbp 0 col col 0 {{ mirror }}

* row clocks
Vlatch latch 0 pwl({{ clocks.latch }})
Vclamp clamp 0 pwl({{ clocks.clamp }})
Vclamp_b clamp_b 0 pwl({{ clocks.clamp_b }})
Vaz az 0 pwl({{ clocks.az }})
Vaz_b az_b 0 pwl({{ clocks.az_b }})
Vselref selref 0 pwl({{ clocks.selref }})
Vselref_b selref_b 0 pwl({{ clocks.selref_b }})

Xdut vdd 0 in vref1 vref2 vcml vbp clamp clamp_b az az_b selref selref_b latch out out_b {{ cell }}
Cout out 0 {{ levels.out_load }}
Cout_b out_b 0 {{ levels.out_load }}
{% if copy %}

* a second comparator {{ copy.mv }} mV further past the threshold, on the same clocks
Vref2_sig vref2_sig 0 pwl({{ copy.vref2 }})
Xsig vdd 0 in vref1 vref2_sig vcml vbp clamp clamp_b az az_b selref selref_b latch out_sig out_b_sig {{ cell }}
Cout_sig out_sig 0 {{ levels.out_load }}
Cout_b_sig out_b_sig 0 {{ levels.out_load }}
{% endif %}

* X and Y start apart and away from VCML, and storage must bring them back
.ic v(xdut.x)={ {{- initial.x -}} } v(xdut.y)={ {{- initial.y -}} }
{% if copy %}
.ic v(xsig.x)={ {{- initial.x -}} } v(xsig.y)={ {{- initial.y -}} }
{% endif %}
