=========================
Comparator design study
=========================

This note gives the sizes we chose for ``oos_comparator``, the levels and
timing the benches use, and what the benches and the study command measured
on the schematic at the three corners and at the crossings, before the block
had a layout. Every figure names the run that made it. The runs used the
kit's device models only, so the wiring of the layout is missing from all of
them; doc/comparator_layout.rst gives the figures after extraction.

The circuit
===========

The sensor side drives IN, which reaches the preamplifier's input CN through
C0. REF is switched between VREF1 and VREF2. The preamplifier's outputs PO and
NO drive the bottom plates of the storage pair, whose top plates X and Y feed
the latch. During storage S0 holds CN at VREF1, S1 holds REF at VREF1, and S3
and S4 hold X and Y at VCML, so C1 and C2 store the preamplifier's output
offset. At the comparison edge REF moves to VREF2, and the latch is strobed
ts later. OUT is the latch node on X's side, inverted, so OUT goes high when
the input lies above the threshold.

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn as
     - Size (um)
   * - tail
     - 6 units of pfet_01v8, gate VBP
     - w 1.0, l 1.0 each
   * - input pair (CN, REF)
     - ``diffpair_p_w2p00_l0p40_f4_abba_d1``, in its own well tied to the tail
     - w 2.0, l 0.4, 2 fingers a side
   * - diode loads
     - ``diffpair_n_w0p48_l1p00_f2_abab_d1``
     - w 0.48, l 1.0, 1 finger a side
   * - cross-coupled loads
     - ``diffpair_n_w0p42_l1p00_f2_abab_d1``
     - w 0.42, l 1.0, ratio 0.875 to the diodes
   * - C0
     - one cap_mim_m3_1, top plate on CN
     - 4.85 x 4.85 (50 fF)
   * - C1, C2
     - one cap_mim_m3_1 each, top plates on X and Y (the study ran with
       ``cappair_c25f_cc_sh``, four 2.35 um units of the same 25 fF)
     - 3.39 x 3.39 (25 fF each)
   * - S0
     - ``switch_n_w0p42_hd``
     - w 0.42
   * - S1, S2
     - ``switch_n_w0p42``
     - w 0.42
   * - S3, S4
     - ``switch_p_w0p42_hd``
     - w 0.42
   * - latch input pair
     - ``diffpair_n_w1p00_l1p00_f4_abba_d1``
     - w 1.0, l 1.0, 2 um2 a side
   * - latch cross-coupled NMOS
     - four nfet_01v8, two a side, sources on the pair's drains (the study
       ran with one of w 2.0 a side)
     - w 1.0, l 0.5 (1 um2 a side)
   * - latch cross-coupled PMOS
     - ``diffpair_p_w1p00_l0p50_f4_abba_d1`` (the study ran with
       ``diffpair_p_w2p00_l0p50_f2_abab_d1``)
     - w 1.0, l 0.5, 2 fingers a side (1 um2 a side)
   * - latch tail, precharge
     - two ``switch_n_w1p00`` (the study ran with one ``switch_n_w2p00``),
       four ``switch_p_w0p42``
     - w 1.0 and 0.42
   * - output inverters
     - nfet and pfet, l 0.15, one on each latch output
     - w 0.42 and 0.84

The tail is a row of 0.5 uA units. The column feeds 0.5 uA into one reference
unit of the same size (the reference of ``mirror_p_r1to4_w1p00_l1p00_cc`` in
every bench), so ``--ibias`` must be a multiple of 0.5 uA, and the signed-off
block has six units for 3.0 uA. We chose C1 and C2 of 25 fF, not the plan's
50 fF, because the storage time constant G (C1 + C_PO) / gm1 reached 50 to
60 ns at tt and ff with 50 fF, against the 110 ns of storage. At 25 fF the
X - Y gain of a 5 mV step at 8 ns fell only from 9.4 to 8.8 at ss (probe runs
during the study, with decks not kept).

Levels and timing
=================

