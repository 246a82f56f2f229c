Made by ``python3 -m vitos.bench.study --two-stage``. Figures on the budget deck, device-only ones in brackets; offsets over 40 samples (seeds 1 to 40).

.. list-table::
   :header-rows: 1

   * - attempt
     - corner
     - tdec_ns
     - t8 (ns)
     - gain at ts
     - iavg_ua
     - offset sigma (mV)
     - worst sample (mV)
     - mean (mV)
   * - 1
     - tt
     - 1000.00 (21.33)
     - 1000.00 (20.22)
     - 4.1 (7.1)
     - 3.68 (3.66)
     - 1.56
     - 5.43
     - 0.61
   * - 1
     - ss_1v62_85C
     - 1000.00 (1000.00)
     - 1000.00 (1000.00)
     - 3.1 (5.4)
     - 3.61 (3.59)
     - 2.16
     - 7.38
     - 0.96
   * - 1
     - ff_1v98_m40C
     - 14.27 (8.84)
     - 13.51 (5.28)
     - 5.9 (10.1)
     - 3.77 (3.77)
     - 2.01
     - 5.20
     - 0.28
   * - 2
     - tt
     - 8.06 (8.21)
     - 6.13 (3.64)
     - 9.2 (14.6)
     - 3.56 (3.56)
     - 0.55 (0.47)
     - 1.29 (1.13)
     - 0.22
   * - 2
     - ss_1v62_85C
     - 8.81 (8.79)
     - 7.26 (4.30)
     - 7.7 (12.9)
     - 3.44 (3.45)
     - 0.63 (0.45)
     - 1.37 (0.98)
     - 0.28
   * - 2
     - ff_1v98_m40C
     - 7.81 (7.89)
     - 4.87 (2.96)
     - 11.5 (17.0)
     - 3.70 (3.71)
     - 0.66 (0.59)
     - 1.29 (1.37)
     - 0.08
   * - 3
     - tt
     - 8.05 (8.16)
     - 5.42 (3.13)
     - 9.5 (13.1)
     - 3.54 (3.54)
     - 1.35
     - 4.02
     - 1.30
   * - 3
     - ss_1v62_85C
     - 9.20 (8.68)
     - 7.69 (4.27)
     - 7.6 (10.2)
     - 3.42 (3.42)
     - 1.20
     - 3.24
     - 0.70
   * - 3
     - ff_1v98_m40C
     - 7.81 (7.86)
     - 4.24 (2.49)
     - 11.4 (15.4)
     - 3.69 (3.68)
     - 1.52
     - 4.80
     - 1.95
   * - 4
     - tt
     - 8.07 (8.17)
     - 6.55 (3.53)
     - 8.5 (14.0)
     - 3.44 (3.44)
     - 0.61
     - 1.37
     - 0.32
   * - 4
     - ss_1v62_85C
     - 9.22 (8.72)
     - 7.68 (4.11)
     - 7.3 (12.8)
     - 3.35 (3.35)
     - 0.62
     - 1.68
     - 0.43
   * - 4
     - ff_1v98_m40C
     - 7.81 (7.87)
     - 5.24 (2.91)
     - 10.3 (15.9)
     - 3.56 (3.56)
     - 0.98
     - 2.46
     - 0.11
   * - 5
     - tt
     - 8.07 (8.17)
     - 6.39 (3.47)
     - 8.7 (14.3)
     - 3.57 (3.57)
     - 0.62
     - 1.76
     - 0.60
   * - 5
     - ss_1v62_85C
     - 8.95 (8.71)
     - 7.42 (4.01)
     - 7.6 (13.1)
     - 3.50 (3.50)
     - 0.69
     - 1.99
     - 0.75
   * - 5
     - ff_1v98_m40C
     - 7.81 (7.87)
     - 5.19 (2.89)
     - 10.4 (16.0)
     - 3.64 (3.64)
     - 1.12
     - 3.01
     - 0.71

Area estimate from the one-stage floorplan's rules, and the least area with every row narrowed to the widest latch row (um2):

