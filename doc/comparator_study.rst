=========================
Comparator design study
=========================

This note sizes the two-stage ``oos_comparator`` on its schematic and
compares it with its first layouts. The circuit follows the AROM-0
discriminators of the reference thesis (T. Wang, "Development of CMOS pixel
sensors for the inner tracking system upgrade of the ALICE experiment",
section 4.2.3 and equation 4.12):
two AC-coupled stages of low gain, each with output offset storage and
released in order, then a dynamic latch. Both tails are gated by a row line
so that they carry about three times the current while the comparator works.
Every figure here comes from ``python3 -m vitos.bench.study --two-stage``,
its ``--skew-check``, ``--latch-check`` and ``--other-rows`` options or
``tests/test_two_stage.py``, on the budget deck, which is the schematic with
the wiring budget of every probed node added as capacitors, at tt,
ss_1v62_85C and ff_1v98_m40C. The attempts table gives the device-only
figure beside each one. The sections on area and on the first layouts name
the commands behind their own figures. The signed-off one-stage block is
unchanged, and a section near the end gives its figures as the reason for
the change.

The circuit
===========

IN reaches the first stage's positive input CN through C0, and REF is
switched from VREF1 to VREF2 at the comparison edge. A1 drives C1 and C2 from
PO and NO, whose top plates X and Y are A2's inputs. A2 drives C3 and C4 from
P2 and N2, whose top plates LP and LN are the latch inputs. In storage S0
holds CN and S1 holds REF at VREF1, S3 and S4 hold X and Y at VREF1, and S5
and S6 hold LP and LN at VCML. CLAMP, AZ1 and AZ2 then fall in that order,
so that each switch's injection is amplified and stored by the stages after
it. OUT goes high when the input lies above the threshold.

The schematic is written by ``src/vitos/blocks/two_stage.py`` from the same
subcircuit writers as the cells, with pins VDD VSS IN VREF1 VREF2 VCML VBP
CLAMP CLAMP_B AZ1 AZ1_B AZ2 AZ2_B SELREF SELREF_B BIAS_EN BIAS_EN_B LATCH OUT
OUT_B. The chosen sizes are its defaults, attempt 2 below.

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn as
     - Size (um)
   * - A1 tail
     - 8 units of pfet_01v8, gate VBP, then ``switch_p_w1p00`` on BIAS_EN_B
     - w 2.0, l 1.0 each, 1 uA a unit
   * - A1 pair (CN, REF)
     - ``diffpair_p_w2p00_l0p40_f8_abba_d1``, well on its tail
     - w 2.0, l 0.4, 4 fingers a side
   * - A1 and A2 loads
     - ``diffpair_n_w0p42_l1p33_f2_abab_d1`` as diodes and
       ``diffpair_n_w0p42_l2p67_f2_abab_d1`` cross-coupled
     - W/L ratio of 0.5 between the two
   * - A2 tail
     - 6 units and its own gate switch
     - as A1's
   * - A2 pair (X, Y)
     - ``diffpair_p_w2p00_l0p30_f4_abba_d1``
     - w 2.0, l 0.3, 2 fingers a side
   * - C0
     - one cap_mim_m3_1
     - 4.85 x 4.85 (50 fF)
   * - C1 to C4
     - one cap_mim_m3_1 each, top plates on X, Y, LP and LN
     - 4.32 x 4.32 (40 fF)
   * - S0, S3, S4
     - ``switch_n_w0p42_hd``
     - w 0.42
   * - S1, S2
     - ``switch_n_w0p42``
     - w 0.42
   * - S5, S6
     - ``switch_p_w0p42_hd``
     - w 0.42
   * - E1, E2 (across PO and NO, P2 and N2)
     - ``switch_n_w0p42`` on BIAS_EN_B
     - w 0.42
   * - latch input pair
     - ``diffpair_n_w1p00_l1p00_f8_abba_d1``
     - 4 um2 a side
   * - latch cross-coupled pairs, tail, precharge, inverters
     - as in the one-stage block
     - w 1.0, l 0.5; two ``switch_n_w1p00``; four ``switch_p_w0p42``

