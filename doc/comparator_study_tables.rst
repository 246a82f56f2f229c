Made by ``python3 -m vitos.bench.study``.

Levels in the comparison phase (V) and the tail current (uA):

.. list-table::
   :header-rows: 1

   * - condition
     - CN
     - REF
     - TAIL
     - PO
     - NO
     - X
     - VDD current
   * - tt
     - 0.249
     - 0.250
     - 1.198
     - 0.679
     - 0.702
     - 1.402
     - 2.97
   * - ss_1v62_85C
     - 0.249
     - 0.250
     - 1.108
     - 0.682
     - 0.704
     - 1.222
     - 2.96
   * - ff_1v98_m40C
     - 0.249
     - 0.250
     - 1.304
     - 0.680
     - 0.712
     - 1.582
     - 2.97
   * - ss_1v62_m40C
     - 0.249
     - 0.250
     - 1.342
     - 0.731
     - 0.770
     - 1.222
     - 2.91
   * - ff_1v62_85C
     - 0.249
     - 0.250
     - 1.066
     - 0.622
     - 0.644
     - 1.222
     - 3.01
   * - tt_1v5
     - 0.249
     - 0.250
     - 1.197
     - 0.678
     - 0.701
     - 1.102
     - 2.92

Small signal from REF (H0 = d G at X - Y, G at PO - NO, tau of the X - Y pole), the input pair's gm1 and gm/Id a side, and t8 = -tau ln(1 - 8 / H0) for a 1 mV step:

.. list-table::
   :header-rows: 1

   * - condition
     - G
     - d G
     - d
     - tau (ns)
     - gm1 (uS)
     - gm/Id (1/V)
     - CO (fF)
     - t8 (ns)
     - 8 CO / (d gm1) (ns)
   * - tt
     - 20.3
     - 17.2
     - 0.85
     - 9.24
     - 23.5
     - 15.9
     - 10.7
     - 5.79
     - 4.30
   * - ss_1v62_85C
     - 18.5
     - 15.6
     - 0.85
     - 9.73
     - 20.3
     - 13.8
     - 10.7
     - 6.97
     - 4.98
   * - ff_1v98_m40C
     - 27.5
     - 23.3
     - 0.85
     - 10.22
     - 29.2
     - 19.8
     - 10.9
     - 4.29
     - 3.50
   * - ss_1v62_m40C
     - 33.0
     - 27.9
     - 0.85
     - 12.63
     - 28.4
     - 19.7
     - 10.9
     - 4.27
     - 3.62
   * - ff_1v62_85C
     - 19.3
     - 16.1
     - 0.84
     - 10.23
     - 20.5
     - 13.9
     - 10.9
     - 7.01
     - 5.07
   * - tt_1v5
     - 20.2
     - 17.1
     - 0.84
     - 9.44
     - 23.2
     - 16.0
     - 10.8
     - 5.96
     - 4.42

Switch on-resistance at its level (kOhm) and time constant with the capacitance it charges (S0: 55 fF, S3 and S4: 30 fF):

.. list-table::
   :header-rows: 1

   * - condition
     - S0 at VREF1
     - S1, S2 at VREF1
     - S3, S4 at VCML
     - S0 tau (ns)
     - S3 tau (ns)
   * - tt
     - 1.42
     - 1.42
     - 6.85
     - 0.08
     - 0.21
   * - ss_1v62_85C
     - 2.59
     - 2.59
     - 10.90
     - 0.14
     - 0.33
   * - ff_1v98_m40C
     - 0.88
     - 0.88
     - 4.74
     - 0.05
     - 0.14
   * - ss_1v62_m40C
     - 1.89
     - 1.89
     - 15.63
     - 0.10
     - 0.47
   * - ff_1v62_85C
     - 1.54
     - 1.54
     - 6.68
     - 0.08
     - 0.20
   * - tt_1v5
     - 2.04
     - 2.04
     - 12.79
     - 0.11
     - 0.38

Range of PO - NO (mV) with REF swept 100 mV either side of VREF1:

.. list-table::
   :header-rows: 1

   * - condition
     - least
     - greatest
   * - tt
     - -759
     - 757
   * - ss_1v62_85C
     - -750
     - 748
   * - ff_1v98_m40C
     - -773
     - 772
   * - ss_1v62_m40C
     - -828
     - 827
   * - ff_1v62_85C
     - -695
     - 693
   * - tt_1v5
     - -757
     - 756

Stored output offset PO - NO at tt over 40 samples: sigma 304.7 mV, largest 613.7 mV, 3 sigma 914.0 mV.
