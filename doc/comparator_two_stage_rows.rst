Made by ``python3 -m vitos.bench.study --two-stage --other-rows``. Attempt 2 on the budget deck:

.. list-table::
   :header-rows: 1

   * - corner
     - wrong decisions
     - cycles
     - trip point (mV)
     - after saturation (mV)
     - shift_mv
   * - tt
     - 0
     - 10
     - 0.352
     - 0.367
     - 0.016
   * - ss_1v62_85C
     - 0
     - 10
     - 0.586
     - 0.570
     - 0.016
   * - ff_1v98_m40C
     - 0
     - 10
     - 0.195
     - 0.211
     - 0.016

At tt, VBP sits at 725.1 mV before the tails turn on and falls by 8.5 mV, and VDD draws 14.97 uA averaged from 6 to 36 ns after BIAS_EN rises, in the supply deck's measured cycle.