.. list-table::
   :header-rows: 1

   * - attempt
     - what changed
     - tails (units)
     - area
     - least area
   * - 1
     - the first two-stage point: 80 ns window, 5 and 3 uA, 25 fF, the one-stage latch
     - (5, 3)
     - 572
     - 434 (18.71 x 23.19)
   * - 2
     - 41 ns window, 8 and 6 uA, 40 fF, wider A1 pair, latch pair of 4 um2 a side at VDD - 0.6 V
     - (8, 6)
     - 660
     - 550 (23.87 x 23.03)
   * - 3
     - one stage with the gated tail, cross-coupled W/L ratio 0.92, 14 uA in A1
     - 14
     - 532
     - 371 (23.87 x 15.53)
   * - 4
     - attempt 2 for area: A1 pair of two fingers a side, latch pair of 2 um2 a side, 30 fF
     - (8, 6)
     - 660
     - 431 (18.71 x 23.03)
   * - 5
     - attempt 4 with tail units of 1.0/0.5 um and 9 and 7 uA
     - (9, 7)
     - 660
     - 431 (18.71 x 23.03)

Rows of attempt 2, bottom to top, each at the widest row's width:

.. list-table::
   :header-rows: 1

   * - row
     - content
     - own width (um)
     - height (um)
     - area (um2)
   * - bottom channel
     - gates of A1 and its tail
     - 28.68
     - 0.600
     - 17.2
   * - A1 tail and pair
     - 8 tail units; tail and gate switch 12.18 in a VDD ring, pair 9.55
     - 26.56
     - 3.760
     - 107.8
   * - A1 channel
     - sources and drains of A1 and S0 to S2
     - 28.68
     - 0.465
     - 13.3
   * - A1 loads
     - S0, A1 loads, S1, S2 and E1; loads 20.38 in a VSS ring
     - 28.68
     - 2.180
     - 62.5
   * - A1 to A2 channel
     - gates of A1 loads and of A2
     - 28.68
     - 1.100
     - 31.5
   * - A2 tail and pair
     - 6 tail units; tail and gate switch 9.60 in a VDD ring, pair 5.31
     - 19.74
     - 3.760
     - 107.8
   * - A2 channel
     - sources and drains of A2, S3 and S4
     - 28.68
     - 0.465
     - 13.3
   * - A2 loads
     - S3, A2 loads, S4 and E2; loads 20.38 in a VSS ring
     - 28.14
     - 2.180
     - 62.5
   * - latch input channel
     - gates of the loads, the switches and the latch
     - 28.68
     - 1.100
     - 31.5
   * - latch NMOS
     - inverters, dummies, latch pair with N3 and N4, tail switch
     - 23.87
     - 2.400
     - 68.8
   * - latch channel
     - sources and drains of both latch rows
     - 28.68
     - 0.200
     - 5.7
   * - latch PMOS
     - inverters, precharge, cross-coupled PMOS, S5 and S6
     - 17.75
     - 2.400
     - 68.8
   * - top channel
     - LATCH, AZ2, the change-over of A and B
     - 28.68
     - 2.420
     - 69.4
   * - C0
     - 50 fF, 4.85 um over A1 tail and pair, fits
     - 6.89
     - 0.000
     - 0.0
   * - C1 C2
     - 2 x 40 fF, 4.32 um over A2 tail and pair, fits
     - 19.30
     - 0.000
     - 0.0
   * - C3 C4
     - 2 x 40 fF, 4.32 um over latch PMOS, fits
     - 19.30
     - 0.000
     - 0.0

Saturation margin, the magnitude of VDS less that of VDSAT (mV), of attempt 2 at the held comparison point:

