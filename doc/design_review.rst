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
layout (doc/comparator_layout.rst). The one-stage comparator has a
schematic, a layout and eight benches that run on its extracted netlist,
three of them for noise. The tests and runs that need the DC offset bench do
not exist yet, and each such entry names the part of the project that will
bring it.

R21 records why the one-stage comparator was given up after its sign-off.
The design that replaced it puts two stages of low gain ahead of the latch,
and it went to one more reader who had not written it and who looked for all
three kinds of failure. R22 to R26 are that reader's findings, each checked
against the figures the study measured, and R27 is a schematic probe of an
early two-stage circuit. R28 to R31 come from the study and from a first
flat assembly of the two-stage block, whose code never reached main, and R32
from the layout check's rules for the drawn latch.

The area paragraph of the design was then rewritten as one floorplan for the
two-stage block, and that paragraph went, with the specification and the
study, to one more reader who had not written it and who looked for failures
against the budgets. The reader worked from the study's tables, the row
estimator and a two-pole model of the cascade, with nothing simulated.
R33 to R37 are the findings of this fourth reading. They also replace R26's
way out, in which the study could name a row that gives way, because no row
of the specification's table gives way. Where a finding can only be caught
on the signed-off two-stage block, the entry says that the run belongs to its
layout and sign-off, and where part of a fix is not built yet, the entry says
so and leaves it to the layout work of the two-stage block.

