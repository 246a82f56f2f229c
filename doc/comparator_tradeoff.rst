Made by ``python3 -m vitos.bench.study --tradeoff``.

.. list-table::
   :header-rows: 1

   * - tail (uA)
     - t8 at ss_1v62_85C (ns)
     - tdec_ns at ss_1v62_85C
     - iavg_ua at ff_1v98_m40C
   * - 2
     - 11.12
     - 12.77
     - 2.35
   * - 2.5
     - 9.01
     - 10.63
     - 2.84
   * - 3
     - 7.67
     - 9.59
     - 3.34
   * - 3.5
     - 6.73
     - 9.56
     - 3.83
   * - 4
     - 6.05
     - 9.54
     - 4.32