The levels and the cycle are in ``src/vitos/bench/comparator.toml``, which
every comparator bench is rendered from.

.. list-table::
   :header-rows: 1

   * - Level
     - Value
   * - VREF1 (CN and REF in storage)
     - 0.25 V
   * - VCML (X and Y in storage)
     - VDD - 0.4 V
   * - IN between steps
     - 0.5 V
   * - column reference into one tail unit
     - 0.5 uA
   * - load on OUT and on OUT_B
     - 2 fF

.. list-table::
   :header-rows: 1

   * - Time in a row cycle (ns)
     - Event
   * - 0
     - LATCH low, CLAMP and AZ high, SELREF low
   * - 40
     - CLAMP low
   * - 100
     - VREF2 takes the cycle's threshold (S2 is off)
   * - 150
     - AZ low
   * - 155
     - SELREF high, the comparison edge
   * - 163
     - LATCH high (ts = 8 ns)
   * - 200
     - end of the cycle

Edges take 1 ns. VCML sits 0.4 V below VDD because at VCML = VDD the latch's
pair forms its channels at the strobe with about 1.3 V of gate drive and
pulls X and Y down by 0.8 V, which C1 and C2 carry onto PO and NO. A probe
with VCML = VDD showed PO falling from 0.74 V to 0.15 V within 2 ns of the
strobe, and NO to -68 mV.

Operating points, gain and switches
===================================

The comparison-phase operating point holds CN, X and Y at their stored levels
through 1 GOhm, with LATCH low, and an AC source on VREF2 gives the transfer
to PO - NO and to X - Y. Each switch is closed across 10 mV about its level.

.. include:: comparator_study_tables.rst

CN and REF stay at VREF1 at every corner and crossing, and the switches at
those nodes stay under 3 kOhm, because they conduct near ground. The PMOS
switches S3 and S4 at VCML are the slowest, 15.6 kOhm at ss -40 C, which still
gives them under 0.5 ns against C1. G moves from 17 at ss 85 C to 36 at
ff -40 C, because the input pair's gm/Id follows 1/T in weak inversion while
the loads sit in moderate inversion. The divider d = C1 / (C1 + CX) is 0.84 to
0.86, and the comparison node CO is about 11 fF.

The stored output offset is the weak point. Over 40 samples at tt, PO - NO in
storage has a sigma of 305 mV, which is G times an input-referred offset of
about 15 mV from the pair and the small loads together. PO - NO can't leave
+/- 750 mV at tt, where one side of the pair carries the whole tail. The
stored offset takes 40 % of that range at one sigma and lies beyond it at
3 sigma (914 mV), so many samples store from a compressed or saturated
operating point.

Decision time against supply current
====================================

With LATCH held low, the decision bench reads the difference of X - Y between
a comparator 1 mV past its trip point and one at it, so the drift of X - Y and
the latch's own balance point drop out, and t8 is where that difference
reaches 8 mV. tdec_ns is the later of t8 and ts, each plus the strobe-to-output
delay of a run strobed there.

.. include:: comparator_tradeoff.rst

The supply current is the tail plus about 0.33 uA of latch charge. From
3.0 uA up, t8 comes before ts at ss, so tdec_ns is ts plus the latch's delay
and more current buys almost nothing (9.59 ns at 3.0 uA, 9.54 ns at 4.0 uA). A
shorter ts would be faster, but the effective gain at ts must stay at 8 or
more, so ts can't come before t8. We chose 3.0 uA, which leaves 0.66 uA of
margin on supply current at ff and 0.41 ns on decision time at ss. At 2.5 uA
decision time misses at ss, and at 3.5 uA the supply current at ff comes
within 0.17 uA of its limit for 0.03 ns.

The sign-off run on the schematic (``signoff run signoff/oos_comparator.toml``)
gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - t8 (ns)
     - strobe to OUT at ts (ns)
     - tdec_ns
     - iavg_ua
   * - tt
     - 6.34
     - 1.16
     - 9.16
     - 3.28
   * - ss_1v62_85C
     - 7.67
     - 1.59
     - 9.59
     - 3.22
   * - ff_1v98_m40C
     - 4.62
     - 0.89
     - 8.89
     - 3.34