The tails are gated at their drains, so the tail units' sources stay on VDD
and see the same source level as the column's reference unit. A switch in
the sources would drop a few mV, which units near weak inversion turn into a
large loss of current. While BIAS_EN is low, an NMOS switch across PO and NO
(E1) and another across P2 and N2 (E2), both ``switch_n_w0p42`` on
BIAS_EN_B, hold each stage's outputs together. Without them a cycle that
saturates the stages leaves its output split on the floating outputs through
the whole idle frame, and the recovery bench's second search ended at the
edge of its 1 mV window at all three corners (``--other-rows`` with
``Sizes(equalizer=None)``).

``--ibias`` is A1's tail current while BIAS_EN is high, in whole units of
1 uA, from 1u to 16u, and A2's tail is three quarters of it (at least one
unit). ``--cos`` is each of C1 to C4, from 20f to 50f. The defaults are 8u
and 40f, so the tails carry 8 and 6 uA. ``vitos block oos_comparator --ibias
1u --cos 50f`` therefore gives one unit to each stage and 50 fF storage
capacitors. Both options are stated in ``python3 -m vitos.bench.study
--help`` and refused outside their ranges, and the block command takes them
when the two-stage layout replaces the one-stage block.

Levels and timing
=================

The benches are rendered from ``src/vitos/bench/two_stage.toml`` by the same
templates as the one-stage decks (doc/benches.rst).

.. list-table::
   :header-rows: 1

   * - Level
     - Value
   * - VREF1 (CN, REF, X and Y in storage)
     - 0.25 V
   * - VCML (LP and LN in storage)
     - VDD - 0.6 V
   * - IN between steps
     - 0.5 V
   * - column reference
     - 1 uA into the 2.0/1.0 um unit of ``mirror_p_r1to4_w2p00_l1p00_cc``
   * - VBP
     - 1 pF for the column line and the other rows' tails
   * - load on OUT and on OUT_B
     - 2 fF

.. list-table::
   :header-rows: 1

   * - Time in a row cycle (ns)
     - Event
   * - 0
     - CLAMP, AZ1 and AZ2 high, SELREF low; the latch holds the last decision
   * - 60
     - VREF2 takes the cycle's threshold (S2 is off)
   * - 104
     - BIAS_EN high, LATCH low
   * - 114
     - CLAMP low
   * - 124
     - AZ1 low
   * - 132
     - AZ2 low
   * - 135
     - SELREF high, the comparison edge
   * - 142
     - LATCH high (ts = 7 ns)
   * - 145
     - BIAS_EN low
   * - 200
     - end of the cycle

The tails are on for 41 ns of the 200, so 14 uA while on is 2.9 uA over the
cycle. VCML sits 0.6 V under VDD because the latch pair then works at a
lower overdrive, which lowers the share of the cross-coupled devices in the
latch's offset:

.. include:: comparator_two_stage_latch.rst

The lower level brings the one-stage latch from 7.6 to 5.2 mV and the chosen
one from 6.1 to 5.6 mV. Alone, the two latches differ by less than a
40-sample sigma moves with its seeds, but in the block the larger pair gives
the lower offset at ff (the second table), which is why we kept it.

VBP comes from one reference unit, and the tails kick it when they turn on.
At tt it falls by 8.5 mV at the turn-on and recovers over more than the
window, so VDD draws 15.0 uA in the middle of the window against 14 uA of
nominal tail current (the last line of the function and recovery table
below). The figures below include that, and the datasheet will state the
reference.

The wiring budget
=================

The budget deck adds, inside the subcircuit, 8 fF from each of PO, NO, P2
and N2 to VSS, 4 fF from each of X, Y, LP and LN, 0.5 fF between PO and NO
and between P2 and N2, and 0.1 fF more on the A side of each pair (PO, X, P2
and LP). The A side is the one that hurts. With the 0.1 fF on side A the
nominal trip point moves furthest from the device-only one:

.. include:: comparator_two_stage_skew.rst

Five attempts
=============

