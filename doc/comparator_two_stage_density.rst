Made by ``python3 -m vitos.bench.study --two-stage --density``. Drawn diffusion and cell box of each part (um2), and the box that the parts' diffusion needs at the one-stage block's 5.95 um2 of box per um2 of diffusion (297.2 um2 holding 49.9 um2). Switches S0 to S4 and the equalizers are left out.

.. list-table::
   :header-rows: 1

   * - attempt
     - A1
     - A2
     - latch
     - diffusion
     - box at that density
     - box per diffusion for 300 um2
   * - 1
     - 31.7 (169.2)
     - 26.6 (151.0)
     - 25.0 (140.2)
     - 83.3
     - 496
     - 3.60
   * - 2
     - 47.4 (221.7)
     - 34.9 (189.0)
     - 30.1 (179.1)
     - 112.4
     - 669
     - 2.67
   * - 4
     - 40.7 (208.0)
     - 34.9 (189.0)
     - 25.0 (140.2)
     - 100.6
     - 599
     - 2.98
   * - 5
     - 26.9 (185.7)
     - 24.7 (173.7)
     - 25.0 (140.2)
     - 76.5
     - 456
     - 3.92
