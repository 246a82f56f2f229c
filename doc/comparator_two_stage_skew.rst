Made by ``python3 -m vitos.bench.study --two-stage --skew-check``. Nominal trip point (mV) of attempt 2:

.. list-table::
   :header-rows: 1

   * - wiring
     - tt
     - ss_1v62_85C
     - ff_1v98_m40C
   * - side A
     - 0.352
     - 0.508
     - 0.273
   * - side B
     - 0.117
     - 0.195
     - -0.039
   * - no wiring
     - 0.039
     - 0.039
     - -0.039
