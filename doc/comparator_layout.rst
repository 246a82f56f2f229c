=================
Comparator layout
=================

``vitos block oos_comparator`` writes the schematic and the layout together.
The layout is drawn by ``src/vitos/blocks/oos_layout.py``, which places the
block's devices in four rows, wires them on metal2 tracks that run between
the rows and over them, puts the three MIM capacitors over the devices and
writes one flat Magic cell. Every device finger is its own instance, as in
the schematic, and the fingers of one island share their source and drain
diffusions. The block
passes Magic's full DRC, the KLayout deck and LVS against its schematic with
pins and device sizes, and it is extracted for every bench. It meets the
area row at 297.2 um2; it does not yet meet the decision-time or offset rows,
for the reasons given below.

The latch, its storage pair and the loads are drawn in mirror image about
one vertical axis, the A side of each pair on the left and the B side on the
right, and so are the tracks that serve them. The latch turns any difference
between the capacitance on A and on B into an offset, and at a gain of 3 at
the strobe 1 fF of difference moved the input-referred trip point by about
10 mV, so this symmetry matters more than anything else in the layout.

Floorplan
=========

The rows run bottom to top as in the table. Rows 1 and 3 have their gate
contacts below the diffusions, and rows 2 and 4 above, so rows 1 and 2 send
their sources and drains into one channel, and so do rows 3 and 4. The
figures are for the signed-off block (3.0 uA, 25 fF), with the axis at
x = 10.62 um. The cell is 19.6 um wide and 15.2 um high.

.. list-table::
   :header-rows: 1
   :widths: 6 12 52 30

   * - Row
     - y (um)
     - Devices
     - Taps
   * - 1
     - 0.1 to 3.8
     - The tail's six units (gate VBP) on the left; the input pair, ABBA
       with a dummy outside each A finger, on the right in a well of its own
     - An n ring on VDD around the tail, an n ring on TAIL around the pair,
       1.27 um of well spacing between them
   * - 2
     - 4.3 to 6.5
     - The loads about the axis: the cross-coupled pair outside the diodes,
       each pair with its dummies at the row's ends, PO drains on the left
       and NO on the right; S0 on the left of them, S1 and S2 on the right
     - A p ring on VSS around the loads; over each group of switches a p
       strip that runs into the ring's tap
   * - 3
     - 7.6 to 10.0
     - From the left: the OUT inverter's NMOS, a dummy, then one island with
       the A side's cross-coupled NMOS (two 1 um fingers, gate B, drain A)
       outside the latch pair's two A fingers (gate X, drain P), the two
       sharing their P diffusions; the latch's tail switch (four 1 um
       fingers) on the axis; then the same in mirror image for the B side
     - A p strip on VSS under the row
   * - 4
     - 10.2 to 12.6
     - From the left: the OUT inverter's PMOS, the precharge switches of P
       and A, the A side of the cross-coupled PMOS pair (two 1 um fingers)
       with its dummy, S3 and S4 on the axis, then the B side in mirror
       image
     - An n strip on VDD over the row, in one well

Each channel is routed by a left-edge channel router on a track pitch of
0.42 um. A pin from below must reach its track before a pin from above at the
same x comes down to its own, and these vertical constraints set the order of
the tracks. Channels 2 to 4 are planned for their left half only and then
mirrored, each net on the right taking the track of its partner on the left
(PO and NO, X and Y, P and Q, A and B, OUT and OUT_B). A cross-coupled net has
pins on both sides, so in channels 2 and 3 each side of it has a track of its
own. In channel 4, A and B change tracks at the axis, A on metal3 and B on
metal4, so that each runs half its length on each of the two top tracks. An
empty track lies between them and the mirrored tracks below, and the strobe,
the clocks and the latch's own nets are kept off the tracks beside X, Y, PO,
NO, A and B. The gates of S0, S1 and S2, which have no mirror image, take
tracks in channel 2 around the mirrored ones but never beside one where their
spans overlap. In channel 1, which is not mirrored, the references, CN, REF
and TAIL are kept off the tracks beside PO and NO, so that each of the two
has only the other beside it.

