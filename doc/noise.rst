=====
Noise
=====

The comparator's temporal noise is the width of its S-curve: the threshold is
swept over many clocked cycles and the fraction of ones is fitted with an erf.
ngspice adds no device noise in a transient, so we size noise sources from a
``.noise`` analysis of the same extracted netlist and put them in series with
the references. The specification asks for a second method. The static S-curve,
with storage held off after one storage phase, must agree with ``.noise``
integrated at the comparison operating point (``noise_methods_ratio``), and the
clocked S-curve is the ``temporal_noise`` row.

All figures below are from the signed-off one-stage block, on its extracted
netlist, at the three corners of the specification. The two-stage block has no
noise figures yet.

Benches
=======

The three benches are signoff commands (``python3 -m vitos.bench.noise
noise``, ``scurve`` and ``scurve_static``), because ``.noise`` needs a copy of
the extracted subcircuit with three extra elements in it. Each renders its
decks at run time from ``src/vitos/bench/templates`` and the ``[noise]``
section of ``src/vitos/bench/comparator.toml`` into signoff's run folder, so
they are not in ``benches/``.

Operating point and gain
------------------------

A transient of two row cycles with LATCH held low (``noise_op.sp.j2``) is run
at thresholds of +1 and -1 mV. It reads CN, X and Y at the strobe, CN when AZ
falls, and X - Y at the strobe. ``gain_ts`` is the change of X - Y over the
change of threshold. This is the gain with which the S-curve sees a threshold,
so every noise figure at the latch input is referred to the preamplifier
input through it, not through the DC gain. The one-stage block reaches only
2.8 to 4.3 at the strobe, against a DC gain of about 14 at X - Y (G of 20.3
from the study and the extracted divider of 0.71), and the output noise at
X - Y counts against that small gain.

.noise on the held netlist
--------------------------

CN, X and Y float in the comparison phase, and ngspice would otherwise park
them near VSS. The bench copies the extracted subcircuit and ties each of them
through a 100 MOhm resistor with ``noisy=0`` to its transient value. The row
lines sit at their levels just before the strobe, and ``.noise`` runs from
VREF2 (which drives REF through S2) to X - Y, 20 points a decade from 1 MHz to
10 GHz. The hold resistors act below about 50 kHz, so the band starts more
than a decade above them. The bench stops when a held node sits more than
1 mV from its transient value and prints the largest difference as
``node_error_mv`` at every corner.

``integrated_mv`` is the output noise over the band divided by ``gain_ts``.
A second ``.noise``, with the row lines just before AZ falls and CN held,
gives the noise on X - Y that AZ samples (``storage_mv``, mostly the kT/C of
S3 and S4). ngspice's totals for each device are grouped into the input pair,
the loads and everything else (``pair_mv``, ``loads_mv``, ``other_mv``,
referred to the input), and the bench stops when the groups do not add up to
the output within 1 %.

Sources in the transient
------------------------

Two seeded ``trrandom`` sources feed the references, so a run repeats exactly
with signoff's seed.

* A white source with a new Gaussian value every 4 ns sits on the common
  return of VREF1 and VREF2. It reaches REF in every phase, and reaches CN only
  while S0 conducts, as common mode. It therefore stands for the input noise of
  the preamplifier in storage and in comparison alike, and the correlation
  between the sample that AZ stores and the noise at the strobe is kept.
  A value held for T has the one-sided density 2 sigma^2 T sinc^2(f T), so its
  sigma is e_eq / sqrt(2 T), where e_eq is the white level that gives the same
  output noise over the band as ``.noise`` through the same sinc^2.
* A source held for one cycle sits on VREF2 alone and changes at 101.13 ns of
  each cycle, after VREF2 takes its threshold and before S2 closes. Its sigma
  is the noise fixed at the latch input at the strobe, over ``gain_ts``: the
  sampled ``storage_mv`` and the latch estimate below.

The latch is not in ``.noise``, because it is a dynamic circuit. Its input
noise is estimated from the integration on P and Q: the pair's current noise
over the time that P and Q take to fall by a threshold gives 2 kT gamma /
(C_P V_th gm/Id), and the reset kT/C on P and Q over the integration gain
2 (gm/Id) V_th adds a little. With C_P = 4 fF, gm/Id = 12 /V, V_th = 0.45 V and
gamma = 2/3 (the ``[noise]`` table), that is 0.52 mV at 27 C at the latch
input, and it scales with the corner's temperature.

S-curves
--------

Each S-curve deck first finds the trip point without noise by the offset
bench's bisection in 7 steps. It then runs all cycles in one transient with
the sources on, at 16 thresholds spread evenly over +/- 2.5 predicted widths
about that trip point, and writes each cycle's threshold and decision to
``decisions.txt``. The thresholds follow a bit-reversed order that changes
direction from one block of 16 to the next, so a slow drift does not line up
with threshold. ``src/vitos/bench/scurve.py`` fits P(one) = Phi((centre - v) /
width) by maximum likelihood and takes standard errors from the expected
Fisher information. For this sweep the relative error of the width is
1.64 / sqrt(N), 8.2 % at the 400 cycles that CI runs. The fit refuses a curve
that is too short, too flat, too steep to resolve, of the wrong sense, or
centred outside the sweep, rather than return a number.

