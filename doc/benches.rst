=======
Benches
=======

The decks in ``benches/`` are rendered from ``src/vitos/bench/templates`` by
``python3 -m vitos.bench.render``; edit the templates, not the decks. The
decks write ``{vdd}`` as it stands: signoff adds ``.param vdd`` for each corner
and ngspice evaluates the braces, and Jinja2 leaves single braces alone.

The switch bench closes the cell onto 50 fF at 0.75 V and opens it with
complementary 1 ns edges; the pedestal is the held voltage 20 ns after the
edge minus its value just before. A second copy of the cell, closed, carries
10 mV about 0.4 V for the on-resistance. The pair bench loads both drains
with 200 kOhm at a 1 uA tail and moves GA through a high-gain loop until the
drains match; the offset is GA minus GB.

The mirror bench forces 0.25 uA into REF and holds OUT at 0.3 V, and the
ratio is the current into OUT over the reference. The capacitor pair bench
runs one AC point at 1 MHz on two copies of the cell. Each copy drives one
top plate with 1 V while a source of its own holds every other plate, so the
current into a held plate gives the coupling between those two plates alone,
whatever either has to ground or to the shield. It prints ``c_ff`` for each
side (TA to BA, then TB to BB), so the row judges both, and the difference
over the mean as ``mismatch_pct``. The cross terms (TA to BB, TB to BA and
the two tops) are printed under names that no row reads.

Schematic figures at tt
=======================

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Command
   * - switch.pedestal_mv
     - 0.130 mV
     - at most 1.5 mV
     - ``signoff sim signoff/primitives.toml switch --schematic --corner tt``
   * - switch.ron_kohm
     - 1.716 kOhm
     - at most 10 kOhm
     - ``signoff sim signoff/primitives.toml switch --schematic --corner tt``
   * - diffpair.offset_mv, sigma
     - 5.15 mV over 40 samples (-8.1 to 11.6 mV)
     - at most 8.5 mV
     - ``signoff sim signoff/primitives.toml diffpair --schematic --corner tt --samples 40``
   * - diffpair.offset_mv, sigma
     - 7.00 mV over 240 samples (-19.0 to 18.8 mV)
     - at most 8.5 mV
     - ``signoff sim signoff/primitives.toml diffpair --schematic --corner tt --samples 240``

Sample N is the mismatch that seed N draws, so the 240-sample run holds the
40 samples of the first one. Those 40 happen to be a low draw. The schematic's
sigma is near 7.0 mV, and 5.15 mV is not a property of the pair.

Second methods
==============

``tests/test_benches.py`` checks each figure by hand against the kit's own
parameters, and states each formula in its test. The bare switch's
simulated pedestal must lie within 0.6 to 1.6 times the channel-charge and
overlap estimate, and the half-dummy cell must leave less than a quarter of
it. The on-resistance must lie within 0.6 to 1.6 times the square law, once
the BSIM4 mobility degradation and contact resistance are included; the
kit's u0 alone gives about a quarter of the simulated value.

The pair's second method is a single finger. ``test_pair_sigma_against_single_fingers``
runs the pair bench once for each seed from 1 to 200, as signoff draws its
samples, and then places 400 single fingers in one deck, each with a draw of
its own. Every finger is held at the pair's mean source and drain voltages
and servoed to a quarter of the tail current, so the spread of its VGS holds
every mismatch term that the kit applies at that bias. A side averages its
two fingers, so the pair's sigma should equal one finger's. The last run of
the test (``pytest -s tests/test_benches.py -k pair``) printed 7.08 mV for
the pair over 200 seeds and 7.59 mV for a finger over 400 draws, a ratio of
0.93, and the test accepts 0.75 to 1.33.

``test_mirror_ratio_against_widths_and_output_conductance`` reads the
reference's and an output unit's g_ds and I_D from the schematic bench at tt.
The output sits below the diode's VGS, so each output unit carries less than
the reference, and the expected ratio is 4 (1 - g_ds (VGS - 0.3 V) / I_D),
with g_ds the mean of the two units' values, since it rises as VDS falls.
The last run gave 3.7592 simulated against 3.7498 expected at VGS 0.587 V,
and the test accepts 2 %.

``test_bench_against_unit_count_times_unit_value`` in tests/test_cappair.py
runs the capacitor bench on the schematic and on the netlist that ``signoff
extract`` writes. The schematic must give the unit count times the kit
model's unit value, 2.0 fF/um2 times the side grown by 0.15 um, squared,
within 0.5 %. The extracted netlist adds the top straps' metal4 over the
bottom plates' metal3, which Magic counts as coupling even where the capm
lies between them. The test adds that from the overlap and side-overlap
coefficients in the kit's Magic tech file, 1.86 fF at 50 fF, and accepts
3 %. The last run gave 51.84 and 51.89 fF against 51.86 fF by hand.

An earlier form of this test took only the threshold term of the kit,
``sw_mm_vth0_sky130_fd_pr__nfet_01v8``, which gives 4.75 mV for the pair and
leaves out about half of the variance. It is gone.