At every corner t8 comes before ts, so tdec_ns is ts plus the latch delay.

Offset
======

Both offset rows are missed on the schematic. The same sign-off run gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma over 40 samples (mV)
     - Least and greatest (mV)
   * - tt
     - 0.54
     - 2.95
     - -3.95 and 5.74
   * - ss_1v62_85C
     - 0.09
     - 2.68
     - -4.73 and 4.88
   * - ff_1v98_m40C
     - 0.31
     - 4.21
     - -13.24 and 12.54

The limits are 2 mV of sigma and 6 mV in every sample, and three samples at
ff exceed 6 mV. The residual grows with the stored output offset of its
sample. Against the storage operating point of the same seeds at tt, samples
that store less than 60 mV give 0.1 to 1.0 mV, and samples that store 200 to
350 mV give 3.6 to 5.7 mV.

These probes were made during the study, with decks kept outside the
repository. Each was run on the design as it stood then.

.. list-table::
   :header-rows: 1

   * - Change
     - Effect on the offset
     - Effect on decision time at ss
   * - A known input offset applied to REF's switches, VCML = VDD
     - the trip point moved by 0.45 times that offset, so storage removed only
       about half of it
     - none
   * - An NMOS of 1.0/1.0 um on X and Y whose source and drain follow LATCH,
       VCML = VDD
     - sigma 2.4, 3.9 and 7.7 mV at tt, ss and ff over 16 samples
     - 9.2 ns
   * - VCML = VDD - 0.8 V with that NMOS
     - sigma 1.8 mV at ff over 12 samples
     - 16.7 ns
   * - VCML = VDD - 0.4 V, no such NMOS (the design)
     - sigma 4.2 mV at ff over 12 samples
     - 9.6 ns
   * - cross-coupled ratio 0.8, 0.75 and 0.7
     - sigma 7.8, 8.3 and 9.1 mV at ff over 16 samples
     - t8 never reached at 0.8 and 0.7
   * - loads 4 times the area at the same ratio
     - stored sigma 161 mV, offset sigma 4.6 mV at tt over 12 samples
     - 30 ns
   * - loads 4 times the area, ratio 0.8
     - stored sigma 70 mV, offset sigma 2.6 mV at tt over 12 samples
     - t8 never reached
   * - latch pair 0.5/1.0 um and 0.42/0.5 um
     - sigma 2.2 and 2.1 mV at tt over 12 samples
     - 9.6 and 9.2 ns
   * - 1.1 us of storage in place of 110 ns
     - sigma 2.16 mV against 2.16 mV at tt over 12 samples
     - not run

Longer storage changes nothing, so the residual is not storage that has not
settled, and a smaller latch pair changes nothing either. The decision bench
also prints each sample's trip point and the effective gain at ts that a 1 mV
step sees at the sample's own stored operating point:

.. include:: comparator_local_gain.rst

Two effects show. In 4 of the 20 samples the gain at ts is under 4, and in
three of them it is negative, so the preamplifier doesn't amplify at the
point where it stored its offset; those samples have the largest stored
offsets. Where the gain is 15 to 21, the trip point times the gain, which is
the latch's balance point at X - Y in place, spreads from -55 to +72 mV. The
latch alone, driven from sources, has 7.7 mV of sigma. A probe of the latch
alone with X and Y floating on 25 fF from ideal PO and NO gave 6.8 mV over 16
samples, against 7.2 mV from sources in the same probe, so the floating
inputs alone don't make the spread. What remains is the preamplifier's side:
PO and NO are high-impedance nodes, and the latch's charge at the strobe
reaches them through C1 and C2 while they sit at mismatched, partly
saturated operating points. A probe with 40 fF of ideal capacitance added on
PO and on NO, which holds them still at the strobe, cut the sigma of the
balance point over 12 samples at tt from 25 mV to 9.0 mV, close to the latch
alone. It also cut the gain at ts to 7 or less, so the trip point's sigma did
not improve (2.39 against 2.16 mV). The next attempt must store a smaller
output offset without adding capacitance at PO and NO, and must keep the
strobe's charge from moving PO and NO, for instance with a buffer or a
second, low-gain stage between the storage pair and the latch.

