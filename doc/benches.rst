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

Second methods
==============

``tests/test_benches.py`` checks each figure by hand against the kit's own
parameters, and states each formula in its test. The bare switch's
simulated pedestal must lie within 0.6 to 1.6 times the channel-charge and
overlap estimate, and the half-dummy cell must leave less than a quarter of
it. The on-resistance must lie within 0.6 to 1.6 times the square law, once
the BSIM4 mobility degradation and contact resistance are included; the
kit's u0 alone gives about a quarter of the simulated value.

The Pelgrom estimate from ``sw_mm_vth0_sky130_fd_pr__nfet_01v8`` is 4.75 mV
for the pair. The signoff run gives 5.15 mV, but forty copies of the bench in
one deck with seed 1 give 7.35 mV. That difference has not been explained
yet, so the test accepts up to 1.8 times the estimate.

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
     - 1.14 mV at ss_1v62_85C (0.48 to 1.14 mV over the corners)
     - at most 1.5 mV
   * - switch_ron
     - 3.62 kOhm at ss_1v62_85C
     - at most 10 kOhm
   * - diffpair_sigma
     - 8.28 mV at tt, 40 samples
     - at most 8.5 mV

The pedestal rose from 0.13 mV on the schematic to 1.6 mV in the first
layout, because the wiring coupled CLK to HOLD about 95 aF and CLK_B to HOLD
only 43 aF. Moving the HOLD rail and the gate rail further from the devices
brought CLK to HOLD down to 78 aF and the worst pedestal to 1.14 mV. The
remaining imbalance is still the largest part of the pedestal.

The pair's sigma after extraction (8.28 mV over 40 samples) is well above the
schematic figure (5.15 mV) and close to the limit. A 300-sample run at tt on
the extracted netlist (``signoff sim signoff/primitives.toml diffpair --corner
tt --samples 300``) gave 7.39 mV, with offsets from -20.0 to 20.0 mV, so the
40-sample figure is partly sampling spread. The 300-sample figure is still
above the 6.5 mV that the design review's probe found for one instance per
finger and above the 4.75 mV Pelgrom estimate, and we have not found why.
