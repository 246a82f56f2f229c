Made by ``python3 -m vitos.bench.study --two-stage --extracted``, reading build/extracted/oos_comparator_two_stage.spice. Attempt 2 on that netlist and on the budget deck; offsets over 40 samples (seeds 1 to 40).

.. list-table::
   :header-rows: 1

   * - netlist
     - corner
     - tdec_ns
     - t8 (ns)
     - strobe to output (ns)
     - gain at ts
     - iavg_ua
     - offset sigma (mV)
     - worst sample (mV)
     - mean (mV)
   * - extracted
     - tt
     - 11.62
     - 10.12
     - 1.47
     - 5.5
     - 3.83
     - 0.89
     - 4.10
     - -2.29
   * - extracted
     - ss_1v62_85C
     - 1000.00
     - 1000.00
     - 2.31
     - 4.4
     - 3.68
     - 1.26
     - 4.80
     - -1.94
   * - extracted
     - ff_1v98_m40C
     - 8.76
     - 7.72
     - 1.05
     - 7.3
     - 3.99
     - 0.77
     - 3.79
     - -2.23
   * - budget deck
     - tt
     - 8.06
     - 6.13
     - 1.06
     - 9.2
     - 3.56
     - 0.55
     - 1.29
     - 0.22
   * - budget deck
     - ss_1v62_85C
     - 8.81
     - 7.26
     - 1.54
     - 7.7
     - 3.44
     - 0.63
     - 1.37
     - 0.28
   * - budget deck
     - ff_1v98_m40C
     - 7.81
     - 4.87
     - 0.81
     - 11.5
     - 3.70
     - 0.66
     - 1.29
     - 0.08
