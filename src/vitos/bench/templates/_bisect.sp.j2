{#
  Trip point by bisection of thr within window_mv of centre, into $trip (V).
  Each step runs the prior cycle first with the decision 1 (prior = one),
  and again with the decision 0 (prior = zero) when the measured cycle also
  decided 1, so that every result stands against an opposite decision.
  A window edge that no step left is the result when no trip point lies inside.
#}
{% set centre = centre | default("0") %}
{% set half = (window_mv | default(search.window_mv)) / 1000 %}
let edge_lo = {{ centre }} - {{ half }}
let edge_hi = {{ centre }} + {{ half }}
set lo = "$&edge_lo"
set hi = "$&edge_hi"
set edge_lo = "$&edge_lo"
set edge_hi = "$&edge_hi"
set left_lo = 0
set left_hi = 0
repeat {{ steps | default(search.steps) }}
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam thr = $mid
  alterparam {{ prior.name }} = {{ prior.one }}
  reset
  tran {{ step }} {{ decided + 1 }}n
  meas tran decision find v(out) at={{ decided }}n
  meas tran supply find v(vdd) at={{ decided }}n
  let one = decision gt (supply / 2)
  set one = "$&one"
  if $one
    alterparam {{ prior.name }} = {{ prior.zero }}
    reset
    tran {{ step }} {{ decided + 1 }}n
    meas tran decision find v(out) at={{ decided }}n
    meas tran supply find v(vdd) at={{ decided }}n
    let one = decision gt (supply / 2)
    set one = "$&one"
  end
  if $one
    set lo = $mid
    set left_lo = 1
  else
    set hi = $mid
    set left_hi = 1
  end
end
let trip = ($lo + $hi) / 2
if $left_lo = 0
  let trip = $edge_lo
end
if $left_hi = 0
  let trip = $edge_hi
end
set trip = "$&trip"
alterparam {{ prior.name }} = 0