Each attempt is a committed entry of ``ATTEMPTS`` in
``src/vitos/bench/two_stage_study.py``, and the command runs all five.

1. The first two-stage point, close to the starting sizes: the 80 ns
   window from 95 to 175 ns, 5 and 3 uA, 25 fF storage, the one-stage latch
   at VDD - 0.4 V, 2.0/0.4 um pairs, and loads of 0.5/1.0 and 0.42/2.0 um.
2. A second split: the window cut to 41 ns so that the tails carry 8 and 6 uA
   at the same supply current, 40 fF storage to raise both dividers, A1's
   pair doubled, A2's pair shorter for less input capacitance, loads long
   enough for a gain of about 5 at the higher current, and a latch pair of
   4 um2 a side at VDD - 0.6 V.
3. The best one-stage design with a gated tail, as a fair comparison: A1
   alone with all 14 uA, C1 and C2 of 40 fF straight onto the latch, the
   latch of attempt 2, and a cross-coupled W/L ratio of 0.92, close to the
   one-stage block's 0.875, with AZ1 at 132 ns.
4. Attempt 2 made smaller for the area row: A1's pair at two fingers a
   side, the latch pair at 2 um2 a side as in the one-stage block, and C1
   to C4 at 30 fF. It was added after the area estimate, to see how much
   area the devices themselves can give.
5. Attempt 4 with tail units of 1.0/0.5 um in place of 2.0/1.0 um, at the
   same W/L and a quarter of the area, and 9 and 7 uA in place of 8 and 6.
   At 9 and 7 uA it draws 3.64 uA at ff against attempt 4's 3.56 uA at 8
   and 6 uA, where the rule of about 0.2 uA per uA of tail (see Targets at
   the chosen point) would give about 4.0 uA. We take the difference to
   come from the smaller gate capacitance on VBP, which the tails' turn-on
   kicks less, but VBP has not been measured for attempt 5. It was added to
   cut the diffusion that the layout must hold (see Area below).

The study's tables follow. Each names the command that made it, and they are
referred to by their titles in the rest of this note.

.. include:: comparator_two_stage_tables.rst

The choice
==========

Attempt 1 never reaches 8 mV at tt or ss, and its gain at ts is 3 to 6.
At 5 and 3 uA its loads work near moderate inversion, which keeps each
stage's gain low, and 25 fF of storage against the wiring and the next input
gives low dividers. Its offset is 1.6 to 2.2 mV with a sample at 7.4 mV. Attempt 3 is as
fast as attempt 2 at tt and ff but 0.4 ns slower at ss, and its offset is
1.2 to 1.5 mV with samples out to 4.8 mV. Its one stage stores an offset
amplified by its high gain, and the strobe's charge reaches PO and NO
through C1 and C2, as in the one-stage block. We chose attempt 2. It is the only point
with the offset under 1 mV at every corner and every sample within 1.4 mV,
its supply current stays under 3.8 uA, and its decision time is the
shortest at ss.

Targets at the chosen point
===========================

.. list-table::
   :header-rows: 1

   * - Target on the budget deck
     - Attempt 2
     - Met
   * - decision_time 8 ns or less at ss_1v62_85C
     - 8.81 ns (limit 10 ns)
     - no
   * - offset sigma 0.5 mV or less at every corner
     - 0.55, 0.63 and 0.66 mV over 40 samples
     - no
   * - every sample within 6 mV
     - 1.37 mV at worst
     - yes
   * - supply current 3.8 uA or less at ff_1v98_m40C
     - 3.70 uA
     - yes
   * - area estimate 300 um2 or less
     - 660 um2, and at least 550 um2 in this row style
     - no

Decision time misses its target by 0.8 ns and keeps 1.2 ns to its limit.
The latch input reaches 8 mV 7.26 ns after the comparison edge at ss, so the
strobe at 7 ns comes just before it, and the strobe-to-output delay adds
1.55 ns. The two stages have gains of 4.9 and 4.7 at ss with time constants
of 3.5 and 3.9 ns, so the cascade's total gain of about 12 must reach 8 mV,
two thirds of its final value. A higher gain needs longer loads, which add their
own capacitance on PO and P2 as fast as they add gain, and a cross-coupled
ratio above 0.5 is not allowed. More current is the only lever left. Each
extra ns of the window costs about 0.07 uA of supply current and each extra
uA of tail about 0.2 uA, so the next step of ``--ibias`` (9 and 7 uA) would
take ff to about 4.1 uA, past the 4 uA limit.

