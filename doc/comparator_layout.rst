=================
Comparator layout
=================

``vitos block oos_comparator`` writes the schematic and the layout together.
The layout is drawn by ``src/vitos/blocks/oos_layout.py``, which places the
block's devices in four rows, wires them through metal2 channels between the
rows, puts the three MIM capacitors over the devices and writes one flat
Magic cell. Every device finger is its own instance, as in the schematic, and
the fingers of one island share their source and drain diffusions. The block
passes Magic's full DRC, the KLayout deck and LVS against its schematic with
pins and device sizes, and it is extracted for every bench. It does not yet
meet the area, decision-time or offset rows, for the reasons given below.

Floorplan
=========

The rows run bottom to top as in the table. Rows 1 and 3 have their gate
contacts below the diffusions, and rows 2 and 4 above, so rows 1 and 2 send
their sources and drains into one channel, and so do rows 3 and 4. The
figures are for the signed-off block (3.0 uA, 25 fF), as built by the
landing that added this document.

.. list-table::
   :header-rows: 1
   :widths: 6 12 52 30

   * - Row
     - y (um)
     - Devices
     - Taps
   * - 1
     - 1.1 to 5.4
     - The tail's six units (gate VBP) on the left; the input pair with a
       dummy outside each A finger and both B fingers in the middle, in a
       well of its own
     - An n ring on VDD around the tail, an n ring on TAIL around the pair,
       1.27 um of well spacing between them
   * - 2
     - 7.9 to 10.6
     - The diode and cross-coupled loads, each pair with its dummies at the
       row's ends and its PO drains on the left, NO on the right; S0, S1 and
       S2 in one island beside them
     - A p ring on VSS around the loads, a p strip over the switches
   * - 3
     - 13.1 to 16.6
     - The latch's input pair (ABBA with a dummy island at each end), the
       cross-coupled NMOS, the tail switch and the n inverters
     - A p strip on VSS under the row
   * - 4
     - 19.6 to 23.1
     - S3 and S4 with their half dummies, the cross-coupled PMOS pair with
       its dummies, the precharge switches and the p inverters
     - An n strip on VDD over the row, in one well

The channels hold these nets. A net with tracks in two channels crosses the
row between them on a metal3 riser.

========  ==============================================================
Channel   Nets
========  ==============================================================
0         VBP, CN, REF (gates of row 1)
1         TAIL, PO, NO, CN, REF, VREF1, VREF2
2         PO, NO, X, Y, A, B, LATCH, CLAMP, CLAMP_B, SELREF, SELREF_B
3         P, Q, A, B, X, Y, LT, OUT, OUT_B, VCML
4         AZ, AZ_B, A, B, LATCH (gates of row 4)
========  ==============================================================

Each channel is routed by a left-edge channel router. A pin from below must
reach its track before a pin from above at the same x comes down to its own,
and these vertical constraints set the order of the tracks. Each row is
moved right by up to 1 um to the place where its channel below needs the
fewest tracks. The router takes 2, 5, 5, 6 and 3 tracks in the five
channels.

C1 (X over PO) and C2 (Y over NO) are single 3.39 um units over the latch
row. Each bottom plate reaches down on metal3 to its track in channel 2, and
each top plate runs on metal4 to a column of pads between the two
capacitors, which land on the X or Y track in channels 2 and 3. Metal5 on
VSS covers both capacitors with 1 um to spare and reaches the VSS rail on
the right through a via stack. C0 is a 4.85 um unit over the tail, with its
bottom plate as the pin IN and its top plate on CN in channel 1. The supply
rails run on metal1 over the left (VDD) and right (VSS) ends of the rings
and strips. Pins are labelled on their tracks in the top cell, and so are X,
Y, CN, PO and NO, for the benches and the planted faults.

``--ibias`` takes 1u to 4u as before, which changes the tail's finger count.
``--cos`` now takes 20f to 30f. A larger storage unit reaches over the latch
row into channel 3, where the pads of X and Y sit, and such a layout failed
DRC and LVS at 36 and 40 fF. The block at 1 uA and 4 uA with 20 fF and
30 fF is built by ``make block`` and passes the drawn checks in the
comparator's sign-off.

Parasitics
==========

The table below is read from the extracted netlist of the last full
``signoff run signoff/oos_comparator.toml``. Wiring counts every extracted
capacitance to a net, the substrate included. CO and d use the schematic
study's values at tt (doc/comparator_study.rst), with the wiring added to
PO and to CX.

.. include:: comparator_parasitics.rst

CO more than doubles, and the divider at X falls from 0.85 to 0.67. The
tracks of PO and NO run the length of the loads row in two channels, and
the couplings around X and Y are not mirror symmetric (X to PO 1.43 fF,
Y to NO 0.79 fF; X to VCML 1.03 fF, Y to VCML 0.75 fF).

After extraction
================

From the same sign-off run, against the schematic's figures from the
previous landing.

======================  ====================  ========================  ======
Row                     Schematic             Extracted                 Limit
======================  ====================  ========================  ======
offset_sigma            2.68 to 4.21 mV       2.72 to 3.31 mV           2 mV
offset_every_sample     13.2 mV               19.0 mV (108 of 120 out)  6 mV
supply_current          3.34 uA (ff)          3.62 uA (ff)              4 uA
decision_time           9.59 ns (ss)          never (1000 ns)           10 ns
function                0 errors              0 errors                  0
recovery                0.047 mV              0.016 mV                  0.5 mV
area                    none                  517.5 um2                 300 um2
======================  ====================  ========================  ======

The mean offset of the 40 samples is 11.0 mV at tt, 8.7 mV at ss and
9.7 mV at ff. The decision bench reads X - Y reaching 8 mV after 27 ns at
tt, 33 ns at ss and 20 ns at ff, with a gain at ts of only 2.5 to 3.7, and a
strobe at that crossing with 1 mV of overdrive does not give the right
decision, so it prints its never value. Design review R20 records both
findings.

Attempts
========

The first layout placed the latch's NMOS at the bottom and the input pair
at the top, with full-height metal3 risers for 13 nets and the capacitors in
a column at the right edge. It was clean in DRC and LVS at 625 um2, with
17 fF of wiring on PO and 11.5 fF on X, and X - Y reached 8 mV after 40 ns.
The second, described above, faces the rows in pairs, so that only short
risers cross one row each, puts the storage pair over the latch, and lays
the rails over the taps: 517.5 um2, 12.7 fF on PO and 7.6 fF on X. Neither
is recorded as out of reach. The rows take 14.0 um of the 24.8 um height and
the channels 10.7 um. The loads row with its ring is 14.6 um wide, and the
tail and pair rings with their well spacing 18.6 um, so a third floorplan
needs both fewer channel tracks (metal3 tracks beside the metal2 ones, or
more nets joined on li inside the islands) and a mirror-symmetric
preamplifier around a short PO and NO.