``scurve_static`` holds CLAMP and AZ low after the first cycle and leaves out
the source held per cycle, so only the white source acts and the result
compares with ``integrated_mv``. With S0 held off, CN leaks by about 3 uV a
cycle at tt, and the stage's DC gain carries that to X - Y about five times
as strongly as the gain at the strobe carries a threshold. The trip point
therefore drifts by 6 to 14 mV over 400 cycles, far more than the width. A
pilot run of 48 noise-free cycles with LATCH held low measures the drift of
X - Y at the strobe over its last 32 cycles, since the first ones after
storage drift faster while the stage settles, and the thresholds follow it. The fit then carries a
linear drift term of its own for what the pilot missed (``fit_with_drift``).
The bench prints both (``followed_drift_mv``, ``residual_drift_mv``).

Results
=======

From ``signoff run signoff/oos_comparator.toml`` in the clean-clone ``.ci/run`` at 21afc4f, 400 cycles per
S-curve.

.. include:: noise_results.rst

``noise_methods_ratio`` takes the worst corner of each row, 1.144 / 1.195 =
0.957, inside 0.75 to 1.33. The static width comes out 4 to 12 % under
``integrated_mv`` at every corner, by at most about 1.5 standard errors of the fit.

``temporal_noise`` misses at ss_1v62_85C, 1.08 mV against 1.0 mV, so it stays
in ``signoff/pending``. The total-noise goal misses by far more, because the
offset sigma already misses its own row.

Split
=====

Each figure is referred to the preamplifier input through ``gain_ts``. The
groups of the preamplifier add in quadrature to ``integrated_mv``.

.. include:: noise_split.rst

The clocked width holds two parts. The source held per cycle stands for what
is fixed at the latch input, and the rest comes from the white source, which
the preamplifier sees in both phases. The loads of the preamplifier, whose
cross-coupled pair raises the gain, give about three quarters of the output
noise power, a third of it 1/f noise above 1 MHz. The input pair gives about a
fifth, and the switches, the tail and the column bias the rest.

Hand calculations
=================

Storage kT/C at tt. When AZ opens, X and Y each keep kT/C_X. C_X lies between
18 fF and 53 fF. The low end takes C1 (25 fF) in series with the 22.7 fF on
PO, the 5.5 fF of wiring on X and 1 fF of gate overlap of the latch pair. The
high end takes PO as AC ground and the latch pair's 4 um2 of gate at two
thirds of its oxide capacitance. That gives sqrt(2 kT / C_X) of 0.39 to
0.67 mV on X - Y, and the storage ``.noise`` gives 0.59 mV.

Thermal noise of the input pair in its bandwidth, at tt. Each of the four pair
devices drives its half of the differential output with 4 kT gamma gm, into
1/g_out with CO on the node, which integrates to kT gamma (gm / g_out) / CO.
The four add to 2 kT gamma G / CO on PO - NO, and d^2 of that reaches X - Y.
With G = 20.3 (the schematic study at tt), d = 0.71 and CO = 22.7 fF (the
extracted values, doc/comparator_layout.rst) and gamma = 2/3, that is 1.58 mV.
The thermal parts of the four pair devices in the bench's
``compare/contributions.txt`` at tt add to 1.46 mV. The hand figure
integrates from DC and the bench from 1 MHz.

Sizing of the white source. ``tests/test_noise_bench.py`` drives an RC with a
``trrandom`` source sized as e / sqrt(2 T) and checks its rms against
e / sqrt(4 RC) by hand. ``python3 -m vitos.bench.noise_study
--node-noise`` runs 96 cycles with the white source on and LATCH held low and
reads X - Y at each strobe. Its rms about a fitted line is 3.108 mV in the
static cycle against the 3.161 mV of ``.noise`` at tt (0.983). In the clocked
cycle it is 2.865 mV, because AZ stores the part of the noise that is still
correlated 13 ns later, at the strobe.

Repeatability
=============

``python3 -m vitos.bench.noise_study``, run on the code of 21afc4f, runs ``scurve_static`` at tt with seeds
1 to 5 at 208, 400 and 800 cycles, on the header and extracted netlist that
the sign-off run left, and runs seed 1 at 400 cycles twice. 208 is the
smallest whole number of 16-level sweeps above 200.

======  =========  =================  ==============  ================
cycles  mean (mV)  spread over seeds  mean fit error  widest
======  =========  =================  ==============  ================
208     0.928      0.151              0.116           1.079 (seed 2)
400     0.917      0.069              0.083           0.981 (seed 2)
800     0.921      0.072              0.059           1.010 (seed 3)
======  =========  =================  ==============  ================

The spread over five seeds follows the fit's own error, given that a spread
from five values is itself uncertain by about a third. The mean at 400 cycles
is 0.97 of ``integrated_mv``, closer than the single seed that the sign-off
uses. Seed 1 at 400 cycles gave 0.839120 mV both times. At 800 cycles the fit
refused seed 5, since its centre reached 5.394 mV at the last cycle, past the
top of the sweep at 5.344 mV. The leak at CN slows as CN moves, so the drift
bends away from the pilot's straight line, and at 800 cycles that bend can
leave the sweep. The 800-cycle row is over the four seeds that fitted.

Not covered
===========

* Noise below 1 MHz is left out of ``.noise``, and the white source carries
  none of the 1/f noise below its own band. In the clocked cycle the storage
  removes most of it.
* S0's kT/C, sampled when CLAMP opens, is stored by AZ in the clocked cycle.
  The transient has no source for it, and ``.noise`` does not include it.
* The latch noise is a hand estimate at one set of values for every corner
  except temperature, and no simulation checks it.
* The source held per cycle treats the noise that AZ samples as independent
  of the noise at the strobe, which can only overstate it.
