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

An earlier form of this test took only the threshold term of the kit,
``sw_mm_vth0_sky130_fd_pr__nfet_01v8``, which gives 4.75 mV for the pair and
leaves out about half of the variance. It is gone.

The tests' decks start ngspice as signoff does, with ``set ngbehavior=hsa``,
so a seed draws the same mismatch in a test as in signoff. Without it the same
seed draws other values.

Sign-off figures after extraction
=================================

These come from ``signoff run signoff/primitives.toml`` on the extracted
netlists, worst of the three corners.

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

Rules for the comparator's benches
==================================

The comparator's benches are not built yet. Two rules from the design review
(R16 and R17 in doc/design_review.rst) bind them from the start, and each
has a pending row until its test exists.

Every clocked bench strobes at the design's one strobe delay ts, and the
decision bench reports the later of two times after the comparison edge.
The first is X - Y reaching 8 mV for an input 1 mV past the trip point,
read from a run with LATCH held low, plus the strobe-to-output delay there.
The second is ts plus the strobe-to-output delay at ts. A bench with ts set
past the 8 mV crossing must then report a tdec_ns that follows ts.

Every clocked bench starts with X and Y about 200 mV apart and away from
VCML, set by initial conditions that are released before the first full
cycle. The operating point at t = 0 would otherwise charge C1 and C2 with
exactly the preamplifier's offset, and a block whose S3 and S4 never
conduct would still pass. A bench with S3 and S4 held open must fail the
offset row.