The design review asked for the offset budget of the plan to be checked
against a latch-only Monte Carlo. The latch alone has a sigma of 7.7 mV over
40 samples at tt, and the effective gain at ts from the AC run is 10.0, so
the budget's latch term is 0.77 mV. The offset bench gives 2.16 mV over 12
samples. The test
``test_offset_sigma_against_latch_offset_over_effective_gain`` holds the two
within 0.75 to 1.33 and fails, so it is kept as a listed miss (a strict xfail)
until the offset rows are met.

The other rows
==============

``function`` makes no wrong decision in ten cycles of +/- 5 mV about the trip
point at any corner, and also at 1.5 V (the stretch row ``low_supply``).
``recovery`` takes the trip point after a cycle whose input stepped IN by
200 mV, one idle frame later, against the trip point after an ordinary
cycle. The shift is 0.016 to 0.047 mV in steps of 0.031 mV
(``signoff sim signoff/oos_comparator.toml recovery --schematic``). After
3.2 us of idle storage, nothing of the saturating cycle is left.

Second methods
==============

The tests in ``tests/test_comparator_benches.py`` check the benches against
other means.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second method
     - Last run (``pytest -s tests/test_comparator_benches.py``)
   * - t8
     - single pole from the AC run, -tau ln(1 - 8 / H0), and its limit 8 tau / H0
       = 8 CO / (d gm1)
     - 6.33 ns against 5.79 ns (limit 4.30 ns) at tt, within 0.75 to 1.33
   * - tdec_ns
     - a bench with ts = 30 ns, where tdec_ns must follow ts
     - passes
   * - iavg_ua
     - tail current plus VDD times the charge of the latch nodes that a
       decision leaves discharged, from the device capacitances at reset
     - 3.28 uA against 3.04 uA: the latch's share is 0.31 uA against 0.075 uA
       by hand, so the test is a listed miss. The device capacitances leave
       out the junctions and the crowbar current while the latch regenerates.
   * - offset_mv
     - window edge on a stuck output, known trip points on stand-in circuits,
       and S3 and S4 held open
     - passes
   * - offset sigma
     - latch-only Monte Carlo over the effective gain
     - listed miss, above

A block built at 1 uA (``test_one_microamp_tail_misses_decision_time``) draws
1.33 uA and decides in 19.9 ns at tt.

Time step
=========

The benches run at a 0.2 ns time step. A quarter of that moves the trip point
by at most two bisection steps (0.16 mV), well under the spread between
samples.

.. include:: comparator_step_check.rst

Area
====

Drawn alone, the primitives at the
comparator's sizes take 73.7 um2 (input pair), 45.0 and 44.5 um2 (loads),
76.6 um2 (latch pair), 51.3 um2 (latch PMOS pair), 13.4 um2 (latch tail) and
360.2 um2 (storage pair), by the area figures of ``signoff run
signoff/primitives.toml``, before the switches, C0 and the wiring. That is
more than twice the 300 um2 limit, so, as the plan expects, the layout must
share wells and tap strips and place the capacitors over the devices.
doc/comparator_layout.rst describes the layout that does so, at 297.2 um2. To
fit it, the layout draws the latch's cross-coupled pairs and its tail switch
as fingers of w 1.0 in place of w 2.0, with the same width and length in all;
the study's tables were simulated before that change.

Cost
====

On 8 cores, ``signoff run signoff/oos_comparator.toml`` took 4 min 20 s, 26
minutes of CPU, of which the 120 offset samples take about 20.