A channel is not a strip of its own between two rows. Its tracks run over
the rows on both sides wherever every pin that lands on a track reaches it on
its own metal1 (a source or drain column reaches anywhere across its
diffusion) and metal1 of different nets stays 0.14 um apart; the rows then
sit as close as those pins allow, and never closer than the well and tap
rules: 0.32 um between the input pair's well and the loads' ring, 0.2 um
between the two latch rows and 0.5 um elsewhere (``draw.fit``). The first
channel runs under row 1's ring, where the gate contacts of the tail and the
input pair reach it. Inside the rings the strap net's columns run straight
on to the ring, with no strap along the row, which brings each ring within
0.28 um of its diffusions on that side; in the tap-strip rows each strap is
tied on li down the island's end, merged with its end column. Rows 2 to 4
stay on the axis; row 1 may move right by up to 1 um to the place where its
two channels need the fewest tracks, which it does at 1, 1.5 and 4 uA. Nets
that have tracks in two channels cross the row between them on metal3
risers, placed in mirror pairs, with the one strobe riser on the axis
itself.

C1 (X over PO) and C2 (Y over NO) are single 3.39 um units over rows 3 and
4, one on each side of the axis and far enough from it that the vias of A
and B's change-over stay 1.34 um from them. Each bottom plate reaches down
on metal3 to its own side's track in channel 2, and each top plate runs on
metal4 to a pad beside the axis, which lands on the X or Y track in channels
2 and 3. Each
capacitor has a metal5 shield on VSS of its own, 1 um larger all round, and
the two are joined along their lower edge. They keep off the axis, where B
crosses A on metal4 in channel 4: with one shield over both, B had 0.31 fF
more capacitance than A in an extraction probe, and 0.18 fF with the shield
cut back from the axis. A metal5 bar takes the shields to the right edge
and down to a via stack onto the VSS rail beside row 1, right of the input
pair's ring, where no track or riser passes; a bar of the same size on the
left mirrors the upper part of it as far as the cell reaches. C0 is a
4.85 um unit over the tail, with its bottom plate as the pin IN and its top
plate on CN in channel 1. The supply rails, 0.3 um wide, run on metal1 over
the left (VDD) and right (VSS) ends of the rings and strips. Pins are
labelled on their tracks in the top cell, and so are X, Y, CN, PO and NO, for
the benches and the planted faults.

``--ibias`` takes 1u to 4u as before, which changes the tail's finger count.
``--cos`` now takes 20f to 30f, because a larger storage unit reached the
channel over the latch in the second floorplan below and failed DRC and LVS
at 36 and 40 fF. The block at 1 uA and 4 uA with 20 fF and 30 fF is built by
``make block`` and passes the drawn checks in the comparator's sign-off.
Every other accepted pair of values was checked once: all 77 blocks (seven
tail currents times eleven storage values), built with ``vitos block`` into a
scratch project and listed there as cells of one configuration, passed
``signoff run --only drc,lvs,pex`` and the layout check with the floorplan of
this landing, at 297.2 to 320.7 um2. CI does not repeat that run.

Parasitics
==========

The table below is read from the extracted netlist of the full
``signoff run signoff/oos_comparator.toml`` at 126a17e, whose layout the later
commits of this landing leave byte for byte as it was. Wiring counts every
extracted capacitance to a net, the substrate included. CO and d use the schematic
study's values at tt (doc/comparator_study.rst), with the wiring added to
PO and to CX.

.. include:: comparator_parasitics.rst

CO still doubles, and the divider at X falls from 0.85 to about 0.7. The
tracks of PO and NO run the length of the loads row side by side in channel
1, which is not mirrored, since the input pair's common centroid puts PO in
its middle and NO at its ends; 3.7 fF of the wiring on each is the coupling
between the two, which the differential signal sees twice. PO carries 0.1 fF
more wiring than NO.

After extraction
================

From the same sign-off run at 126a17e, against the schematic's figures from
the landing before the layout. The figures for the earlier floorplans under
Attempts come from their own sign-off runs.