.. list-table::
   :header-rows: 1

   * - device
     - tt
     - ss_1v62_85C
     - ff_1v98_m40C
     - ss_1v62_m40C
     - ff_1v62_85C
     - tt_1v5
   * - 1cross_a1
     - 575
     - 551
     - 610
     - 662
     - 498
     - 574
   * - 1cross_b1
     - 586
     - 562
     - 621
     - 673
     - 508
     - 585
   * - 1diode_a1
     - 586
     - 556
     - 625
     - 667
     - 515
     - 586
   * - 1diode_b1
     - 588
     - 557
     - 627
     - 668
     - 516
     - 587
   * - 1pair_a1
     - 288
     - 161
     - 424
     - 394
     - 201
     - 290
   * - 1pair_a2
     - 288
     - 161
     - 424
     - 394
     - 201
     - 290
   * - 1pair_a3
     - 288
     - 161
     - 424
     - 394
     - 201
     - 290
   * - 1pair_a4
     - 288
     - 161
     - 424
     - 394
     - 201
     - 290
   * - 1pair_b1
     - 294
     - 167
     - 431
     - 401
     - 207
     - 296
   * - 1pair_b2
     - 294
     - 167
     - 431
     - 401
     - 207
     - 296
   * - 1pair_b3
     - 294
     - 167
     - 431
     - 401
     - 207
     - 296
   * - 1pair_b4
     - 294
     - 167
     - 431
     - 401
     - 207
     - 296
   * - 2cross_a1
     - 572
     - 548
     - 608
     - 659
     - 496
     - 572
   * - 2cross_b1
     - 572
     - 548
     - 608
     - 659
     - 496
     - 572
   * - 2diode_a1
     - 580
     - 550
     - 618
     - 660
     - 509
     - 579
   * - 2diode_b1
     - 580
     - 550
     - 618
     - 660
     - 509
     - 579
   * - 2pair_a1
     - 298
     - 182
     - 423
     - 407
     - 205
     - 299
   * - 2pair_a2
     - 298
     - 182
     - 423
     - 407
     - 205
     - 299
   * - 2pair_b1
     - 298
     - 182
     - 423
     - 407
     - 205
     - 299
   * - 2pair_b2
     - 298
     - 182
     - 423
     - 407
     - 205
     - 299
   * - t1_1
     - 424
     - 307
     - 527
     - 122
     - 364
     - 129
   * - t2_1
     - 454
     - 334
     - 561
     - 146
     - 399
     - 158

Levels (V), tail currents and gm a side:

.. list-table::
   :header-rows: 1

   * - condition
     - TAIL1
     - PO
     - TAIL2
     - P2
     - LP
     - A1 (uA, uS)
     - A2 (uA, uS)
   * - tt
     - 1.217
     - 0.831
     - 1.193
     - 0.796
     - 1.202
     - 3.96, 60.8
     - 2.95, 43.7
   * - ss_1v62_85C
     - 1.131
     - 0.859
     - 1.113
     - 0.817
     - 1.022
     - 3.94, 52.4
     - 2.94, 37.7
   * - ff_1v98_m40C
     - 1.319
     - 0.811
     - 1.290
     - 0.783
     - 1.382
     - 3.97, 75.2
     - 2.95, 53.7
   * - ss_1v62_m40C
     - 1.358
     - 0.877
     - 1.339
     - 0.846
     - 1.022
     - 3.86, 72.3
     - 2.88, 51.8
   * - ff_1v62_85C
     - 1.089
     - 0.780
     - 1.059
     - 0.743
     - 1.022
     - 3.96, 53.2
     - 2.95, 38.3
   * - tt_1v5
     - 1.216
     - 0.828
     - 1.192
     - 0.793
     - 0.902
     - 3.88, 59.7
     - 2.90, 43.0

Small signal at the held point: gains, dividers, each stage's time constant, the cascade's t8 and its gain at ts = 7 ns, against a 1 mV step on the same point:

.. list-table::
   :header-rows: 1

   * - condition
     - G1
     - d1
     - G2
     - d2
     - tau1 (ns)
     - tau2 (ns)
     - cascade t8 (ns)
     - step t8 (ns)
     - cascade gain at ts
     - step gain at ts
   * - tt
     - 4.98
     - 0.721
     - 4.80
     - 0.735
     - 3.12
     - 3.41
     - 6.98
     - 6.35
     - 8.0
     - 8.7
   * - ss_1v62_85C
     - 4.90
     - 0.723
     - 4.68
     - 0.734
     - 3.54
     - 3.85
     - 8.32
     - 7.54
     - 6.9
     - 7.5
   * - ff_1v98_m40C
     - 5.22
     - 0.716
     - 5.11
     - 0.735
     - 2.68
     - 2.95
     - 5.38
     - 4.94
     - 10.0
     - 10.8
   * - ss_1v62_m40C
     - 5.25
     - 0.717
     - 5.10
     - 0.733
     - 2.81
     - 3.08
     - 5.63
     - 5.18
     - 9.6
     - 10.5
   * - ff_1v62_85C
     - 4.57
     - 0.725
     - 4.40
     - 0.728
     - 3.21
     - 3.57
     - 9.20
     - 8.17
     - 6.5
     - 7.1
   * - tt_1v5
     - 4.96
     - 0.722
     - 4.78
     - 0.731
     - 3.14
     - 3.46
     - 7.19
     - 6.54
     - 7.8
     - 8.5

