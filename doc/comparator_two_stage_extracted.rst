Made by ``python3 -m vitos.bench.study --two-stage --extracted``, reading build/extracted/oos_comparator_two_stage.spice on floorplan attempt 5 (``vitos block oos_comparator_two_stage --attempt 5``, then ``make two-stage-extract``). Design attempt 2 with tail_unit (1.0, 0.5), coupling_width 3.15, tail_dummies True, as the floorplan draws it, on that netlist and on the budget deck; offsets over 40 samples (seeds 1 to 40).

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
     - 1000.00
     - 1000.00
     - 1.50
     - 5.1
     - 3.52
     - 1.21
     - 2.38
     - 0.02
   * - extracted
     - ss_1v62_85C
     - 1000.00
     - 1000.00
     - 2.35
     - 4.1
     - 3.41
     - 1.63
     - 3.16
     - 0.20
   * - extracted
     - ff_1v98_m40C
     - 9.26
     - 8.20
     - 1.07
     - 6.8
     - 3.62
     - 0.91
     - 2.46
     - 0.01
   * - budget deck
     - tt
     - 8.06
     - 6.82
     - 1.06
     - 8.2
     - 3.28
     - 0.56
     - 2.07
     - 0.75
   * - budget deck
     - ss_1v62_85C
     - 9.60
     - 8.05
     - 1.55
     - 6.9
     - 3.19
     - 0.69
     - 2.15
     - 0.88
   * - budget deck
     - ff_1v98_m40C
     - 7.81
     - 5.43
     - 0.81
     - 10.3
     - 3.38
     - 0.58
     - 1.91
     - 0.66