======================  ====================  ========================  ======
Row                     Schematic             Extracted                 Limit
======================  ====================  ========================  ======
offset_sigma            2.68 to 4.21 mV       2.66 to 2.75 mV           2 mV
offset_every_sample     13.2 mV               9.41 mV (11 of 120 out)   6 mV
supply_current          3.34 uA (ff)          3.60 uA (ff)              4 uA
decision_time           9.59 ns (ss)          31.3 ns (ss)              10 ns
function                0 errors              0 errors                  0
recovery                0.047 mV              0.047 mV                  0.5 mV
area                    none                  297.2 um2                 300 um2
======================  ====================  ========================  ======

The mean offset of the 40 samples is 2.4 mV at tt, 2.0 mV at ss and 2.3 mV
at ff. Extraction gives A 0.17 fF less than B (11.30 against 11.47 fF), which
at about 10 mV a fF accounts for most of it. The decision bench reads X - Y
reaching 8 mV after 23.6 ns at tt, 29.3 ns at ss and 16.4 ns at ff, with a
gain at ts of 2.8 to 4.2, against 7.7 ns and 8.3 at ss on the schematic. Both
follow from CO and d above, and design review R20 records them.

Attempts
========

Five floorplans have been drawn, each clean in DRC and LVS. The fifth meets
the area row; no row is recorded as out of reach.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Floorplan
     - Area (um2)
     - Wiring on PO, X (fF)
     - Mean offset at tt (mV)
     - Outcome
   * - Latch NMOS at the bottom, input pair at the top, full-height risers
       for 13 nets, capacitors in a column at the right edge
     - 625
     - 17.4, 11.5
     - not run
     - X - Y reached 8 mV after 40 ns
   * - Rows facing in pairs, storage pair over the latch, rails over the
       taps, routing not mirrored
     - 517.5
     - 12.7, 7.6
     - 11.0 over 40 samples
     - A and B differed by 1.2 fF; 108 of 120 samples beyond 6 mV
   * - Mirrored about the axis, channels between the rows, S0 to S2 in one
       island beside the loads
     - 589.5
     - 12.2, 5.9
     - 2.1 over 40 samples
     - A and B within 0.15 fF; 7 of 120 samples beyond 6 mV; X - Y reached
       8 mV after 29.5 ns at ss
   * - Tracks over the rows, straps tied straight to their rings, S0 and
       S1/S2 on both sides of the loads, a 0.42 um track pitch
     - 372.1
     - 11.0, 5.3
     - 1.7 over 40 samples
     - 12 of 120 samples beyond 6 mV, the sigma at ff up from 2.95 to
       3.77 mV; X - Y reached 8 mV after 25.6 ns at ss
   * - The present one: the latch's W=2 devices as 1 um fingers, N3 and N4
       in one island with the latch pair, ties against the end columns, the
       first channel under row 1's ring, rings without straps, narrower
       rails, split shields
     - 297.2
     - 11.7, 5.5
     - 2.4 over 40 samples
     - area met; 11 of 120 samples beyond 6 mV; X - Y reached 8 mV after
       29.3 ns at ss

The area row is met in the fifth floorplan, which is 19.6 um wide and 15.2 um
high. Four things took it from 372 to 297 um2: the latch's rows lost 1 um of
height each when their devices of w 2.0 became two fingers of w 1.0, with N3
and N4 sharing the latch pair's drain diffusions so that the NMOS row grew by
no more than its ties gave back; the ties moved from gaps past each island to
its own end column; the first channel and the rings' strap sides shrank into
the rows; and the rails and strip ends narrowed. The price is in the
decision time: X - Y now takes 29.3 ns at ss to reach 8 mV, against 25.6 ns
in the fourth floorplan, with the wiring on PO up from 11.0 to 11.7 fF and the
coupling between PO and NO, which the differential signal sees twice, up
from 3.5 to 3.7 fF.

Floorplan attempts
==================

The two-stage comparator replaces the block above once one of its
floorplans fits the area row. Each attempt is drawn on main, so its figures
can be made again from a clean clone. ``make two-stage`` writes the current
attempt (``vitos block oos_comparator_two_stage``, drawn by
``src/vitos/blocks/two_stage_layout.py``), and ``vitos block
oos_comparator_two_stage --attempt N`` draws an earlier one again at the
design study's values. CI runs ``signoff run
signoff/oos_comparator_two_stage.toml --only drc,lvs,pex`` on the current
one and prints its area. ``make two-stage-extract`` writes the netlist that
signoff extracts from whichever attempt was drawn last, and the commands
named under the tables below read that netlist.

