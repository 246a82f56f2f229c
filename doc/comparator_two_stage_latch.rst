Made by ``python3 -m vitos.bench.study --two-stage --latch-check``. The latch alone at tt, LP and LN from sources, over 40 samples:

.. list-table::
   :header-rows: 1

   * - latch
     - VCML
     - sigma (mV)
     - mean (mV)
   * - one-stage sizes
     - vdd - 0.4
     - 7.61
     - -0.24
   * - one-stage sizes
     - vdd - 0.6
     - 5.21
     - 0.28
   * - attempt 2
     - vdd - 0.4
     - 6.10
     - 0.53
   * - attempt 2
     - vdd - 0.6
     - 5.62
     - 0.47

Attempt 2 with the one-stage latch pair (2 um2 a side) on the budget deck:

.. list-table::
   :header-rows: 1

   * - corner
     - tdec_ns
     - t8 (ns)
     - gain at ts
     - iavg_ua
     - offset sigma (mV)
     - worst sample (mV)
   * - tt
     - 8.06
     - 5.60
     - 10.1
     - 3.44
     - 0.49
     - 1.21
   * - ss_1v62_85C
     - 8.51
     - 6.62
     - 8.5
     - 3.35
     - 0.56
     - 1.21
   * - ff_1v98_m40C
     - 7.81
     - 4.48
     - 12.6
     - 3.56
     - 0.87
     - 1.68