Storage time constants, G (C + C_node) / gm, against CLAMP to AZ1 (10 ns) and AZ1 to AZ2 (8 ns):

.. list-table::
   :header-rows: 1

   * - condition
     - A1 (ns)
     - CLAMP to AZ1 in tau
     - A2 (ns)
     - AZ1 to AZ2 in tau
   * - tt
     - 5.48
     - 1.8
     - 6.63
     - 1.2
   * - ss_1v62_85C
     - 6.25
     - 1.6
     - 7.49
     - 1.1
   * - ff_1v98_m40C
     - 4.67
     - 2.1
     - 5.75
     - 1.4
   * - ss_1v62_m40C
     - 4.90
     - 2.0
     - 5.97
     - 1.3
   * - ff_1v62_85C
     - 5.70
     - 1.8
     - 6.91
     - 1.2
   * - tt_1v5
     - 5.54
     - 1.8
     - 6.71
     - 1.2

Switch on-resistance at its level (kOhm), and its time constant (ns) with C0, C1 + CX or C3 + CL:

.. list-table::
   :header-rows: 1

   * - condition
     - S0, S3, S4 at VREF1
     - S1, S2 at VREF1
     - S5, S6 at VCML
     - tail gate
     - S0 tau
     - S3 tau
     - S5 tau
   * - tt
     - 1.42
     - 1.42
     - 10.27
     - 3.48
     - 0.07
     - 0.08
     - 0.56
   * - ss_1v62_85C
     - 2.59
     - 2.59
     - 20.79
     - 5.69
     - 0.13
     - 0.14
     - 1.13
   * - ff_1v98_m40C
     - 0.88
     - 0.88
     - 6.17
     - 2.36
     - 0.04
     - 0.05
     - 0.34
   * - ss_1v62_m40C
     - 1.89
     - 1.89
     - 87.70
     - 13.86
     - 0.09
     - 0.11
     - 4.79
   * - ff_1v62_85C
     - 1.54
     - 1.54
     - 10.20
     - 3.71
     - 0.08
     - 0.08
     - 0.56
   * - tt_1v5
     - 2.04
     - 2.04
     - 38.71
     - 9.64
     - 0.10
     - 0.11
     - 2.12

Stored output offsets at 3 sigma over 40 samples against each stage's linear range (the output where the slope falls to half its peak), in mV:

.. list-table::
   :header-rows: 1

   * - corner
     - A1 stored
     - A1 range
     - A2 stored
     - A2 range
   * - tt
     - 103
     - 615
     - 118
     - 596
   * - ss_1v62_85C
     - 100
     - 650
     - 115
     - 607
   * - ff_1v98_m40C
     - 108
     - 611
     - 126
     - 600

Terms of the cascaded equation 4.12 (mV, sigma over 40 samples, referred to CN by the gain at ts):

.. list-table::
   :header-rows: 1

   * - corner
     - latch alone
     - gain at ts
     - latch term
     - S5, S6 step
     - S5, S6 term
     - sum of the two
     - offset bench
     - the rest
   * - tt
     - 5.62
     - 9.2
     - 0.613
     - 0.350
     - 0.038
     - 0.614
     - 0.554
     - 0.000
   * - ss_1v62_85C
     - 4.60
     - 7.7
     - 0.599
     - 0.327
     - 0.043
     - 0.600
     - 0.625
     - 0.175
   * - ff_1v98_m40C
     - 5.61
     - 11.5
     - 0.489
     - 0.346
     - 0.030
     - 0.490
     - 0.655
     - 0.435

With 4 uA of tail, (4, 3) units in place of (8, 6), the cascade form at ss_1v62_85C gives t8 25.65 ns (gain 8.5, tau 5.18 and 5.93 ns), so decision time about 27.20 ns with the latch's 1.54 ns, against 10 ns.