The tests' decks start ngspice as signoff does, with ``set ngbehavior=hsa``,
so a seed draws the same mismatch in a test as in signoff. Without it the same
seed draws other values.

Sign-off figures after extraction
=================================

These come from ``signoff run signoff/primitives.toml`` on the extracted
netlists, worst of the three corners, on the run that signed the primitives
off (SIGNOFF PASS).

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - switch_pedestal
     - 0.93 mV at ff_1v98_m40C
     - at most 1.5 mV
   * - switch_ron
     - 3.62 kOhm at ss_1v62_85C
     - at most 10 kOhm
   * - diffpair_sigma
     - 8.28 mV at tt, 40 samples
     - at most 8.5 mV
   * - mirror_ratio
     - 3.699 at ff_1v98_m40C
     - 3.6 to 4.4
   * - cappair_value
     - 51.89 fF (side B), 51.84 fF (side A)
     - 47.5 to 52.5 fF
   * - cappair_match
     - 0.078 %
     - at most 0.5 %

The mirror's ratio is 3.759 at tt, 3.791 at ss_1v62_85C and 3.699 at
ff_1v98_m40C, the same on the schematic, since the bench is a DC operating
point. The shortfall below 4 is the output's lower VDS. A wider unit sits
deeper in weak inversion with a lower VGS, and a probe of the schematic at
ff_1v98_m40C gave 3.747 at w 2 um and 3.755 at w 4 um. We kept w 1 um, with
2.7 % of margin at the worst corner, because the figure has no mismatch
sample in it and the gain from width is small.

The capacitor pair gives the same figures at all three corners, because
signoff's corners set no cap corner and every process section of the kit
reads the nominal MIM parameters. The kit's high capacitor corner raises the area
coefficient by 11.5 % and grows each side by 0.245 um instead of 0.15 um,
about 20 % more on this unit, which no layout can hold within the row. The
row is written for the typical capacitors. The extracted value is 3.7 % above the
model, and 1.86 fF of that is the strap coupling named above. The unit
is drawn with the generator's narrowest top contact (``ccov 0``), because
with a contact over the whole capm the same coupling was 3.2 fF and the
value was 53.5 fF, over the row. The right half of the columns is mirrored,
so both sides have the same neighbours across every gap, and the near bars
sit 2.4 um from the array. At 1.2 um the two sides differed by 0.08 fF,
against 0.04 fF now. The cross terms are not equal, 0.36 fF from TB to BA
against 0.04 fF from TA to BB, because B's metal4 top bar faces A's metal3
bottom bar along the whole array and the other pair of bars faces over
about 2 um. No row judges them, and the comparator's layout should look at
them again.

The pedestal at each corner, from ``signoff sim signoff/primitives.toml
switch --corner C`` on the extracted netlist and with ``--schematic`` on the
schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted
     - Schematic
   * - tt
     - 0.20 mV
     - 0.13 mV
   * - ss_1v62_85C
     - 0.07 mV
     - 0.00 mV
   * - ff_1v98_m40C
     - 0.93 mV
     - 0.89 mV

The first layout of the switch left 1.6 mV, because its wiring coupled CLK
to HOLD about 95 aF and CLK_B to HOLD only 43 aF. The dummy now sits between
the two switch fingers, so the cell is mirror symmetric about the dummy's
gate. Each clock sees two diffusions on HOLD beside its gates, both clocks
reach their metal2 rails the same way, and the HOLD rail above the row
crosses no gate. Magic's extraction now gives 40.5 aF from CLK and 43.1 aF
from CLK_B at w 0.42 um (NMOS), and ``tests/test_extracted.py`` holds the two
within 20 % of each other for both types at w 0.42 and 1.0 um. The wiring
adds 0.03 to 0.07 mV to the schematic's pedestal, and the ff figure is
the devices' own charge split at -40 C.

The coupling that the test reads from the extracted netlist is checked
against a second simulation. With both clocks low, a 1 V AC source on one
clock drives a current into HOLD, which a source holds at 0.75 V. The
current of the extracted netlist minus that of the schematic is the wiring
alone, and it matched the netlist's capacitors to 0.1 % on the last run
(40.52 and 43.06 aF).

The pair's sigma after extraction is 8.28 mV over the 40 fixed samples of
``signoff run signoff/primitives.toml``, which leaves only 3 % of margin
against the 8.5 mV limit. A 300-sample run on the extracted netlist
(``signoff sim signoff/primitives.toml diffpair --corner tt --samples 300``)
gave 7.39 mV, with offsets from -20.0 to 20.0 mV, which is 13 % under the
limit. The 40-sample figure is therefore mostly sampling spread, and the
design margin is the 13 %. The 300-sample figure lies 6 % above the
schematic's 7.00 mV over 240 samples. Signoff renumbers the devices of an
extracted netlist, so a seed need not give a finger the same draw there as
on the schematic, and a sigma over 300 samples carries about 4 % of
standard error. We have not looked for an extraction effect beyond that.

The comparator's benches
========================