A first flat assembly of the drawn stages and latch, at 1003.9 um2, was
measured before these targets existed. Its code never reached main, so it
has no row here, and doc/comparator_study.rst keeps its figures as a
one-off.

Every attempt passes signoff's drc, lvs and pex. The areas are those that
signoff prints for the cell drawn at the commit named.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 10 40

   * - Attempt
     - Commit
     - Floorplan
     - Area (um2)
     - What sets its box
   * - 1
     - 780829e
     - The preamp, a row of S0 to S4, E1 and E2, preamp2 and the latch
       stacked with their VSS rails on one line; C0 to C4 in a column to
       their right, C1 to C4 under one VSS metal5 shield; the nets between
       the parts on a 0.7 um grid of metal3 and metal4
     - 1409.3
     - The width, 50.6 um, is A1's 31.8 um, 6.0 um of wiring and the left
       tabs of the bottom plates (each past capm.11), 10.2 um for two
       capacitors of 4.32 um side by side and 2.5 um for the right tabs.
       The height, 27.9 um, is the four parts with 1 um between them.
       Every group keeps the ring that its cell draws, and the capacitors
       sit beside the devices, not over them.
   * - 2
     - 71f2581
     - Attempt 1 with C1 and C2 over A1 and C3 and C4 over A2. Each bottom
       plate reaches across to its stage's output riser, clear of the
       riser's via2s (capm.8), so the stage output needs no wire of its own
       to its plate. Each pair stands as high as the landings on the part
       above allow, and C0 sits in the room left of the switch row.
     - 917.7
     - The width, 32.2 um, is A1's tail and pair row: eight tail units of
       2.0/1.0 um with the bias gate in a VDD ring (12.2 um), the two wells
       1.27 um apart, and the pair in its own ring. The height, 28.6 um, is
       the four parts (6.95, 3.11, 6.95 and 7.51 um) with 1 um between
       them and 1 um of wiring under A1.
   * - 3
     - 71f2581
     - Attempt 2 with the tail units of design attempt 5 (1.0/0.5 um), the
       parts 0.6 um apart and the grid held inside their outline
     - 750.1
     - The width, 28.2 um, is still A1's tail and pair row, with the tail
       group down to 8.2 um. The height, 26.7 um, is the same four parts
       with 0.6 um between them.
   * - 4
     - 33d81b7
     - The switch row is gone. S0, S1 and S2 stand left of A1's loads and
       E1 right of them, S3, S4 and E2 right of A2's loads, each group on a
       tap strip that runs into the loads' ring. C0 moves left of the
       latch.
     - 701.3
     - The height falls to 23.0 um, three parts and two gaps. The width
       grows to 30.6 um, because the loads row of each stage is 20.4 um
       in its ring, centred on its pair, and now carries the switches
       beside it: A2's row with S3, S4 and E2 reaches 30.3 um.
   * - 5
     - 9f8cc83
     - E1 and E2 move into the pairs' rows, where the tails leave room, S3
       and S4 stay right of A2's loads, and the parts stand 0.3 um apart.
       C0 is a capm 3.15 um wide and 7.43 um high in the room left of the
       latch. Each tail row gains a dummy unit at both ends, which the
       plan asks for and attempts 1 to 4 lack.
     - 697.5
     - The width, 30.4 um, is A2's loads row: the tail dummies move A2's
       pair, and with it the loads' axis, 1.5 um to the right, and S3 and
       S4 follow the loads. The height, 22.9 um, is A1 (7.24 um), A2 (7.23
       um) and the latch (7.51 um).