The offset misses its 0.5 mV target by up to a third and lies well inside
the 2 mV limit. Almost all of it is the latch's own offset over the gain at
ts (the table of equation 4.12 below): 4.6 to 5.6 mV over a gain of 7.7 to
11.5. The latch can't grow much, because its input capacitance sets d2, and
a later strobe costs decision time. The same point with the one-stage latch
pair of 2 um2 a side decides in 8.51 ns at ss but has 0.87 mV of sigma at ff,
so we kept the larger pair. The mean
offset of 0.08 to 0.28 mV is common to every sample, so it moves the trip
point and not the sigma. Most of it is the 0.1 fF skew, as the table in the
wiring budget section shows.

The area estimate is more than twice the limit, and the layout can't
settle it by itself. The estimate and the least area below come from
``python3 -m vitos.bench.study --two-stage`` (``two_stage_area``), in the
area table of the study's tables. The rows are those of the one-stage
floorplan with A2's two rows added above A1's, 28.7 um wide and 23.0 um
high. A1's loads row sets the width: the loads of 1.33 and 2.67 um with a
dummy at each end take 20.4 um, and S0, S1, S2 and E1 sit beside them.
A1 has also been drawn on its own, as the preamp cell (``vitos cell
preamp``), which passes DRC and LVS in the primitives' sign-off (``signoff
run signoff/primitives.toml``). That run gives the drawn cells' areas here.
At the chosen sizes it measured 31.92 by 6.95 um, 221.7 um2, which is
three quarters of the limit for one stage. Its height lies within 1 % of
the estimate's four A1 rows, which ``tests/test_two_stage_area.py`` checks.
A2 is drawn in the same floorplan as the preamp2 cell (``vitos cell preamp
--stage 2``), which passed the same checks at 27.22 by 6.95 um, 189.04 um2,
and the latch with S5 and S6 as the latch cell (``vitos cell latch``) at
23.74 by 7.55 um, 179.1 um2. The three drawn parts came to 589.9 um2 before
the switches S0 to S4, the equalizers and the channels between them. Both
stage cells now follow the sizes that the two-stage floorplan draws, with
tail units of 1.0/0.5 um and a dummy at each end of the tail row, and the
primitives' sign-off gives them 204.88 um2 (29.50 by 6.95 um) and
179.18 um2.

The least area of this row style follows from the latch rows. Both are drawn
in mirror image about the latch's tail switch, so neither can be split
without adding a row, and the stack keeps its height. With every other row
narrowed to the wider latch row, which takes folded loads and short tail
units that the layout has not shown yet, the cell still needs 23.0 um of
height. ``two_stage_area.least`` gives this bound: 550 um2 for attempt 2
(23.87 by 23.03 um) and 431 um2 for attempt 4 (18.71 by 23.03 um). For the
one-stage block the same bound gives 291.6 um2 against the 297.2 um2 it
has as laid out, so the bound sits about 2 % under a real layout. Putting
A1 and A2 side by side does not help. It saves one PMOS row, one loads row
and two channels, 7.5 um of height, but the rows become 42 um wide.

Attempt 4 shows what the devices can give. Halving the A1 pair and the
latch pair and taking 30 fF of storage lowers the bound by 119 um2, and the
rows still hold on the budget deck (decision time 9.22 ns at ss, supply
3.56 uA at ff). The offset sigma, however, reaches 0.98 mV at ff. The goal
on total noise, the root sum of squares of the temporal noise and the offset
sigma, allows 1.0 mV, so attempt 4 would leave about 0.2 mV for temporal
noise against the 0.5 mV budget. Attempt 2 keeps 0.75 mV for it.

