Made by ``python3 -m vitos.bench.study --step-check``.

.. list-table::
   :header-rows: 1

   * - corner
     - sample
     - offset_mv at 0.2n
     - offset_mv at 0.05n
     - difference
   * - tt
     - nominal
     - 1.445
     - 1.445
     - 0.000
   * - tt
     - 3
     - -1.133
     - -1.211
     - 0.078
   * - tt
     - 7
     - 2.383
     - 2.461
     - -0.078
   * - ss_1v62_85C
     - nominal
     - 0.586
     - 0.664
     - -0.078
   * - ss_1v62_85C
     - 3
     - -0.977
     - -0.977
     - 0.000
   * - ss_1v62_85C
     - 7
     - 1.523
     - 1.523
     - 0.000
   * - ff_1v98_m40C
     - nominal
     - 2.852
     - 2.930
     - -0.078
   * - ff_1v98_m40C
     - 3
     - -0.430
     - -0.586
     - 0.156
   * - ff_1v98_m40C
     - 7
     - 4.805
     - 4.648
     - 0.156
