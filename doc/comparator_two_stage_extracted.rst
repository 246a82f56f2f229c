Made by ``python3 -m vitos.bench.study --two-stage --extracted /tmp/probe/flat_extracted.spice``. Attempt 2 on that netlist and on the budget deck; offsets over 40 samples (seeds 1 to 40).

.. list-table::
   :header-rows: 1

   * - netlist
     - corner
     - tdec_ns
     - t8 (ns)
     - gain at ts
     - iavg_ua
     - offset sigma (mV)
     - worst sample (mV)
     - mean (mV)
   * - extracted
     - tt
     - 9.71
     - 8.21
     - 6.7
     - 3.82
     - 0.75
     - 2.23
     - 0.78
   * - extracted
     - ss_1v62_85C
     - 12.48
     - 9.96
     - 5.4
     - 3.67
     - 1.02
     - 2.93
     - 0.85
   * - extracted
     - ff_1v98_m40C
     - 8.06
     - 6.35
     - 8.9
     - 3.98
     - 0.67
     - 1.91
     - 0.68
   * - budget deck
     - tt
     - 8.06
     - 6.13
     - 9.2
     - 3.56
     - 0.55
     - 1.29
     - 0.22
   * - budget deck
     - ss_1v62_85C
     - 8.81
     - 7.26
     - 7.7
     - 3.44
     - 0.63
     - 1.37
     - 0.28
   * - budget deck
     - ff_1v98_m40C
     - 7.81
     - 4.87
     - 11.5
     - 3.70
     - 0.66
     - 1.29
     - 0.08