Neither attempt comes within 40 % of 300 um2 in the row style that fitted
the one-stage block. An earlier version of this note let the area row give
way. It can't. The specification's list of open items names decision time,
the offset rows, the noise rows and two faults as rows that may stay open
while the redesign is under way, but not area, and ``signoff lock``
refuses a pending row that the list does not allow. The one-stage block
meets area today, so a two-stage block over 300 um2 would turn its OPEN
sign-off into a failing one. The two-stage block therefore replaces the
one-stage block only once a layout of it fits 300 um2. Decision time and
the offset rows may stay open meanwhile, as that list allows, but no row's
limit is relaxed for the two-stage block.

Area
====

The drawn parts show how much denser a two-stage layout must be. The
one-stage block holds 49.9 um2 of diffusion in its 297.2 um2, or 5.95 um2
of cell for each um2 of diffusion, after five floorplans and with its
taps, rings, channels and capacitor room included. The next table, from
``python3 -m vitos.bench.study --two-stage --density``, gives the diffusion
of each attempt's A1, A2 and latch as the part generators draw them, and the
cell that it needs at the one-stage block's density. It measures the
one-stage block's figures from its layout the same way:

.. include:: comparator_two_stage_density.rst

Attempt 5 carries the least, 76.5 um2, half as much again as the whole
one-stage block, before the switches S0 to S4 and the two equalizers. At
the one-stage block's density it needs 456 um2. To fit 300 um2 its layout
must hold each um2 of diffusion in 3.92 um2 of cell, about a third denser
than the one-stage block. The latch alone carries 25.0 um2, half of the
one-stage block's diffusion, and each stage's loads stay 0.42 um wide and
1.33 or 2.67 um long, because the cross-coupled ratio is held to 0.5 and a
gain of about 5 at 4 uA a side needs that little gm in the diodes.

On the budget deck attempt 5 holds every row in the study's tables:
decision time 8.95 ns at ss, supply current 3.64 uA at ff, offset sigma
0.62 to 1.12 mV and no sample
beyond 3.01 mV. Its sigma of 1.12 mV at ff, however, is already over the
1.0 mV goal on total noise before any temporal noise is added, so attempt 2
stays the chosen point for the schematic benches.

The dense floorplan that the fourth reading of the design review asks for
(R33 to R37) takes the chosen attempt's pairs and 40 fF storage with
attempt 5's tail units. It puts one p ring around each stage and one around
the latch, draws the loads without dummies of their own, places each pair's
well beside NMOS rows rather than beside a VDD well, and keeps the
capacitors over the devices but clear of the latch's A, B, P and Q. It is
not built yet and belongs to the layout work of the two-stage block.

A first flat layout
===================

To see how far the extracted block is from the budget deck, A1, A2 and the
latch were first drawn as cells and assembled flat, with two rows of
switches between them and the five capacitors over the parts. The code of
that assembly never reached main, so none of its figures in this section
can be rerun. They come from one-off runs outside CI, in which it passed
signoff's DRC, LVS (114 devices, 20 pins) and extraction at 31.9 by 31.5 um,
1003.9 um2, and from the parasitics and the study's benches on that
extracted netlist. Its switch rows took about 9 um of the height, and A2's
axis sat 4.7 um left of A1's, so X and Y, and LP and LN, were not mirror
images.

Extraction put 13.6 fF on PO and 12.5 fF on NO against 8 fF, 13.6 and
11.1 fF on P2 and N2, 5.7 and 4.2 fF on X and Y, and 5.8 and 6.5 fF on LP
and LN against 4 fF. PO and NO coupled by 3.3 fF against 0.5 fF, and A1 drawn
alone then had 2.2 fF of that and 8.1 fF on PO. Since then the preamp cell
has been balanced and its output drains shortened, and alone it now has
7.0 fF on PO, 0.05 fF less on NO, and 1.65 fF between them, from the
extraction in ``signoff run signoff/primitives.toml``. The capacitors'
bottom plates over the parts and the tracks of the switch rows added most of
the rest.