Four attempts after the first halved the area, and the fifth is still 2.3
times the area row. The parts set the box, not the gaps between them.
A1's rows are 29.4 um long and A2's 30.4 um, and each holds two rings and
an n-well per row, with 1.27 um between the tail's well and the pair's
(nwell.2a). The three parts together are 22.0 um high, so even with no
space between them a box of their width is 669 um2. ``python3 -m
vitos.blocks.two_stage_area`` on the written GDS gives attempt 5 94.3 um2 of
diffusion, switches included, at 7.40 um2 of box for each um2 of it, where
the one-stage block holds 49.9 um2 at 5.95. To fit 300 um2 the same
diffusion would have to sit at 3.18 um2 of box per um2, almost twice as
densely as in the one-stage block. At these sizes the area row is out of
reach, and we record it as unmet with these five attempts, as the plan
allows, so that the next review decides which block is signed off.

The latch is the one part that still misses the plan's rules: it stands
between tap strips, not inside a closed ring, so the layout check fails on
it (``make check-layout-two-stage``), and ``check-layout`` leaves the
floorplan out. A ring around each of its rows needs the ring's gap and tap
on every side, which widens the latch into the room where C0 now stands.

Wiring
------

The extracted wiring of each node beside its budget comes from
``python3 -m vitos.bench.parasitics --two-stage`` on each attempt's
extraction. For the current attempt:

.. include:: comparator_two_stage_wiring.rst

The same command gave these for every attempt, each extracted with ``make
two-stage-extract``: attempt 1 at its own commit, attempt 2 at 71f2581, and
attempts 3 to 5 drawn with ``--attempt N`` at 9f8cc83, where attempts 3 and
4 draw the same cells as at their own commits. The benches below ran on the
same netlists.

.. list-table::
   :header-rows: 1

   * - Attempt
     - PO, NO (fF)
     - P2, N2 (fF)
     - X, Y (fF)
     - LP, LN (fF)
     - PO to NO, P2 to N2 (fF)
     - A, B (fF)
   * - 1
     - 14.56, 15.81
     - 12.69, 14.67
     - 6.26, 7.89
     - 7.74, 8.91
     - 3.01, 2.36
     - 10.20, 10.37
   * - 2
     - 13.42, 14.30
     - 11.20, 15.58
     - 5.98, 7.78
     - 7.32, 6.58
     - 2.86, 2.32
     - 10.11, 10.27
   * - 3
     - 13.57, 14.47
     - 11.49, 17.85
     - 5.76, 7.38
     - 7.86, 7.96
     - 2.86, 2.73
     - 10.40, 10.55
   * - 4
     - 13.58, 13.22
     - 13.32, 13.03
     - 10.04, 9.01
     - 8.44, 7.37
     - 2.78, 2.39
     - 10.31, 10.37
   * - 5
     - 12.74, 12.08
     - 11.22, 11.16
     - 10.26, 8.13
     - 7.96, 8.39
     - 3.06, 2.45
     - 10.55, 10.53
   * - budget
     - 8 each
     - 8 each
     - 4 each
     - 4 each
     - 0.5 each
     - not set yet

Putting the plates on the risers took only about 1 fF off PO and NO. Most
of each stage output's wiring lies inside the stage itself: 5 to 7 fF of
it is to VSS, mostly the shield track that runs beside the output in both
of the stage's channels, and 2.4 to 3.1 fF is between the two outputs,
where the pair's drains and the cross-coupled loads face each other. The
stage outputs came down to 11.2 to 12.7 fF only in attempt 5, where the
equalizers sit in the pairs' rows and no output runs to a switch row. X and
Y rose in attempts 4 and 5, because S3 and S4 now sit at the far end of A2's loads row and the
top plates of C1 and C2 are wired to them and to A2's inputs. No attempt
comes within the budget, and the stage cells' channels, not the assembly,
set the outputs' load.

Benches on the extracted netlists
---------------------------------