R38 to R41 come from floorplan attempts 2 to 5 of the two-stage block
(doc/comparator_layout.rst, section "Floorplan attempts"), from their
extraction, the benches on their extracted netlists and the layout check.
R42 and R43 come from the noise benches on the one-stage block
(doc/noise.rst).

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
     - The noise bench's own check, printed as ``node_error_mv`` at each
       corner in ``signoff run signoff/oos_comparator.toml`` (0.16 to
       0.27 mV), and ``noise_methods_ratio`` against ``scurve_static``
       (doc/noise.rst). ``tests/test_noise_bench.py`` covers the held
       netlist and the device totals that must add up.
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
     - ``python3 -m vitos.bench.noise_study`` runs ``scurve_static`` at tt
       with seeds 1 to 5 at 208, 400 and 800 cycles (208 is the smallest
       whole number of 16-level sweeps above 200) and seed 1 at 400 cycles
       twice; doc/noise.rst, section Repeatability, holds the spread. The
       fit's own tests are in ``tests/test_scurve.py``.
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
   * - R21
     - The one-stage comparator, one high-gain stage straight into the
       latch, misses its decision-time and offset rows once it is
       extracted. decision_time is 31.3 ns at ss_1v62_85C (17.4 ns at tt)
       against the specification's 10 ns, because the wiring takes the
       comparison node from about 11 to 23 fF and puts 3.7 fF between PO
       and NO. The offset sigma is 2.75 mV at tt
       and the worst sample lies at 9.41 mV. The stored output offset of
       305 mV sigma drives the cross-coupled loads out of their linear
       range, and the strobe's charge reaches PO and NO through C1 and C2.
       The total-noise goal leaves about 0.6 mV for FPN, so the offset is
       about four times too large.
     - serious
     - Two stages of low gain now precede the latch, each with output offset
       storage and with the storage switches opened in turn, as in the
       AROM-0 discriminators (T. Wang, "Development of CMOS pixel sensors for
       the inner tracking system upgrade of the ALICE experiment", doctoral
       thesis, Université de Strasbourg, 2015, section 4.2.3). Each stored
       offset then stays inside its own stage's linear range, and A2 with
       C3 and C4 keeps the latch's kickback away from A1. Every node has a
       wiring budget, A and B are never routed side by side, and the design
       study runs on a budget deck that carries those capacitances.
     - The one-stage figures in doc/comparator_layout.rst, from the sign-off
       run at 126a17e on the extracted netlist. There decision_time is
       31.3 ns at ss, offset_sigma is 2.66 to 2.75 mV and
       offset_every_sample is 9.41 mV with 11 of 120 samples out, while the
       area row passes at 297.2 um2. For two stages, ``python3 -m
       vitos.bench.study --two-stage`` runs the budget deck at tt,
       ss_1v62_85C and ff_1v98_m40C with three attempts
       (doc/comparator_study.rst). The
       sign-off run on the extracted two-stage layout belongs to the next
       issue.
   * - R22
     - A2 cannot store its offset at its input, with its input devices
       diode-connected as in the thesis's V1. Its storage level would stack
       a PMOS source-gate drop (0.86 V at ss 85 C), an NMOS diode drop
       (0.68 V) and a tail, which needs about 1.7 V from a 1.62 V supply and
       about 2.0 V at ss -40 C. S3 and S4 would then sit near 0.7 V, where
       NMOS switches measured 56 to 430 kOhm (R1).
     - serious
     - A2 stores its offset at its output like A1. S3 and S4 reset X and Y
       to VREF1, so A2 works at the levels that A1 has already shown at
       every corner. Every device must keep at least 50 mV of saturation
       margin, and the study prints that margin for each device.
     - The saturation-margin table of ``python3 -m vitos.bench.study
       --two-stage`` at the three corners, at ss -40 C and ff 85 C at
       1.62 V, and at 1.5 V (doc/comparator_study.rst).
   * - R23
     - The first two-stage budget divided the terms that are fixed at the
       latch input by the DC gains, taking G1 G2 d as 20. With the strobe at
       6.4 ns the cascade has only reached a gain of about 9.7, so the
       latch's 8 mV and A2's residual each refer to 0.83 mV at the input,
       and the total is about 1.3 mV against the specification's 1.0 mV.
     - serious
     - The latch offset, the injection of the last switches and the noise
       sampled at the end of storage are all fixed when the strobe comes, so
       each is budgeted over Gts, the gain reached at ts. The latch grows
       until its own offset is 4 to 5 mV, and A2's offset is stored rather
       than divided.
     - The test in tests/test_two_stage.py that compares the offset sigma
       with the cascaded form of the thesis's equation 4.12, built from a
       Monte Carlo of the latch alone on the same seeds.
   * - R24
     - An estimate of 5.5 ns for the two-stage decision assumed a gm/Id of
       25 /V and left the loads out of the node capacitances. The study
       measured 13.8 /V at ss 85 C, and loads for G1 = 6 add about 15 fF to
       PO. Each stage's time constant is then 6 to 11 ns, and the decision
       takes 10 to 19 ns.
     - serious
     - Budgets take gm/Id as measured and count every device capacitance.
       The 10 to 19 ns estimate is stated together with the levers that can
       shorten it, which are wider input pairs, small loads, the wiring
       budget and gated tails. If no point closes, decision_time stays unmet
       after three recorded attempts.
     - The t8 test in tests/test_two_stage.py, which compares the decision
       bench on the budget deck at ss 85 C with the cascade form from the
       operating point.
   * - R25
     - With two tails, halving only one of them barely moves the cascade's
       8 mV time. It comes to about 9.5 to 9.6 ns against 8 ns in the
       design, so the halved_tail fault would pass.
     - serious
     - The fault halves every tail unit on VBP in both views, and the study
       states before layout by how much the fault is expected to be caught.
     - The halved-tail margin stated in doc/comparator_study.rst from
       ``python3 -m vitos.bench.study --two-stage``. The halved_tail fault
       on the extracted two-stage netlist at ss belongs to the next issue.
   * - R26
     - A2's row, the straps of two more capacitors and a larger latch, added
       to the 297 um2 of the one-stage floorplan, come to an estimated 350
       to 450 um2 against the specification's 300 um2.
     - serious
     - The study budgets area row by row from the one-stage floorplan
       before the sizes are fixed, and states which row gives way if the
       sum exceeds 300 um2. The capacitors stay over the devices. The
       estimate came to 660 um2, and the least area of the row style, with
       every row narrowed to the mirrored latch rows, is 550 um2 at the
       chosen sizes and 431 um2 with the A1 and latch pairs halved
       (attempt 4). A1, A2 and the latch drawn as cells of their own
       (preamp, preamp2 and latch) come to 589.9 um2 before the switches.
       The area row cannot give way, because the specification's list of
       open items does not name it (R31), so the two-stage block replaces
       the one-stage block only once a layout of it fits 300 um2.
     - The study's area estimate per row and ``two_stage_area.least`` in
       doc/comparator_study.rst, with the bound checked against the
       one-stage layout (291.6 against 297.2 um2) and the estimate's A1
       rows against the drawn preamp in tests/test_two_stage_area.py. The
       drawn cells' areas come from the primitives' sign-off. The area row in the sign-off of the
       two-stage layout is not run yet.
   * - R27
     - A schematic probe of an early two-stage circuit had A1 with output
       offset storage, A2 with input offset storage on a new NMOS bias, the
       one-stage latch, and tails always on at 3.4 to 3.5 uA. Lumped wiring
       of 12 fF plus 3.7 fF sat on each A1 output and 8 fF plus 2 fF on each
       A2 output. It decided in 20.2 ns at ss 85 C (t8 17.6 ns) and 17.4 ns
       at tt, reached a gain of only 2.2 to 2.8 at 8 ns, and had an offset
       sigma of 10.8 mV over 12 samples at tt. Even with unlimited gains the
       two integrating stages take about 12.5 ns to reach 8 mV, which puts a
       floor of about 15 ns under the decision time once the latch is added.
     - serious
     - A row line (BIAS_EN) gates the tails, so that about three times the
       current flows while the comparator works and the average over the
       cycle stays under 4 uA. A2 stores its offset at its output (R22), the
       wiring budget per node is tighter, and every budget uses the gain
       reached at ts (R23).
     - Attempt (1) against attempt (2) in doc/comparator_study.rst, from
       ``python3 -m vitos.bench.study --two-stage`` on the budget deck at
       ss_1v62_85C.
   * - R28
     - Gated tails leave a saturating cycle's memory on the stage outputs.
       With the tails off, PO, NO, P2 and N2 float on their loads, and a
       cycle that saturated the stages keeps its output split through the
       whole idle frame. The recovery bench's second search then ended at
       the edge of its 1 mV window at all three corners.
     - serious
     - An NMOS switch across PO and NO (E1) and one across P2 and N2 (E2),
       both on BIAS_EN_B, hold each stage's outputs together while the tails
       are off. The shift is now 0.016 mV at every corner.
     - ``python3 -m vitos.bench.study --two-stage --other-rows``
       (doc/comparator_two_stage_rows.rst), and the same with
       ``Sizes(equalizer=None)`` for the case without them.
   * - R29
     - S5 and S6 that never conduct are not caught at the nominal sample.
       LP and LN keep what the first turn-on leaves on C3 and C4, and the
       trip point moves from 0.35 to 1.37 mV, inside the 6 mV of
       offset_every_sample. S3 and S4 held open put it at the 20 mV edge of
       the search window, which the row catches.
     - minor
     - None yet. The planted storage fault opens S3, which is caught. A
       fault on S5 and S6 would need a check of LP - LN against VCML at the
       end of storage, which the next issue can add with the layout.
     - ``test_storage_held_open_exceeds_every_sample_limit`` in
       tests/test_two_stage.py, whose S5 and S6 case is a listed miss.
   * - R30
     - The first flat assembly of the two-stage block put the drawn stages
       and latch together with two switch rows between them. It carried
       13.6 fF on PO and 12.5 fF on NO, and 13.6 and 11.1 fF on P2 and N2,
       against the 8 fF budget, and 3.3 fF between PO and NO against
       0.5 fF. On its extracted netlist the decision took 12.5 ns at ss
       against the 10 ns limit, the gain at ts falling from 7.7 to 5.4, and
       it took 1003.9 um2. The code of that assembly never reached main, so
       these figures can't be rerun.
     - serious
     - None yet. Floorplan attempt 1 replaces the flat assembly as the first
       recorded attempt. A1 (the preamp cell), a row of the NMOS switches S0
       to S4 with the equalizers E1 and E2, A2 (preamp2) and the latch are
       stacked with their VSS rails on one line. The five MIM capacitors
       stand in a column to their right, C0 at the bottom, then C1 and C2,
       then C3 and C4, side by side, with a VSS metal5 shield over C1 to C4.
       The nets between the parts run on a grid of metal3 and metal4 at
       0.7 um pitch. It passes drc, lvs (114 devices, 20 ports) and pex at
       1409.3 um2. Extracted, it carries 14.56, 15.81, 12.69 and 14.67 fF on
       PO, NO, P2 and N2 against 8 fF, 6.26, 7.89, 7.74 and 8.91 fF on X, Y,
       LP and LN against 4 fF, and 3.01 fF between PO and NO and 2.36 fF
       between P2 and N2 against 0.5 fF. A and B carry 10.20 and 10.37 fF.
       These figures come from the runs in the last column.
       Bringing the stage outputs within budget, starting inside the stage
       cells and with the switches and capacitors inside the parts' rows, is
       not built yet and belongs to the layout work of the two-stage block.
       A1 alone had 8.1 fF on PO and 2.2 fF between PO and NO. With its
       shield centred, its uprights matched and its output drains' metal1
       shortened, it has 7.0 fF on PO, within 0.05 fF of NO, and 1.65 fF
       between them, still over the 0.5 fF budget.
     - ``make two-stage`` with the drawn checks that CI runs on it,
       ``signoff run signoff/oos_comparator_two_stage.toml --only
       drc,lvs,pex``, then ``python3 -m vitos.bench.parasitics --two-stage``
       and ``python3 -m vitos.bench.study --two-stage --extracted`` after
       ``make two-stage-extract`` (doc/comparator_two_stage_extracted.rst).
       The attempts table is in doc/comparator_layout.rst, section
       "Floorplan attempts".
   * - R31
     - The study first let the area row give way for the two-stage block.
       The specification's list of open items names decision time, the
       offset rows, the noise rows and two faults as rows that may stay
       open during the redesign, but not area, and ``signoff lock``
       refuses any other pending row. A two-stage block over 300 um2 would
       fail sign-off where the one-stage block passes it today.
     - serious
     - The one-stage block stays the signed-off block until a two-stage
       layout fits 300 um2. The drawn parts show how far that is. The
       one-stage block holds 49.9 um2 of diffusion in 297.2 um2. Attempt
       5, with tail units of a quarter of the area, carries the least
       diffusion in its A1, A2 and latch, 76.5 um2, and needs 456 um2 at
       the one-stage block's density, so its layout must be about a third
       denser than that block's before the switches are added.
     - ``python3 -m vitos.bench.study --two-stage --density``
       (doc/comparator_two_stage_density.rst), with the measurement checked
       against a hand calculation in tests/test_two_stage_area.py, and
       ``signoff lock``.
   * - R32
     - The latch cell's matched rows do not all end in dummies of their
       own. N3 and N4 share the latch pair's diffusion and end in live
       gates. The latch pair's dummies sit on islands of their own outside
       N3 and N4, so each half of the pair has N3 or N4 on its outer side
       and the tail switch on its inner side. The PMOS cross-coupled pair
       is split around S5 and S6, so the inner end of each half faces a
       switch. The one-stage block's latch is drawn the same way.
     - minor
     - None yet. Dummies for N3 and N4 would widen both latch rows, which
       set the width of every row-style floorplan, while the area row is
       the one that the two-stage block cannot meet. The two halves are
       mirror images about the tail switch, so a gradient across the row
       reaches both alike.
     - The layout check's rules for the latch cell, and
       ``test_latch_cross_nmos_row_ends_in_dummies`` in
       tests/test_layout_check_stages.py, a listed miss.
   * - R33
     - At attempt 5's sizes, with a ring and end dummies around every group,
       the groups alone come to about 350 um2 before any channel. Each
       stage's loads take 21.8 by 2.18 um inside their ring, and half of
       their eight 0.42 um gates are dummies, so the loads of both stages
       take 124 um2. Without a ring and dummies of the loads' own, the rows
       still need about 280 um2, which leaves 7 % of the cell for channels
       where the one-stage block used 29 %.
     - serious
     - One p ring goes around each stage and one around the latch. The loads
       are drawn as mirror images without dummies of their own, because
       their mismatch is stored with the pair's and at 1.33 and 2.67 um of
       length the poly end effects are negligible. Every floorplan attempt
       is recorded together with its size changes, and area can stand as an
       unmet row only after three recorded attempts. Attempts 1 to 5 keep
       the stage cells' rows, with a ring around each group of a row, and
       the loads as the cells draw them, with their dummies. One ring for
       each stage is not built, and the area row stands unmet for the
       two-stage block after five attempts (R39).
     - ``make two-stage`` and ``signoff run
       signoff/oos_comparator_two_stage.toml --only drc,lvs,pex`` in CI,
       which prints each attempt's area (area_um2), with the attempts table
       in doc/comparator_layout.rst, section "Floorplan attempts". The area
       row itself is not run on the two-stage block.
   * - R34
     - Wells that abut the pairs' wells would short them. Wells on TAIL1,
       TAIL2 and VDD must stay 1.27 um apart (nwell.2a), so pdiff faces
       pdiff across a well edge at about 1.6 um, and wells that abut merge
       and tie the tail to VDD. Each edge of a pair's well that faces a VDD
       well costs about 5 um2.
     - serious
     - Wells on different nets keep the 1.27 um, and a pair's well is placed
       beside NMOS rows, with a p tap shared by both in the gap, rather than
       beside a VDD well. Attempts 1 to 5 keep the stage cells' wells, each
       pair's well beside its tail's, so the shared wells and taps are not
       built. In attempts 4 and 5 the NMOS switches beside the pairs' wells
       keep 0.5 um from them.
     - drc on each attempt, in ``signoff run
       signoff/oos_comparator_two_stage.toml --only drc,lvs,pex`` on the
       output of ``make two-stage``, which attempts 1 to 5 pass.
   * - R35
     - The capacitors' footprint was left out of the area. The kit's
       generator draws metal3 about 1.9 um wider and 0.4 um taller than the
       capm, and unrelated metal3 keeps 1.34 um away (capm.11), so five
       plates of 40 fF take about 190 um2 with their gaps. Over routed rows
       each bottom plate adds an estimated 1.5 to 2.5 fF to PO, NO, P2 or
       N2, and C3 and C4 over the latch would couple to A and B, which swing
       from rail to rail.
     - serious
     - The area counts the plates' metal3 and capm.11. Of each stage
       output's 8 fF budget, 2 fF is set aside for its plate, and no plate
       lies over A, B, P or Q of the latch. Attempt 1 puts the capacitors in
       a column beside the parts, clear of the latch, with its stage outputs
       at 12.7 to 15.8 fF. Attempts 2 to 5 put C1 to C4 over the stages,
       each bottom plate joined to its stage's output riser, and keep C0
       and every plate off the latch. Their stage outputs carry 11.2 to
       17.9 fF, still over the budget (R38).
     - ``python3 -m vitos.bench.parasitics --two-stage`` on each attempt's
       extraction from ``make two-stage-extract``, which prints every probed
       node's wiring beside its budget.
   * - R36
     - The latch had no wiring budget. In the flat assembly's extraction its
       strobe-to-output delay at ss grew from 1.55 to 2.52 ns, which took
       0.97 ns of the 1.19 ns left under the 10 ns limit. Scaled from that
       extraction, a floorplan with the stage outputs within budget decides
       in about 10.2 ns, or about 9.3 ns if the latch keeps its schematic
       delay.
     - serious
     - A, B, P, Q, OUT and OUT_B get a wiring budget from the latch cell's
       extraction, such that the strobe-to-output delay at ss stays within
       1.8 ns after extraction, and decision time is held to be as tight as
       area. The budget's numbers are not set yet, and setting them belongs
       to the layout work of the two-stage block. Until then the latch's
       nodes are printed without a budget. On floorplan attempts 1 to 5, A
       and B carry 10.1 to 10.6 fF, and the strobe-to-output delay at ts is
       2.31 to 2.35 ns at ss.
     - ``python3 -m vitos.bench.parasitics --two-stage``, which prints the
       wiring of A, B, P, Q, OUT and OUT_B, and ``python3 -m
       vitos.bench.study --two-stage --extracted`` after ``make
       two-stage-extract``, which runs the decision bench with its
       strobe-to-output delay at ts on the extraction at the three corners.
   * - R37
     - The sizing levers were not ranked. Tail units of 1.0/0.5 um save
       about 38 um2 at no measured cost, and loads without a ring and
       dummies of their own about 70 um2. A latch pair of 2 um2 a side saves
       about 39 um2 but gives 0.87 mV of offset sigma at ff against 0.66 mV.
       C1 to C4 at 30 fF save no area, because they sit over the devices,
       and cost about 16 % of d1 d2. Attempt 5 already had 1.12 mV of sigma
       at ff on the budget deck, over the total-noise goal by itself, and
       the flat assembly's supply current at ff rose by 0.28 uA to 3.98 uA,
       which has not been traced.
     - serious
     - The first dense attempt takes the chosen attempt's pairs and 40 fF
       storage with attempt 5's tail units. The latch pair is set from the
       offset at ff on the extracted netlist, where 0.87 mV of FPN is the
       most that leaves room for 0.5 mV of temporal noise under the total
       of 1.0 mV. The supply rise is traced before the unit counts are
       fixed. Floorplan attempts 3 to 5 take design attempt 5's tail units
       at the chosen 8 uA, which draws about 0.3 uA less and decides later
       (R40). About 0.17 uA of the 0.28 uA rise is the charge of the latch's
       extracted wiring on A, P, Q and OUT in each cycle, from a hand count
       in doc/comparator_layout.rst, and the rest is not traced. The latch
       pair is not yet set from the extracted offset at ff.
     - ``python3 -m vitos.bench.study --two-stage --extracted`` after ``make
       two-stage-extract``, which runs the chosen attempt's offset and
       supply benches on each attempt's extraction at the three corners.
   * - R38
     - Putting C1 to C4 over the stages, with each bottom plate joined to
       its stage's output riser, takes only about 1 fF off PO and NO. Most
       of each stage output's wiring lies inside the stage cell: 5 to 7 fF
       to VSS, mostly the shield track beside the output in both of the
       stage's channels, and 2.4 to 3.1 fF between the two outputs. After
       five attempts the stage outputs carry 11.2 to 12.7 fF against 8 fF,
       the gain at ts at ss is 4.1, and the latch input never reaches 8 mV
       at tt or ss.
     - serious
     - None in these attempts. The stage cells' channels, where the outputs
       run the full width of the loads with a VSS track beside them, set
       the outputs' load, and redrawing them is the next step of the
       layout. decision_time stays unmet on the two-stage block.
     - ``python3 -m vitos.bench.parasitics --two-stage`` and ``python3 -m
       vitos.bench.study --two-stage --extracted`` on each attempt's
       extraction, with the tables in doc/comparator_layout.rst.
   * - R39
     - The area row is out of reach at the chosen sizes. The best of five
       floorplan attempts, attempt 5, takes 697.5 um2. Its three parts are
       22.0 um high and 30.4 um wide when stacked with no space between
       them (669 um2), and it holds 94.3 um2 of diffusion at 7.40 um2 of box
       for each um2, where 300 um2 would need 3.18, almost twice the
       one-stage block's density.
     - serious
     - The area row stands unmet for the two-stage block with its five
       attempts, as the plan allows after three, and the one-stage block
       stays the signed-off one until the next review decides from these
       numbers.
     - ``signoff run signoff/oos_comparator_two_stage.toml --only
       drc,lvs,pex`` in CI, which prints the area, and ``python3 -m
       vitos.blocks.two_stage_area`` on the written GDS for its diffusion.
   * - R40
     - Design attempt 5's tail units of 1.0/0.5 um at the chosen 8 uA carry
       less current than the column reference sets. On the budget deck at
       floorplan attempt 5's sizes the supply current falls from 3.70 to
       3.38 uA at ff, and the decision at ss takes 9.60 against 8.81 ns.
       Design attempt 5 paired these units with 9 and 7 uA.
     - serious
     - None yet. The next floorplan attempt takes one more unit in each
       stage, as design attempt 5 did, which the supply current now has
       room for.
     - ``python3 -m vitos.bench.study --two-stage --extracted``, which
       runs the budget deck at the floorplan's own sizes beside the
       extracted netlist.
   * - R41
     - The floorplan's latch stands between tap strips, with no closed ring
       around its pair or its PMOS pair, which the plan asks for. At odd
       tail counts (an odd ``--ibias``) the right-hand tail dummy sits
       between the last tail drain and VDD, and at ``--cos 50f`` the narrow
       C0 is smaller than the storage plates, so the layout check's rule
       that the unshielded plate is the largest fails.
     - minor
     - None yet. A ring around each latch row widens the latch into the
       room where C0 stands. ``make check-layout`` leaves the floorplan
       out, and ``make check-layout-two-stage`` runs it.
     - ``tests/test_layout_check_two_stage.py`` and
       ``tests/test_two_stage_command.py``, where each of the three stands
       as a listed miss.
   * - R42
     - With CLAMP and AZ held low, as the static S-curve holds them, CN
       leaks by about 3 uV a cycle at tt, and the stage's DC gain carries
       that to X - Y about five times as strongly as the gain at the strobe
       carries a threshold. Over 400 cycles the trip point drifts by 6 to
       14 mV, which a sweep of +/- 2.5 predicted widths (about +/- 2.4 mV
       at tt) about a fixed trip point cannot hold.
     - minor
     - A pilot of 48 noise-free cycles measures the drift over its last 32,
       the thresholds follow it, and the fit carries a linear drift term for
       the rest (``fit_with_drift``). Holding CLAMP in its clocked pattern instead
       would let the white source, sampled raw when CLAMP opens, stand
       unstored at the input.
     - ``scurve_static`` prints ``followed_drift_mv`` and
       ``residual_drift_mv`` at each corner; ``tests/test_scurve.py`` checks
       the drift fit on synthetic drifting curves.
   * - R43
     - The one-stage block's temporal noise is 1.08 mV at ss_1v62_85C
       against the 1.0 mV row, because the gain from REF to X - Y reaches only
       2.8 at the strobe, so 3.4 mV of output noise counts in full. The loads
       give about three quarters of the output noise power.
     - serious
     - None for the one-stage block, which already misses decision time
       and offset for the same low gain at the strobe. The two-stage block
       aims at 0.5 mV with a gain at the strobe of 12 or more.
     - ``temporal_noise`` in ``signoff/pending`` with its figure, from
       ``signoff run signoff/oos_comparator.toml``.
   * - R44
     - The documents did not say which change of IN the block compares,
       when OUT and OUT_B may be read, or that the kickback stretch row
       already fails.
     - minor
     - The README and signoff/pending say so.
     - None, documents only.
