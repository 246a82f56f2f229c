=============
Design review
=============

The block of vitos is ``oos_comparator``, the clocked discriminator of a
binary pixel. An AC-coupled differential preamplifier stores its own output
offset on the capacitor pair C1/C2, and a dynamic latch then decides the sign
of the amplified difference at X and Y. Before any circuit was drawn, the plan
for this offset-cancelled comparator went to three readers who had not
written it. Each of them read it looking for one kind of failure:
ordinary operation, limits and mode changes, and budgets. Where a finding
quotes a resistance or a sigma from a probe, that figure comes from a
schematic simulation made for the design review.

We keep the findings in the table below, with the change each one caused
and the test or run that is meant to catch it. R1 to R15 come from the three
readers. R16 and R17 were found later, in a second reading of the plan and
the specification, with nothing simulated. R18 and R19 came out of the design
study on the schematic (doc/comparator_study.rst), and R20 from the
layout (doc/comparator_layout.rst). The comparator now has a schematic, a
layout and five benches that run on its extracted netlist. The tests and
runs that need an S-curve or the DC offset bench do not exist yet, and each
such entry names the part of the project that will bring it.

Findings
========

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The first plan ran the NMOS switches at 0.75 to 0.8 V. There they sit
       0.14 V under threshold at ss 85 C (about 0.35 MOhm, estimated) and
       0.25 V under at ss -40 C (tens of MOhm). REF would take about 5 ns to
       settle, with a twofold spread between samples, and at the ss -40 C
       crossing the storage nodes would not settle at all. A probe of a
       0.84/0.15 um switch at 0.75 V gave 56 kOhm at ss 85 C and 430 kOhm at
       ss -40 C, while at 0.3 to 0.4 V it stayed between 1 and 5 kOhm at
       every corner.
     - serious
     - Each node now sits near the rail that suits its switch. CN and REF are
       held near 0.25 V with a PMOS input pair, so S0, S1 and S2 stay NMOS.
       X and Y sit near VDD and are reset through PMOS switches S3 and S4,
       and the latch has NMOS inputs. The ``switch_ron`` row is binding at
       0.4 V.
     - The ``switch_ron`` row in the primitives' sign-off. ``python3 -m
       vitos.bench.study`` gives each switch's on-resistance at its level and
       its time constant at the three corners and at ss -40 C, ff 85 C at
       1.62 V and 1.5 V: at most 2.6 kOhm for S0 to S2 and 15.6 kOhm for S3
       and S4, all under 0.5 ns (doc/comparator_study.rst).
   * - R2
     - Under the old definition (time to 90 % of the final output) the
       decision was too slow at ss 85 C. With gm1 near 20 uS and CO of 15 to
       26 fF, tau = G CO / gm1 is 7 to 10 ns and t90 is 16 to 22 ns, which is
       over the 10 ns limit. Meeting it would have needed 39 to 55 uS and a
       tail of 5 to 7 uA.
     - serious
     - Decision time is now the time for X - Y to grow to 8 mV from an input
       1 mV past the trip point (the effective gain that the offset budget
       needs), plus the delay from strobe to output. The preamplifier may
       therefore integrate instead of settling. The tail's reference moved
       out of the pixel into a shared column bias (as in AROM-1). The top
       plates of C1 and C2 face X and Y under a metal5 lid, with no plane
       under the bottom plates. The design study has to show the trade-off
       in numbers before layout, and if no point meets both rows,
       ``decision_time`` stays unmet with three recorded attempts.
     - The decision bench on the schematic at three corners (9.59 ns at
       ss 85 C), ``test_t8_against_a_single_pole`` against -tau ln(1 - 8 / H0)
       and 8 CO / (d gm1) from an AC run, and the trade-off against the tail
       current from ``python3 -m vitos.bench.study --tradeoff``. The schematic
       carries device capacitances only; wiring comes with the layout.
   * - R3
     - The first budget left out the latch's input capacitance. While a
       2 um2 input pair evaluates, CX is 8 to 16 fF, so the divider is 0.76
       to 0.86 and not above 0.9 as assumed. The cross-coupled devices add
       offset of their own (a minimum NMOS has 55 mV sigma). At the old sizes
       the latch's share came to 0.7 to 0.94 mV and the total to 1.04 to
       1.07 mV.
     - serious
     - The budget was redone with CX taken while the latch evaluates. The
       latch input pair is 2 um2 or more, the cross-coupled devices are 1 um2
       or more, the effective gain at the strobe is 8, and the S3/S4
       injection is budgeted at 0.13 mV.
     - The latch alone over 40 samples (7.7 mV at tt) in
       ``test_offset_sigma_against_latch_offset_over_effective_gain``, and the
       offset bench with 40 samples at three corners in sign-off. The divider
       is read from the AC run (0.84 to 0.86), not from a charge step. The
       offset rows are missed for another reason (R19), so that test is a
       listed miss.
   * - R4
     - The planted fault that opens the storage switch could not fail a
       sigma row. Because X is never reset, either every sample returns the
       same value at the edge of the search window (a sigma of 0, which
       passes) or the measurement fails outright, and a crash does not count
       as a catch.
     - serious
     - A new binding row, ``offset_every_sample``, requires every sample to
       lie within 6 mV. The bisection prints the window edge when it finds no
       trip point. The fault ties off the gate of S3 in both the schematic
       and the layout.
     - ``test_bisection_on_a_stuck_output_prints_the_window_edge`` and the
       other bisection tests on stand-in circuits. The ``opened_storage_switch``
       fault in signoff/oos_comparator.toml ties S3's gates to VDD in the
       schematic and the layout alike; it catches nothing while
       offset_every_sample fails without it (R19, R20), so it is pending.
   * - R5
     - The ``.noise`` bench had no valid operating point in the comparison
       phase. CN, X and Y float there, ngspice parks them near VSS, and the
       off-state noise of S0 integrates to 0.30 mV below 10 Hz.
     - serious
     - ``.noise`` now runs on a bias-equivalent netlist in which CN, X and Y
       are held at their transient values through noiseless resistors. It
       integrates over a stated band and fails when those nodes differ from
       the transient by more than 1 mV.
     - The noise bench's own check, printed at each corner, and its
       comparison with ``scurve_static``. This comes with the comparator
       schematic and benches (issue: comparator schematic, timing and design
       study).
   * - R6
     - A ``trnoise`` source does not repeat between signoff runs, so the
       binding noise row and both noise goals would move from one run to the
       next. Reaching 6 % with 800 cycles per S-curve would also cost 40
       minutes of CPU time.
     - serious
     - The noise sources are seeded ``trrandom`` sources. The cycle count
       follows from the Fisher information of the erf fit (400 in CI and 2000
       in the long run), and the fit prints its standard error. The method
       tolerances are 0.75 to 1.33, which still catch an error of a factor
       of 2.
     - ``scurve_static`` at tt, run five times each at 200, 400 and 800
       cycles, and a check that one seed used twice gives the same figure.
       These come with the comparator schematic and benches (issue:
       comparator schematic, timing and design study).
   * - R7
     - As first written, ``offset_dc`` disagreed with bisection on a correct
       design by a ratio near 1.28 even before the latch's dynamic part. It
       took the divider from the wiring alone and used the DC gain in place
       of the gain at the strobe, and it had no dynamic latch offset.
     - serious
     - ``offset_dc`` now uses the gain at ts and a divider built from device
       and extracted capacitances. It states the latch's dynamic share,
       measured once at nominal.
     - A scatter of ``offset`` against ``offset_dc`` over the same 40 samples
       at ss. This comes with the comparator schematic and benches (issue:
       comparator schematic, timing and design study).
   * - R8
     - The old decision bench strobed at t90, while the real cycle strobes at
       a fixed ts. The row could then pass while the clocked output came
       later. The settled value also cannot be read from a run that strobes.
     - serious
     - The new definition reads X - Y from a run with LATCH held low, and
       every bench uses the same ts.
     - The decision bench prints t8_ns, ts_ns, the strobe-to-output delays
       and tdec_ns, and reads X - Y from a run with LATCH held low.
   * - R9
     - Halving the tail moves the old decision time only by sqrt(2), because
       the loads are in strong inversion. The fault run also probed inner
       nets that a layout fault might leave without a label, so it could
       crash.
     - serious
     - X, Y, CN, PO and NO are labelled on metal in the top cell, and the
       fault removes half of the tail units in both views. If a later change
       loses the catch margin, the fault stays as a listed miss and the
       design is not slowed to win it back.
     - The ``halved_tail`` fault in signoff/oos_comparator.toml halves the
       tail in the schematic and the layout, and its decision bench probes
       X and Y on the extracted netlist at the three corners, ss among them.
       The run completes (LVS matches the halved views), but decision_time
       already fails without the fault (R20), so the fault is a listed miss
       with no margin in signoff/pending.
   * - R10
     - A saturating input leaves a memory in the following cycle. At ff
       -40 C with G of 15 to 20 the storage time constant is 28 to 38 ns, so
       a 0.5 V output swing leaves 0.2 to 0.5 mV behind. The operating point
       at t = 0 stores the first cycle perfectly, so a bench of one cycle
       hides the effect.
     - serious
     - Every measuring bench runs a full cycle before the one it measures. A
       binding ``recovery`` row allows at most 0.5 mV of shift after one idle
       frame that follows a saturating cycle. Between its row cycles the
       pixel idles in storage.
     - The recovery bench at the three corners, 0.016 to 0.047 mV on the
       schematic.
   * - R11
     - With the old pin table, ``--ibias 1u`` gave either a 1 uA tail, which
       misses decision time, or a 4 uA tail plus its reference, which misses
       supply current.
     - serious
     - ``--ibias`` now sets the tail current, and the design study chooses
       its value. The column reference is outside the block, and the
       datasheet states which values were signed off.
     - ``test_one_microamp_tail_misses_decision_time`` (1.33 uA and 19.9 ns
       at tt), and the sign-off run at 3.0 uA (3.34 uA and 9.59 ns at the
       worst corners).
   * - R12
     - A ``diffpair_sigma`` limit of 7.0 mV sat on the kit's own expected
       value, so a pass with 40 fixed samples was down to chance. A probe
       gave 6.5 mV over 100 samples with one instance per finger, and windows
       of 40 samples ranged from 5.5 to 7.3 mV. A single nf = 2 instance gave
       10.1 mV.
     - serious
     - The limit is 8.5 mV, taken from the model before anything was
       measured, and the generator draws one device instance per finger.
     - The diffpair bench in sign-off (40 samples per corner, extracted,
       8.28 mV at tt) and one 300-sample run at tt on the extracted netlist
       (7.39 mV), both recorded in doc/benches.rst. The second method in
       tests/test_benches.py compares the pair over 200 seeds with the whole
       mismatch of a single finger at the bench's bias, within 0.75 to 1.33.
   * - R13
     - A wildcard pending row (``NAME:*``) would hide a regression of a row
       that already passes, because its verdict stays OPEN.
     - serious
     - Pending rows use exact keys from the first landing of a part, and the
       lock's pending list is narrowed as parts land.
     - signoff/pending holds exact keys only (``NAME:CHECK:ITEM``), and the
       fault ``halved_switch_dummy`` in signoff/primitives.toml must fail
       ``spec:switch_pedestal`` (6.8 mV planted, against a 0.93 mV worst
       figure on the design, in the last ``signoff run
       signoff/primitives.toml``).
   * - R14
     - The figure names in the total-noise goal were not checked, and
       validate accepts any name.
     - serious
     - Signoff now checks them. A goal names a row's figure as ``spec.ROW``
       (``spec.ROW.schematic`` before layout), which holds the row's worst
       corner, and a goal whose figure is missing fails.
     - The first sign-off run with a layout prints the three goals, each as
       an error that names the figure it lacks (spec.temporal_noise,
       spec.offset_dc_sigma and spec.static_noise), since their benches come
       with the noise and offset issues. No goal has a value yet.
   * - R15
     - The pedestal of S0 had only 50 ns to be stored against a storage time
       constant of 22 to 42 ns, so 11 to 30 % of it was left over.
     - minor
     - CLAMP now falls at 40 ns, which leaves 110 ns before AZ falls.
     - The mean offset over 40 samples at each corner, 0.09 to 0.54 mV, in
       doc/comparator_study.rst.
   * - R16
     - Nothing bounds the strobe delay ts from above in the decision bench.
       Take G = 15, d = 0.85, CO = 15 fF and gm1 = 25 uS, so that tau is
       9 ns, with a latch offset of 9 mV sigma. With ts = 35 ns the gain at
       the strobe is 15 x 0.85 x (1 - exp(-35/9)) = 12.5, FPN is 0.72 mV
       and the total with 0.45 mV of TN is 0.85 mV, which passes. The bench
       still reports the 8 mV crossing at about 8.9 ns, under the limit,
       while the block decides after 35 ns. Strobed at 8.9 ns the gain is 8
       and FPN alone is 1.13 mV. Every row passes, and no single strobe
       time meets them all.
     - serious
     - The decision bench reports the larger of the 8 mV crossing plus the
       strobe-to-output delay there, and ts plus the strobe-to-output delay
       at ts. Every bench strobes at the same ts.
     - The decision bench at the three corners, and
       ``test_decision_follows_late_strobe``, where ts is 30 ns and tdec_ns
       must lie between 30 and 33 ns.
   * - R17
     - The operating point at t = 0 charges C1 and C2 with exactly the
       preamplifier's offset. If S3 and S4 never conduct (VCML = VDD), X and
       Y start near VDD through leakage and gmin and keep that charge, even
       through a preceding cycle of the opposite decision, because they
       float. The measured cycle is then still cancelled apart from S0's
       pedestal (1.5 mV or less), so offset, function and decision can all
       pass. The planted fault with S3 open is masked the same way, apart
       from its unbalanced dummy injection.
     - serious
     - Every clocked bench starts from initial conditions that put X and Y
       about 200 mV apart and away from VCML, and releases them before the
       first full cycle, so that storage has to remove the error.
     - ``test_offset_fails_with_storage_open``: with S3 and S4 held open the
       offset bench prints the window edge, 20 mV. The opened storage switch
       fault is pending (R4).
   * - R18
     - With VCML = VDD the latch pair forms its channels at the strobe with
       about 1.3 V of gate drive and pulls X and Y down by 0.8 V. C1 and C2
       carry that onto PO and NO (PO from 0.74 to 0.15 V, NO to -68 mV), and
       storage then removed only about half of an input offset applied at
       REF.
     - serious
     - VCML is VDD - 0.4 V. An NMOS on X and Y that gives the charge back
       was tried and dropped, because with a lower VCML it made the decision
       slower than 12 ns at ss.
     - The probes in doc/comparator_study.rst, run during the study with
       decks not kept.
   * - R19
     - The offset rows are missed at every corner (2.68 to 4.21 mV of sigma,
       13.2 mV in the worst sample). The stored output offset has a sigma of
       305 mV at tt against a range of +/- 750 mV, and in 4 of 20 samples the
       gain at ts at the stored point is under 4. Where the gain is healthy,
       the latch's balance point at X - Y in place spreads over +/- 70 mV,
       against 7.7 mV of sigma for the latch alone.
     - serious
     - None yet. Larger loads cut the stored offset but also the gain that
       decision time needs, and longer storage and a smaller latch pair
       change nothing. The next attempt needs a smaller stored offset without
       more capacitance at PO and NO, and the strobe's charge kept from
       moving PO and NO.
     - ``signoff run signoff/oos_comparator.toml`` (offset rows pending),
       ``python3 -m vitos.bench.study`` and ``--local-gain``, and the
       attempts in doc/comparator_study.rst.
   * - R20
     - The layout's wiring doubles the comparison node: CO goes from about
       11 fF to 23 fF and the divider d at X from 0.85 to 0.71, so X - Y
       takes 29.3 ns at ss to reach 8 mV and decision_time is 31.3 ns in the
       fifth floorplan, which meets the area row (25.6 and 27.5 ns in the
       fourth, at 22 fF). A second floorplan whose routing was not mirrored also left
       1.2 fF more on B than on A; at a gain of 3 at the strobe the latch
       then gave the extracted comparator a mean offset of 8.7 to 11.0 mV.
     - serious
     - The latch, the storage pair and the loads are now mirrored about one
       axis with their tracks, and A and B change tracks at the axis, which
       brought A and B within 0.15 fF and the mean offset to 2.0 to 2.7 mV;
       in the fifth floorplan the mean is 2.0 to 2.4 mV, most of it from A
       carrying 0.17 fF less than B. CO has not come down, since 3.7 fF of
       it is the coupling between the PO and NO tracks in channel 1. The decision time had only 4 % of margin
       on the schematic, so even a small addition to CO needs more gm1 or a
       smaller load, which the supply current limit bounds.
     - ``signoff run signoff/oos_comparator.toml`` on the extracted netlist
       (decision_time and the offset rows pending), the parasitics table in
       doc/comparator_layout.rst from ``python3 -m vitos.bench.parasitics``,
       and the five floorplans recorded there.