The benches on each attempt's extracted netlist come from ``python3 -m
vitos.bench.study --two-stage --extracted`` with the chosen design attempt's
values at the sizes that the floorplan draws (``--floorplan N`` for an
earlier one, ``--no-budget-deck`` to leave out the budget deck beside it).
The full table of the current attempt, with t8, the gain at ts and the
budget deck, is in doc/comparator_study.rst. A decision time of 1000 ns
means that the latch input never reached 8 mV in the measured cycle.
Offsets are over seeds 1 to 40.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - Decision time (ns)
     - Strobe to output (ns)
     - Offset sigma (mV)
     - Worst sample (mV)
     - Supply current (uA)
   * - 1
     - tt
     - 11.62
     - 1.47
     - 0.89
     - 4.10
     - 3.83
   * - 1
     - ss_1v62_85C
     - 1000
     - 2.31
     - 1.26
     - 4.80
     - 3.68
   * - 1
     - ff_1v98_m40C
     - 8.76
     - 1.05
     - 0.77
     - 3.79
     - 3.99
   * - 2
     - tt
     - 10.37
     - 1.48
     - 0.93
     - 3.24
     - 3.82
   * - 2
     - ss_1v62_85C
     - 1000
     - 2.31
     - 1.26
     - 4.57
     - 3.68
   * - 2
     - ff_1v98_m40C
     - 8.05
     - 1.05
     - 0.76
     - 2.62
     - 3.98
   * - 3
     - tt
     - 1000
     - 1.49
     - 0.72
     - 4.02
     - 3.58
   * - 3
     - ss_1v62_85C
     - 1000
     - 2.34
     - 0.98
     - 4.88
     - 3.45
   * - 3
     - ff_1v98_m40C
     - 9.30
     - 1.06
     - 0.64
     - 3.01
     - 3.69
   * - 4
     - tt
     - 1000
     - 1.48
     - 1.13
     - 4.49
     - 3.54
   * - 4
     - ss_1v62_85C
     - 1000
     - 2.32
     - 1.49
     - 4.80
     - 3.42
   * - 4
     - ff_1v98_m40C
     - 9.36
     - 1.06
     - 0.90
     - 3.63
     - 3.65
   * - 5
     - tt
     - 1000
     - 1.50
     - 1.21
     - 2.38
     - 3.52
   * - 5
     - ss_1v62_85C
     - 1000
     - 2.35
     - 1.63
     - 3.16
     - 3.41
   * - 5
     - ff_1v98_m40C
     - 9.26
     - 1.07
     - 0.91
     - 2.46
     - 3.62
   * - limit
     -
     - 10
     - 1.8 at ss (budget)
     - 2
     - 6
     - 4

No attempt meets decision time. The stage outputs stay 3 to 10 fF over
their budget in every attempt, so the gain at ts falls from 6.9 on the
budget deck to 4.1 at ss on attempt 5, and the latch input never reaches
8 mV at tt or ss. Attempts 3 to 5 are slower than attempt 2 at tt as well,
and draw about 0.3 uA less at every corner, because they take design
attempt 5's tail units of 1.0/0.5 um at the chosen 8 uA. On the budget deck
at attempt 5's sizes (these tail units, their dummies and the narrow C0) the
decision takes 9.60 ns at ss against 8.81 ns at the chosen sizes, and the
supply current is 3.38 uA at ff against 3.70 uA, so the short units carry
less current than the column reference sets. Design attempt 5 paired
them with 9 and 7 uA, and a next attempt would take that one more unit in
each stage, which the supply current now has room for.

The offset stays within its rows on every attempt, but its sigma doubles
from the budget deck (0.56 to 0.69 mV on attempt 5's sizes) to 0.91 to
1.63 mV, over the 0.87 mV of fixed-pattern noise that the total-noise goal
leaves. That follows the gain at ts, which divides the latch's offset. The
mean offset is -1.2 to -2.8 mV in attempts 1 to 3, where N2 carries 2 to
6 fF more wiring than P2, about +2 mV in attempt 4 and 0.0 to 0.2 mV in
attempt 5, where P2 and N2 agree within 0.06 fF.

The supply current on the extracted netlist rises by about 0.28 uA over
the budget deck at ff (3.98 against 3.70 uA on attempt 2). The budget deck
adds no wiring to the latch, and on attempt 2 the extraction puts 10.1 fF
on A, 3.0 fF on P and on Q and 1.1 fF on OUT. A decision swings one of A
and B, both of P and Q and one output through the supply once in each
200 ns cycle, which at 1.98 V takes 17.2 fF x 1.98 V x 5 MHz = 0.17 uA. The
latch's wiring therefore accounts for about 60 % of the rise, and the rest
is not traced.