On that extracted netlist the chosen attempt decided in 12.5 ns at ss
against its 10 ns limit, because the gain at ts fell from 7.7 to 5.4 with
the extra wiring on the stage outputs. The offset stayed inside its limits,
1.02 mV of sigma and 2.93 mV at worst, and the supply current rose to
3.98 uA at ff, just under 4 uA. The rise has not been traced, and the charge
of the extra wiring in every cycle is the first suspect. A floorplan
therefore has to bring PO, NO, P2 and N2 down to their budget before
anything else. The stage cells' own output wiring must shrink first, since
A1 alone is at the budget, and the switches and capacitors must be placed
inside the parts' rows rather than in rows of their own.

Floorplan attempts
------------------

The first recorded attempt is floorplan attempt 1 (commit 780829e), which
``vitos block oos_comparator_two_stage --attempt 1`` draws again. It keeps
the drawn cells as they are, at the chosen attempt's sizes. A1 (the preamp
cell), a row of the NMOS switches S0 to S4 with the equalizers E1 and E2, A2
(preamp2) and the latch are stacked with their VSS rails on one line. The
five MIM capacitors stand in a column to their right, C0 at the bottom, then
C1 and C2 side by side, then C3 and C4 side by side, with a VSS metal5
shield over C1 to C4. The nets between the parts are wired on a grid of
metal3 and metal4 at 0.7 um pitch. It passes signoff's drc, lvs (114
devices, 20 ports) and pex at 1409.3 um2. Its extracted wiring, from
``python3 -m vitos.bench.parasitics --two-stage``, put 12.7 to 15.8 fF on
each stage output against 8 fF, and the two sides of each pair differed by
1.2 to 2.0 fF against 0.1 fF. On that netlist the cascade never reached
8 mV at ss within the measured cycle, the gain at ts fell from 7.7 to 4.4,
the latch's strobe-to-output delay at ts grew from 1.54 to 2.31 ns at ss,
and the mean offset moved to about -2 mV at every corner.

Attempts 2 to 5 put C1 to C4 over the stages, removed the switch row into
the stages' rows, took design attempt 5's tail units and added a dummy at
each end of both tail rows, and they brought the area down to 697.5 um2.
doc/comparator_layout.rst, section "Floorplan attempts", gives each
attempt's area, what sets its box, its wiring and its benches. The next
table, from ``python3 -m vitos.bench.study --two-stage --extracted`` after
``make two-stage-extract``, is the current one, attempt 5, on its extracted
netlist and on the budget deck at the same sizes:

.. include:: comparator_two_stage_extracted.rst

On attempt 5 the cascade again never reaches 8 mV at tt or ss, with a gain
at ts of 5.1 and 4.1, and the decision at ff takes 9.26 ns. The stage
outputs carry 11.2 to 12.7 fF, and most of that lies inside the stage cells'
own channels. The strobe-to-output delay at ss is 2.35 ns. The offset
sigma, 0.91 to 1.63 mV, is within its row but over what the total-noise
goal leaves, and the mean offset is within 0.2 mV of zero. The budget deck at
these sizes already decides later than at the chosen sizes (9.60 against
8.81 ns at ss) and draws 0.3 uA less, because the short tail units carry
less current at 8 uA.

Operating points, gain and switches
===================================