The comparator's decks come from the same renderer, from one table of levels
and timing, ``src/vitos/bench/comparator.toml``, so every bench has the same
cycle and the same strobe delay ts. The row clocks, VREF2 and IN are written
as PWL sources from that table by ``src/vitos/bench/cycle.py``. The column
bias is the reference unit of ``mirror_p_r1to4_w1p00_l1p00_cc``, included from
``build/cells``, fed with 0.5 uA. Each deck holds X and Y 200 mV apart and
away from VCML with ``.ic``, which ngspice releases at t = 0, so that storage
must bring them back (design review R17).

A threshold is applied by VREF2, which takes each cycle's value at 100 ns
while S2 is off. The first cycle of a deck is the prior cycle. Its threshold
is shifted by 5 mV against the tested one, so that it decides the other way.

``offset`` finds the trip point by bisection of the threshold within
+/- 20 mV, in 9 steps of two cycles each. A step is run with a prior cycle
that decides 1; when the measured cycle also decides 1, the step is run again
with a prior that decides 0, and that result stands. Every result therefore
follows an opposite decision. When every step gives the same decision, the
deck prints the window edge, so a stuck output gives 20 mV and never
nothing. It prints ``offset_mv`` and ``offset_abs_mv``.

``decision`` finds the trip point the same way, then runs with LATCH held low
two copies of the comparator, one at the trip point and one 1 mV past it. t8
is where their difference of X - Y reaches 8 mV after the comparison edge, so
the drift of X - Y and the latch's own balance point, which the two share,
drop out. It then strobes at t8 and at ts with the input 1 mV past the trip
point, and ``tdec_ns`` is the later of the two OUT crossings of VDD/2 after
the comparison edge. A t8 that is never reached, or an OUT that never rises,
counts as 1000 ns. It also prints ``gain_ts``, the difference of X - Y at ts per mV of
input, and ``trip_mv``, which no row reads.

``supply`` runs a prior cycle that decides 0 and a measured cycle that decides
1, 20 mV from VREF1 each, and averages the current of VDD and VCML over the
measured cycle as ``iavg_ua``. VCML sits 0.4 V below VDD and would be a supply
line in a pixel, so its current (3 nA) is counted.

``function`` finds the trip point and runs ten cycles of +/- 5 mV about it in
the pattern + - - + + + - + - -, after a prior cycle that decides against
the first, and counts wrong decisions as ``errors``.

``recovery`` finds the trip point one idle frame (3.2 us of storage) after an
ordinary prior cycle, and again after a prior cycle whose IN stepped by
200 mV in the direction opposite to the measured decision. The second search
lies within 1 mV of the first, in 6 steps. ``shift_mv`` is the difference.

Sign-off runs these decks on the extracted netlist of the layout, where X,
Y, CN, PO and NO are labelled so that the probes find them. The bisection,
the late strobe, the open storage switches and the second methods are tested
in ``tests/test_comparator_benches.py`` on the schematic, the study that
chose the sizes is doc/comparator_study.rst, and the figures after extraction
are in doc/comparator_layout.rst.

Noise benches
=============

``noise``, ``scurve`` and ``scurve_static`` are commands in
``signoff/oos_comparator.toml`` (``python3 -m vitos.bench.noise BENCH``). They
render ``noise_op``, ``noise``, ``scurve`` and ``scurve_pilot`` from the same
templates into signoff's run folder, with the ``[noise]`` section of
``comparator.toml``, because ``.noise`` needs a copy of the extracted netlist
with CN, X and Y held. With a ``noise`` entry in its context,
``_comparator.sp.j2`` puts the two ``trrandom`` sources in series with the
references, and without one it writes the references as before, so the
committed decks are unchanged. doc/noise.rst describes the method and gives
the figures.

Two-stage decks
===============

The same templates render the decks of the two-stage comparator that the
design study sizes (doc/comparator_study.rst). ``render.comparator(name,
cell, block="two_stage")`` takes its levels and cycle from
``src/vitos/bench/two_stage.toml`` instead of ``comparator.toml``. The
clocks come from that table's ``[clocks]`` section, which gives each row
line's level at t = 0, its change at the start of every later cycle and its
changes within a row cycle, so the same code writes LATCH, BIAS_EN, CLAMP,
AZ1, AZ2 and SELREF and their complements. The one-stage block's clocks are
written from the same form (``cycle.ONE_STAGE``), and its committed decks
under ``benches/`` did not change by a byte.

Three things differ from the one-stage decks. The decision bench reads
LP - LN, the latch input, in place of X - Y. The initial conditions put X and
Y 200 mV apart above VREF1 and LP and LN 200 mV apart above VCML, so both
storage steps must remove an error. VBP carries 1 pF for the column line and
the tail gates of the other rows, and its reference unit is the 2.0/1.0 um
unit of ``mirror_p_r1to4_w2p00_l1p00_cc`` fed with 1 uA, the size of the
two-stage block's tail units. A table entry set to None in a change drops
it, which the one-stage comparison point of the study uses for the X and Y
that it does not have.

The two-stage decks are rendered when the study runs and are not committed,
because nothing signs off the two-stage block yet.
