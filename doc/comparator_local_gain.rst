Made by ``python3 -m vitos.bench.study --local-gain``.

.. list-table::
   :header-rows: 1

   * - sample at tt
     - trip point (mV)
     - gain at ts
     - trip point times gain (mV)
   * - 1
     - -1.37
     - -1.36
     - 1.9
   * - 2
     - 4.02
     - 9.50
     - 38.2
   * - 3
     - -1.13
     - 17.79
     - -20.2
   * - 4
     - -0.04
     - 7.39
     - -0.3
   * - 5
     - -2.38
     - 18.27
     - -43.5
   * - 6
     - -1.76
     - 21.51
     - -37.8
   * - 7
     - 2.38
     - 15.25
     - 36.3
   * - 8
     - -3.95
     - 2.38
     - -9.4
   * - 9
     - 0.12
     - 17.04
     - 2.0
   * - 10
     - -0.98
     - 8.59
     - -8.4
   * - 11
     - -1.91
     - 13.13
     - -25.1
   * - 12
     - -1.99
     - -0.33
     - 0.7
   * - 13
     - 3.63
     - 19.69
     - 71.5
   * - 14
     - -1.29
     - 3.76
     - -4.8
   * - 15
     - 0.43
     - 17.45
     - 7.5
   * - 16
     - 3.32
     - 10.67
     - 35.4
   * - 17
     - -3.24
     - -7.24
     - 23.5
   * - 18
     - 3.71
     - 18.03
     - 66.9
   * - 19
     - -3.95
     - 14.00
     - -55.2
   * - 20
     - 4.34
     - 15.73
     - 68.2