The study holds CN, X, Y, LP and LN at their stored levels through 1 GOhm,
with LATCH low and BIAS_EN high. An AC source on VREF2 gives the gains and
poles, and a 1 mV step on VREF2 gives the step's t8 on the same point. The
cascade form is the response of two single poles with the measured gains
and time constants, G1 d1 G2 d2 (1 - (tau1 e^(-t/tau1) - tau2 e^(-t/tau2)) /
(tau1 - tau2)). It is the second method for t8, and
``tests/test_two_stage.py`` holds the decision bench's t8 at ss within 0.75
to 1.33 of it (7.26 against 8.32 ns in the study's tables).

Every device keeps at least 122 mV of saturation margin, the tail units at
ss -40 C being the least, at the three corners, at both crossings and at
1.5 V. The NMOS switches at VREF1 stay under 3 kOhm everywhere. S5 and S6 at
VCML are the slowest, 87.7 kOhm at ss -40 C, a time constant of 4.8 ns with
C3 and the latch input, against the 28 ns from the tails' turn-on to AZ2.
The stored output offsets at 3 sigma are 100 to 126 mV, a fifth of each
stage's linear range.

The storage gaps are the weak point of the short window. CLAMP to AZ1 is
10 ns and AZ1 to AZ2 8 ns, about one to two of each stage's storage time
constants, so part of the turn-on and of S0's and S3's injection is left
unstored, and a longer window costs supply current as above. What is left
is much the same in every sample. The offset's sigma follows the latch's term
over the gain at ts at tt and ss, and the nominal trip point without the
wiring is -0.04 to 0.04 mV.

The terms of equation 4.12 use a Monte Carlo of the latch alone on seeds 1
to 40 (``latch_deck``, LP and LN from sources at VCML) and the step that S5
and S6 leave on LP - LN when they open onto C3 / d2 (``injection_deck``), each
over the decision bench's gain at ts. The latch term alone explains the
offset at tt and ss. At ff the bench gives 0.66 mV against 0.49 mV, and the
rest, 0.44 mV, is what storage leaves and the strobe's kickback. Over the
40 seeds the bench's sigma is 0.90, 1.04 and 1.34 times the sum of the two
terms at tt, ss and ff. ``tests/test_two_stage.py`` makes the same
comparison at tt on seeds 1 to 12 to keep CI short, within 0.75 to 1.33:
the latch alone drew 6.49 mV there and the budget came to 0.708 mV against
0.649 mV from the offset bench, a ratio of 0.92.

The halved tail
===============

The planted fault halves every tail unit. The last line of the tables gives
the cascade form at ss with 4 and 3 units: t8 of 25.7 ns and a decision time
of about 27.2 ns against the 10 ns limit, so the fault should be caught by a
wide margin on the extracted block.

Supply current
==============

The supply bench gives 3.44 to 3.70 uA. By hand, the tails' 13.8 uA at the
held point over 42 ns is 2.89 uA, and VDD times the charge of the latch
nodes that a decision swings (P, Q, A, OUT with its load and LT, from the
device capacitances at the reset point with overlaps and junctions) is
0.17 uA, of which the junctions are 0.03 uA. That leaves 0.5 uA at tt, about
99 fC a cycle, which the hand count does not explain. The VBP kick above
accounts for about half of it, and we have not traced the rest.
``test_supply_against_charge_per_cycle`` in ``tests/test_two_stage.py``
compares the two within 0.9 to 1.1 and is a listed miss at 1.16.

Function and recovery
=====================

.. include:: comparator_two_stage_rows.rst

No pattern cycle decides wrongly at any corner, and one idle frame after a
cycle that stepped IN by 200 mV the trip point moves by 0.016 mV, half a
step of the second search, against the 0.5 mV of the recovery row.

The one-stage design
====================

The signed-off block is the one-stage design of the previous study: one
preamplifier with a gain of 17 to 36 (cross-coupled loads at a ratio of
0.875) and output offset storage straight into the latch, with its tail
always on at 3.0 uA. On the schematic it decided in 9.59 ns at ss and missed
both offset rows (4.21 mV sigma at ff, samples to 13.2 mV), from the study's
sign-off run on the schematic and ``python3 -m vitos.bench.study`` at
523ae82 (doc/comparator_study_tables.rst, doc/comparator_tradeoff.rst,
doc/comparator_step_check.rst and doc/comparator_local_gain.rst keep those
tables). Laid out and extracted (the sign-off run at 126a17e,
doc/comparator_layout.rst), it decided in 31.3 ns at ss and had 2.75 mV of
offset sigma with samples to 9.41 mV, because the wiring doubled the
comparison node and its 305 mV of stored output offset left the loads'
linear range (design review R19 to R21).

Cost
====

With three attempts ``python3 -m vitos.bench.study --two-stage`` took
about 18 minutes on 8 cores, almost all of it the 240 offset samples of the
attempts on the budget deck and of attempt 2 without wiring. With attempt 4
added it took 49 minutes with ``--workers 4``, while layout checks shared
the machine.
