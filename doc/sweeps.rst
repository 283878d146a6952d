Model sweeps
============

Written by ``benches/model_sweeps.py`` from the outputs of ``make sweeps``; do not edit it by hand.

Every corner first runs the model bench (``signoff sim signoff/virma.toml model``), which fits the real-number model to fresh two-port runs of the extracted core, with the other leaves as schematics, at that corner. The figures below are from the model, except the transistor gain at the searched code. The gain tables give every code from 0 to 31, the least gain over 41 log-spaced frequencies from 50 MHz to 1 GHz included.

The landing grids run the search on the model's replica comparator. The target is set between the model's gb at the transistors' searched code and the next code, and is then divided by (1 + R_ref spread) and by (1 + gb spread). R_ref runs from -20 % to +20 %, which covers the plus or minus 15 % of res_high_po's corners and its drift over temperature. The gb spread runs from -20 % to +20 %, which covers the replica-to-MB mismatch of about 8 % with room for MOS process moving gb and the replica apart. Re Zin is 1 / (g_in + gb spread x gb) at the landing code, where g_in is the model's input conductance with the 250 fF load on the output.

Model at tt
-----------

The transistor search landed at code 13. The model gives 14.32 dB at 300 MHz there and the transistors 14.33 dB (gain_error_db = 0.012). The replica target between codes 13 and 14 is 20.677 mS.

.. list-table::
   :header-rows: 1

   * - Code
     - gb (mS)
     - g_in (mS)
     - Re Zin (ohm)
     - 50 MHz (dB)
     - 100 MHz (dB)
     - 300 MHz (dB)
     - 1 GHz (dB)
     - Least, 50 MHz to 1 GHz (dB)
   * - 0
     - 10.203
     - 12.769
     - 78.3
     - 13.84
     - 13.77
     - 13.11
     - 8.96
     - 8.96
   * - 1
     - 11.137
     - 13.504
     - 74.1
     - 13.92
     - 13.86
     - 13.29
     - 9.49
     - 9.49
   * - 2
     - 12.070
     - 14.238
     - 70.2
     - 13.99
     - 13.94
     - 13.45
     - 9.97
     - 9.97
   * - 3
     - 13.004
     - 14.973
     - 66.8
     - 14.06
     - 14.01
     - 13.58
     - 10.38
     - 10.38
   * - 4
     - 13.937
     - 15.707
     - 63.7
     - 14.11
     - 14.07
     - 13.69
     - 10.75
     - 10.75
   * - 5
     - 14.725
     - 16.307
     - 61.3
     - 14.18
     - 14.14
     - 13.79
     - 11.04
     - 11.04
   * - 6
     - 15.512
     - 16.906
     - 59.1
     - 14.24
     - 14.20
     - 13.88
     - 11.30
     - 11.30
   * - 7
     - 16.299
     - 17.506
     - 57.1
     - 14.29
     - 14.26
     - 13.97
     - 11.54
     - 11.54
   * - 8
     - 17.087
     - 18.106
     - 55.2
     - 14.34
     - 14.31
     - 14.04
     - 11.77
     - 11.77
   * - 9
     - 17.763
     - 18.604
     - 53.8
     - 14.39
     - 14.36
     - 14.11
     - 11.94
     - 11.94
   * - 10
     - 18.440
     - 19.102
     - 52.4
     - 14.43
     - 14.41
     - 14.17
     - 12.11
     - 12.11
   * - 11
     - 19.117
     - 19.600
     - 51.0
     - 14.47
     - 14.45
     - 14.23
     - 12.27
     - 12.27
   * - 12
     - 19.794
     - 20.098
     - 49.8
     - 14.51
     - 14.49
     - 14.28
     - 12.41
     - 12.41
   * - 13
     - 20.384
     - 20.514
     - 48.7
     - 14.54
     - 14.52
     - 14.32
     - 12.53
     - 12.53
   * - 14
     - 20.974
     - 20.931
     - 47.8
     - 14.57
     - 14.55
     - 14.36
     - 12.64
     - 12.64
   * - 15
     - 21.563
     - 21.348
     - 46.8
     - 14.60
     - 14.58
     - 14.40
     - 12.75
     - 12.75
   * - 16
     - 22.153
     - 21.764
     - 45.9
     - 14.62
     - 14.61
     - 14.43
     - 12.85
     - 12.85
   * - 17
     - 22.670
     - 22.109
     - 45.2
     - 14.64
     - 14.62
     - 14.46
     - 12.93
     - 12.93
   * - 18
     - 23.187
     - 22.454
     - 44.5
     - 14.65
     - 14.64
     - 14.48
     - 13.00
     - 13.00
   * - 19
     - 23.704
     - 22.800
     - 43.9
     - 14.66
     - 14.65
     - 14.50
     - 13.07
     - 13.07
   * - 20
     - 24.221
     - 23.145
     - 43.2
     - 14.68
     - 14.66
     - 14.52
     - 13.14
     - 13.14
   * - 21
     - 24.674
     - 23.417
     - 42.7
     - 14.67
     - 14.66
     - 14.52
     - 13.19
     - 13.19
   * - 22
     - 25.128
     - 23.689
     - 42.2
     - 14.67
     - 14.65
     - 14.52
     - 13.23
     - 13.23
   * - 23
     - 25.581
     - 23.961
     - 41.7
     - 14.66
     - 14.65
     - 14.52
     - 13.28
     - 13.28
   * - 24
     - 26.034
     - 24.234
     - 41.3
     - 14.66
     - 14.65
     - 14.52
     - 13.32
     - 13.32
   * - 25
     - 26.424
     - 24.402
     - 41.0
     - 14.62
     - 14.61
     - 14.49
     - 13.32
     - 13.32
   * - 26
     - 26.813
     - 24.570
     - 40.7
     - 14.58
     - 14.57
     - 14.46
     - 13.33
     - 13.33
   * - 27
     - 27.203
     - 24.738
     - 40.4
     - 14.55
     - 14.53
     - 14.42
     - 13.33
     - 13.33
   * - 28
     - 27.593
     - 24.907
     - 40.1
     - 14.51
     - 14.50
     - 14.39
     - 13.34
     - 13.34
   * - 29
     - 27.912
     - 24.877
     - 40.2
     - 14.40
     - 14.39
     - 14.29
     - 13.28
     - 13.28
   * - 30
     - 28.231
     - 24.847
     - 40.2
     - 14.30
     - 14.29
     - 14.19
     - 13.22
     - 13.22
   * - 31
     - 28.551
     - 24.816
     - 40.3
     - 14.20
     - 14.19
     - 14.10
     - 13.16
     - 13.16

Landing code and Re Zin (ohm) at tt, R_ref spread down, gb spread across:

.. list-table::
   :header-rows: 1

   * - R_ref
     - gb -20 %
     - gb -15 %
     - gb -10 %
     - gb -5 %
     - gb +0 %
     - gb +5 %
     - gb +10 %
     - gb +15 %
     - gb +20 %
   * - -20 %
     - 31* (52.3)
     - 31* (48.7)
     - 31* (45.5)
     - 27 (42.8)
     - 23 (41.7)
     - 20 (41.1)
     - 18 (40.4)
     - 16 (39.9)
     - 14 (39.8)
   * - -15 %
     - 31* (52.3)
     - 31* (48.7)
     - 26 (45.7)
     - 23 (44.1)
     - 20 (43.2)
     - 17 (43.0)
     - 15 (42.5)
     - 14 (41.5)
     - 12 (41.6)
   * - -10 %
     - 31* (52.3)
     - 26 (48.7)
     - 22 (47.2)
     - 19 (46.3)
     - 17 (45.2)
     - 15 (44.6)
     - 13 (44.3)
     - 12 (43.4)
     - 11 (42.7)
   * - -5 %
     - 27 (51.8)
     - 23 (49.7)
     - 19 (48.9)
     - 17 (47.7)
     - 15 (46.8)
     - 13 (46.4)
     - 11 (46.5)
     - 10 (45.7)
     - 9 (45.1)
   * - +0 %
     - 23 (53.1)
     - 20 (51.3)
     - 17 (50.4)
     - 15 (49.3)
     - 13 (48.7)
     - 11 (48.6)
     - 10 (47.7)
     - 9 (47.0)
     - 8 (46.5)
   * - +5 %
     - 20 (54.6)
     - 17 (53.5)
     - 15 (52.1)
     - 13 (51.3)
     - 11 (51.0)
     - 10 (49.9)
     - 9 (49.1)
     - 8 (48.4)
     - 7 (48.2)
   * - +10 %
     - 18 (56.1)
     - 15 (55.2)
     - 13 (54.1)
     - 11 (53.6)
     - 10 (52.4)
     - 9 (51.3)
     - 8 (50.5)
     - 7 (50.1)
     - 6 (50.0)
   * - +15 %
     - 16 (57.7)
     - 14 (56.2)
     - 12 (55.2)
     - 10 (55.0)
     - 9 (53.8)
     - 8 (52.7)
     - 7 (52.3)
     - 6 (52.0)
     - 5 (51.9)
   * - +20 %
     - 14 (59.8)
     - 12 (58.4)
     - 11 (56.5)
     - 9 (56.4)
     - 8 (55.2)
     - 7 (54.6)
     - 6 (54.2)
     - 5 (54.0)
     - 4 (54.1)

An asterisk marks a search that ran out of range. Within R_ref of plus or minus 15 % and gb of plus or minus 10 %, the low-frequency S11 from Re Zin is no worse than -21.9 dB.

Model at ss_hot
---------------

The transistor search landed at code 14. The model gives 14.04 dB at 300 MHz there and the transistors 14.07 dB (gain_error_db = 0.027). The replica target between codes 14 and 15 is 17.250 mS.

.. list-table::
   :header-rows: 1

   * - Code
     - gb (mS)
     - g_in (mS)
     - Re Zin (ohm)
     - 50 MHz (dB)
     - 100 MHz (dB)
     - 300 MHz (dB)
     - 1 GHz (dB)
     - Least, 50 MHz to 1 GHz (dB)
   * - 0
     - 8.082
     - 10.500
     - 95.2
     - 13.49
     - 13.39
     - 12.41
     - 7.24
     - 7.24
   * - 1
     - 8.848
     - 11.112
     - 90.0
     - 13.60
     - 13.51
     - 12.66
     - 7.86
     - 7.86
   * - 2
     - 9.615
     - 11.724
     - 85.3
     - 13.70
     - 13.62
     - 12.88
     - 8.42
     - 8.42
   * - 3
     - 10.381
     - 12.336
     - 81.1
     - 13.78
     - 13.71
     - 13.06
     - 8.91
     - 8.91
   * - 4
     - 11.148
     - 12.948
     - 77.2
     - 13.85
     - 13.79
     - 13.21
     - 9.36
     - 9.36
   * - 5
     - 11.802
     - 13.451
     - 74.3
     - 13.93
     - 13.88
     - 13.35
     - 9.71
     - 9.71
   * - 6
     - 12.456
     - 13.954
     - 71.7
     - 14.00
     - 13.95
     - 13.47
     - 10.03
     - 10.03
   * - 7
     - 13.110
     - 14.458
     - 69.2
     - 14.07
     - 14.02
     - 13.58
     - 10.32
     - 10.32
   * - 8
     - 13.764
     - 14.961
     - 66.8
     - 14.13
     - 14.09
     - 13.67
     - 10.60
     - 10.60
   * - 9
     - 14.329
     - 15.374
     - 65.0
     - 14.18
     - 14.14
     - 13.76
     - 10.81
     - 10.81
   * - 10
     - 14.894
     - 15.788
     - 63.3
     - 14.23
     - 14.19
     - 13.83
     - 11.02
     - 11.02
   * - 11
     - 15.460
     - 16.201
     - 61.7
     - 14.27
     - 14.24
     - 13.90
     - 11.21
     - 11.21
   * - 12
     - 16.025
     - 16.615
     - 60.2
     - 14.32
     - 14.29
     - 13.97
     - 11.39
     - 11.39
   * - 13
     - 16.516
     - 16.943
     - 59.0
     - 14.34
     - 14.31
     - 14.01
     - 11.53
     - 11.53
   * - 14
     - 17.006
     - 17.271
     - 57.9
     - 14.36
     - 14.33
     - 14.04
     - 11.67
     - 11.67
   * - 15
     - 17.497
     - 17.598
     - 56.8
     - 14.38
     - 14.35
     - 14.08
     - 11.79
     - 11.79
   * - 16
     - 17.988
     - 17.926
     - 55.8
     - 14.40
     - 14.37
     - 14.11
     - 11.91
     - 11.91
   * - 17
     - 18.405
     - 18.119
     - 55.2
     - 14.36
     - 14.34
     - 14.09
     - 11.98
     - 11.98
   * - 18
     - 18.822
     - 18.312
     - 54.6
     - 14.32
     - 14.30
     - 14.07
     - 12.04
     - 12.04
   * - 19
     - 19.239
     - 18.505
     - 54.0
     - 14.29
     - 14.27
     - 14.05
     - 12.10
     - 12.10
   * - 20
     - 19.656
     - 18.698
     - 53.5
     - 14.26
     - 14.24
     - 14.03
     - 12.15
     - 12.15
   * - 21
     - 19.964
     - 18.444
     - 54.2
     - 13.99
     - 13.98
     - 13.78
     - 12.03
     - 12.03
   * - 22
     - 20.271
     - 18.190
     - 55.0
     - 13.75
     - 13.73
     - 13.55
     - 11.91
     - 11.91
   * - 23
     - 20.578
     - 17.935
     - 55.8
     - 13.51
     - 13.50
     - 13.33
     - 11.80
     - 11.80
   * - 24
     - 20.885
     - 17.681
     - 56.6
     - 13.29
     - 13.28
     - 13.12
     - 11.68
     - 11.68
   * - 25
     - 21.038
     - 16.574
     - 60.3
     - 12.45
     - 12.44
     - 12.31
     - 11.09
     - 11.09
   * - 26
     - 21.191
     - 15.466
     - 64.7
     - 11.69
     - 11.68
     - 11.58
     - 10.53
     - 10.53
   * - 27
     - 21.343
     - 14.359
     - 69.6
     - 11.00
     - 10.99
     - 10.90
     - 10.00
     - 10.00
   * - 28
     - 21.496
     - 13.252
     - 75.5
     - 10.37
     - 10.36
     - 10.29
     - 9.50
     - 9.50
   * - 29
     - 21.601
     - 12.099
     - 82.7
     - 9.32
     - 9.31
     - 9.25
     - 8.63
     - 8.63
   * - 30
     - 21.705
     - 10.946
     - 91.4
     - 8.38
     - 8.38
     - 8.33
     - 7.83
     - 7.83
   * - 31
     - 21.810
     - 9.793
     - 102.1
     - 7.54
     - 7.53
     - 7.50
     - 7.09
     - 7.09

Landing code and Re Zin (ohm) at ss_hot, R_ref spread down, gb spread across:

.. list-table::
   :header-rows: 1

   * - R_ref
     - gb -20 %
     - gb -15 %
     - gb -10 %
     - gb -5 %
     - gb +0 %
     - gb +5 %
     - gb +10 %
     - gb +15 %
     - gb +20 %
   * - -20 %
     - 31* (184.1)
     - 31* (153.3)
     - 31* (131.4)
     - 31* (114.9)
     - 28 (75.5)
     - 22 (52.1)
     - 19 (48.9)
     - 17 (47.9)
     - 15 (47.4)
   * - -15 %
     - 31* (184.1)
     - 31* (153.3)
     - 31* (131.4)
     - 27 (75.2)
     - 22 (55.0)
     - 19 (51.4)
     - 17 (50.1)
     - 15 (49.4)
     - 13 (49.4)
   * - -10 %
     - 31* (184.1)
     - 31* (153.3)
     - 26 (74.9)
     - 21 (57.3)
     - 18 (54.6)
     - 16 (53.1)
     - 14 (52.7)
     - 13 (51.5)
     - 11 (51.8)
   * - -5 %
     - 31* (184.1)
     - 27 (89.6)
     - 21 (60.8)
     - 18 (57.6)
     - 16 (55.8)
     - 14 (55.2)
     - 12 (54.9)
     - 11 (54.0)
     - 10 (53.3)
   * - +0 %
     - 28 (111.7)
     - 22 (66.0)
     - 18 (60.9)
     - 16 (58.7)
     - 14 (57.9)
     - 12 (57.4)
     - 11 (56.3)
     - 10 (55.5)
     - 9 (54.8)
   * - +5 %
     - 22 (70.7)
     - 19 (64.0)
     - 16 (62.0)
     - 14 (60.9)
     - 12 (60.2)
     - 11 (58.9)
     - 10 (57.9)
     - 8 (58.7)
     - 7 (58.5)
   * - +10 %
     - 19 (68.2)
     - 17 (65.1)
     - 14 (64.2)
     - 12 (63.2)
     - 11 (61.7)
     - 10 (60.5)
     - 8 (61.2)
     - 7 (60.9)
     - 6 (60.8)
   * - +15 %
     - 17 (69.3)
     - 15 (66.8)
     - 13 (65.4)
     - 11 (64.8)
     - 10 (63.3)
     - 8 (63.9)
     - 7 (63.4)
     - 6 (63.2)
     - 6 (60.8)
   * - +20 %
     - 15 (70.9)
     - 13 (69.1)
     - 11 (68.2)
     - 10 (66.5)
     - 9 (65.0)
     - 7 (66.2)
     - 6 (65.8)
     - 6 (63.2)
     - 5 (63.2)

An asterisk marks a search that ran out of range. Within R_ref of plus or minus 15 % and gb of plus or minus 10 %, the low-frequency S11 from Re Zin is no worse than -7.0 dB.

Model at ss_cold
----------------

The transistor search landed at code 9. The model gives 13.93 dB at 300 MHz there and the transistors 13.95 dB (gain_error_db = 0.018). The replica target between codes 9 and 10 is 17.120 mS.

.. list-table::
   :header-rows: 1

   * - Code
     - gb (mS)
     - g_in (mS)
     - Re Zin (ohm)
     - 50 MHz (dB)
     - 100 MHz (dB)
     - 300 MHz (dB)
     - 1 GHz (dB)
     - Least, 50 MHz to 1 GHz (dB)
   * - 0
     - 9.458
     - 11.855
     - 84.4
     - 13.93
     - 13.84
     - 13.03
     - 8.33
     - 8.33
   * - 1
     - 10.357
     - 12.597
     - 79.4
     - 13.98
     - 13.90
     - 13.21
     - 8.92
     - 8.92
   * - 2
     - 11.255
     - 13.339
     - 75.0
     - 14.02
     - 13.96
     - 13.36
     - 9.43
     - 9.43
   * - 3
     - 12.154
     - 14.082
     - 71.0
     - 14.05
     - 14.00
     - 13.48
     - 9.89
     - 9.89
   * - 4
     - 13.053
     - 14.824
     - 67.5
     - 14.08
     - 14.03
     - 13.58
     - 10.29
     - 10.29
   * - 5
     - 13.821
     - 15.449
     - 64.7
     - 14.12
     - 14.08
     - 13.67
     - 10.60
     - 10.60
   * - 6
     - 14.588
     - 16.075
     - 62.2
     - 14.16
     - 14.12
     - 13.75
     - 10.88
     - 10.88
   * - 7
     - 15.356
     - 16.700
     - 59.9
     - 14.19
     - 14.16
     - 13.82
     - 11.14
     - 11.14
   * - 8
     - 16.124
     - 17.325
     - 57.7
     - 14.22
     - 14.19
     - 13.88
     - 11.38
     - 11.38
   * - 9
     - 16.790
     - 17.856
     - 56.0
     - 14.25
     - 14.22
     - 13.93
     - 11.56
     - 11.56
   * - 10
     - 17.456
     - 18.386
     - 54.4
     - 14.27
     - 14.24
     - 13.97
     - 11.74
     - 11.74
   * - 11
     - 18.122
     - 18.916
     - 52.9
     - 14.29
     - 14.26
     - 14.01
     - 11.90
     - 11.90
   * - 12
     - 18.788
     - 19.447
     - 51.4
     - 14.30
     - 14.28
     - 14.05
     - 12.04
     - 12.04
   * - 13
     - 19.367
     - 19.885
     - 50.3
     - 14.29
     - 14.27
     - 14.05
     - 12.15
     - 12.15
   * - 14
     - 19.945
     - 20.322
     - 49.2
     - 14.28
     - 14.26
     - 14.06
     - 12.25
     - 12.25
   * - 15
     - 20.523
     - 20.760
     - 48.2
     - 14.27
     - 14.25
     - 14.06
     - 12.34
     - 12.34
   * - 16
     - 21.102
     - 21.198
     - 47.2
     - 14.26
     - 14.24
     - 14.06
     - 12.42
     - 12.42
   * - 17
     - 21.597
     - 21.518
     - 46.5
     - 14.19
     - 14.18
     - 14.01
     - 12.45
     - 12.45
   * - 18
     - 22.092
     - 21.837
     - 45.8
     - 14.13
     - 14.12
     - 13.96
     - 12.48
     - 12.48
   * - 19
     - 22.587
     - 22.157
     - 45.1
     - 14.08
     - 14.06
     - 13.91
     - 12.51
     - 12.51
   * - 20
     - 23.082
     - 22.477
     - 44.5
     - 14.02
     - 14.01
     - 13.87
     - 12.53
     - 12.53
   * - 21
     - 23.502
     - 22.644
     - 44.2
     - 13.92
     - 13.91
     - 13.77
     - 12.50
     - 12.50
   * - 22
     - 23.922
     - 22.811
     - 43.8
     - 13.82
     - 13.81
     - 13.68
     - 12.47
     - 12.47
   * - 23
     - 24.342
     - 22.978
     - 43.5
     - 13.72
     - 13.71
     - 13.59
     - 12.44
     - 12.44
   * - 24
     - 24.762
     - 23.145
     - 43.2
     - 13.63
     - 13.62
     - 13.51
     - 12.42
     - 12.42
   * - 25
     - 25.104
     - 23.046
     - 43.4
     - 13.46
     - 13.45
     - 13.34
     - 12.31
     - 12.31
   * - 26
     - 25.446
     - 22.948
     - 43.6
     - 13.29
     - 13.28
     - 13.18
     - 12.21
     - 12.21
   * - 27
     - 25.789
     - 22.850
     - 43.8
     - 13.13
     - 13.12
     - 13.03
     - 12.11
     - 12.11
   * - 28
     - 26.131
     - 22.751
     - 44.0
     - 12.98
     - 12.97
     - 12.89
     - 12.01
     - 12.01
   * - 29
     - 26.367
     - 22.076
     - 45.3
     - 12.60
     - 12.59
     - 12.52
     - 11.72
     - 11.72
   * - 30
     - 26.603
     - 21.401
     - 46.7
     - 12.25
     - 12.24
     - 12.17
     - 11.43
     - 11.43
   * - 31
     - 26.840
     - 20.726
     - 48.2
     - 11.91
     - 11.90
     - 11.84
     - 11.16
     - 11.16

Landing code and Re Zin (ohm) at ss_cold, R_ref spread down, gb spread across:

.. list-table::
   :header-rows: 1

   * - R_ref
     - gb -20 %
     - gb -15 %
     - gb -10 %
     - gb -5 %
     - gb +0 %
     - gb +5 %
     - gb +10 %
     - gb +15 %
     - gb +20 %
   * - -20 %
     - 30 (62.2)
     - 25 (51.9)
     - 21 (49.3)
     - 18 (48.2)
     - 16 (47.2)
     - 14 (46.9)
     - 13 (45.8)
     - 11 (46.2)
     - 10 (45.7)
   * - -15 %
     - 25 (55.5)
     - 21 (52.3)
     - 18 (50.9)
     - 16 (49.6)
     - 14 (49.2)
     - 12 (49.1)
     - 11 (48.2)
     - 10 (47.6)
     - 8 (48.7)
   * - -10 %
     - 21 (55.7)
     - 18 (54.0)
     - 16 (52.4)
     - 14 (51.7)
     - 12 (51.4)
     - 10 (51.9)
     - 9 (51.2)
     - 8 (50.6)
     - 7 (50.6)
   * - -5 %
     - 18 (57.4)
     - 16 (55.5)
     - 14 (54.6)
     - 12 (54.0)
     - 10 (54.4)
     - 9 (53.5)
     - 8 (52.8)
     - 7 (52.6)
     - 6 (52.7)
   * - +0 %
     - 16 (58.9)
     - 14 (57.7)
     - 12 (56.9)
     - 10 (57.1)
     - 9 (56.0)
     - 8 (55.2)
     - 7 (54.8)
     - 6 (54.8)
     - 5 (54.9)
   * - +5 %
     - 14 (61.2)
     - 12 (60.1)
     - 10 (60.1)
     - 9 (58.8)
     - 8 (57.7)
     - 7 (57.2)
     - 6 (57.0)
     - 5 (57.1)
     - 4 (57.4)
   * - +10 %
     - 13 (62.5)
     - 11 (61.7)
     - 9 (61.8)
     - 8 (60.5)
     - 7 (59.9)
     - 6 (59.5)
     - 5 (59.4)
     - 4 (59.6)
     - 3 (60.6)
   * - +15 %
     - 11 (65.4)
     - 10 (63.4)
     - 8 (63.6)
     - 7 (62.8)
     - 6 (62.2)
     - 5 (62.0)
     - 4 (62.0)
     - 3 (62.9)
     - 3 (60.6)
   * - +20 %
     - 10 (67.1)
     - 8 (67.1)
     - 7 (65.9)
     - 6 (65.2)
     - 5 (64.7)
     - 4 (64.6)
     - 3 (65.4)
     - 3 (62.9)
     - 2 (64.1)

An asterisk marks a search that ran out of range. Within R_ref of plus or minus 15 % and gb of plus or minus 10 %, the low-frequency S11 from Re Zin is no worse than -18.4 dB.

Model at ff_cold
----------------

The transistor search landed at code 12. The model gives 14.45 dB at 300 MHz there and the transistors 14.46 dB (gain_error_db = 0.005). The replica target between codes 12 and 13 is 25.292 mS.

.. list-table::
   :header-rows: 1

   * - Code
     - gb (mS)
     - g_in (mS)
     - Re Zin (ohm)
     - 50 MHz (dB)
     - 100 MHz (dB)
     - 300 MHz (dB)
     - 1 GHz (dB)
     - Least, 50 MHz to 1 GHz (dB)
   * - 0
     - 13.009
     - 15.814
     - 63.2
     - 14.13
     - 14.09
     - 13.67
     - 10.54
     - 10.54
   * - 1
     - 14.170
     - 16.729
     - 59.8
     - 14.18
     - 14.14
     - 13.78
     - 10.98
     - 10.98
   * - 2
     - 15.332
     - 17.645
     - 56.7
     - 14.22
     - 14.18
     - 13.87
     - 11.35
     - 11.35
   * - 3
     - 16.493
     - 18.560
     - 53.9
     - 14.25
     - 14.22
     - 13.95
     - 11.67
     - 11.67
   * - 4
     - 17.654
     - 19.476
     - 51.3
     - 14.28
     - 14.25
     - 14.02
     - 11.96
     - 11.96
   * - 5
     - 18.630
     - 20.226
     - 49.4
     - 14.33
     - 14.30
     - 14.09
     - 12.18
     - 12.18
   * - 6
     - 19.607
     - 20.976
     - 47.7
     - 14.37
     - 14.35
     - 14.15
     - 12.38
     - 12.38
   * - 7
     - 20.584
     - 21.727
     - 46.0
     - 14.41
     - 14.39
     - 14.21
     - 12.56
     - 12.56
   * - 8
     - 21.560
     - 22.477
     - 44.5
     - 14.45
     - 14.43
     - 14.27
     - 12.73
     - 12.73
   * - 9
     - 22.402
     - 23.109
     - 43.3
     - 14.49
     - 14.47
     - 14.32
     - 12.86
     - 12.86
   * - 10
     - 23.243
     - 23.740
     - 42.1
     - 14.52
     - 14.51
     - 14.37
     - 12.99
     - 12.99
   * - 11
     - 24.085
     - 24.371
     - 41.0
     - 14.56
     - 14.55
     - 14.41
     - 13.11
     - 13.11
   * - 12
     - 24.926
     - 25.003
     - 40.0
     - 14.59
     - 14.58
     - 14.45
     - 13.22
     - 13.22
   * - 13
     - 25.664
     - 25.543
     - 39.1
     - 14.62
     - 14.61
     - 14.49
     - 13.31
     - 13.31
   * - 14
     - 26.401
     - 26.083
     - 38.3
     - 14.65
     - 14.64
     - 14.53
     - 13.40
     - 13.40
   * - 15
     - 27.138
     - 26.624
     - 37.6
     - 14.68
     - 14.67
     - 14.56
     - 13.48
     - 13.48
   * - 16
     - 27.875
     - 27.164
     - 36.8
     - 14.71
     - 14.70
     - 14.60
     - 13.56
     - 13.56
   * - 17
     - 28.529
     - 27.632
     - 36.2
     - 14.73
     - 14.72
     - 14.62
     - 13.63
     - 13.63
   * - 18
     - 29.182
     - 28.099
     - 35.6
     - 14.76
     - 14.75
     - 14.65
     - 13.69
     - 13.69
   * - 19
     - 29.836
     - 28.566
     - 35.0
     - 14.78
     - 14.77
     - 14.68
     - 13.75
     - 13.75
   * - 20
     - 30.489
     - 29.034
     - 34.4
     - 14.80
     - 14.79
     - 14.70
     - 13.81
     - 13.81
   * - 21
     - 31.073
     - 29.439
     - 34.0
     - 14.81
     - 14.80
     - 14.72
     - 13.86
     - 13.86
   * - 22
     - 31.656
     - 29.845
     - 33.5
     - 14.83
     - 14.82
     - 14.74
     - 13.90
     - 13.90
   * - 23
     - 32.240
     - 30.250
     - 33.1
     - 14.84
     - 14.84
     - 14.76
     - 13.95
     - 13.95
   * - 24
     - 32.824
     - 30.656
     - 32.6
     - 14.86
     - 14.85
     - 14.77
     - 13.99
     - 13.99
   * - 25
     - 33.347
     - 31.005
     - 32.3
     - 14.87
     - 14.86
     - 14.78
     - 14.02
     - 14.02
   * - 26
     - 33.871
     - 31.355
     - 31.9
     - 14.87
     - 14.87
     - 14.79
     - 14.05
     - 14.05
   * - 27
     - 34.394
     - 31.704
     - 31.5
     - 14.88
     - 14.87
     - 14.80
     - 14.08
     - 14.08
   * - 28
     - 34.918
     - 32.054
     - 31.2
     - 14.89
     - 14.88
     - 14.81
     - 14.11
     - 14.11
   * - 29
     - 35.394
     - 32.355
     - 30.9
     - 14.89
     - 14.88
     - 14.82
     - 14.13
     - 14.13
   * - 30
     - 35.870
     - 32.656
     - 30.6
     - 14.89
     - 14.88
     - 14.82
     - 14.15
     - 14.15
   * - 31
     - 36.346
     - 32.957
     - 30.3
     - 14.89
     - 14.88
     - 14.82
     - 14.17
     - 14.17

Landing code and Re Zin (ohm) at ff_cold, R_ref spread down, gb spread across:

.. list-table::
   :header-rows: 1

   * - R_ref
     - gb -20 %
     - gb -15 %
     - gb -10 %
     - gb -5 %
     - gb +0 %
     - gb +5 %
     - gb +10 %
     - gb +15 %
     - gb +20 %
   * - -20 %
     - 31* (38.9)
     - 31* (36.4)
     - 28 (35.0)
     - 24 (34.5)
     - 21 (34.0)
     - 19 (33.3)
     - 17 (32.8)
     - 15 (32.6)
     - 13 (32.6)
   * - -15 %
     - 31* (38.9)
     - 28 (37.3)
     - 24 (36.5)
     - 21 (35.9)
     - 18 (35.6)
     - 16 (35.0)
     - 14 (34.8)
     - 13 (34.0)
     - 11 (34.3)
   * - -10 %
     - 28 (39.9)
     - 24 (38.9)
     - 21 (38.0)
     - 18 (37.5)
     - 16 (36.8)
     - 14 (36.5)
     - 12 (36.4)
     - 11 (35.7)
     - 10 (35.2)
   * - -5 %
     - 24 (41.5)
     - 21 (40.4)
     - 18 (39.7)
     - 16 (38.8)
     - 14 (38.3)
     - 12 (38.1)
     - 11 (37.3)
     - 9 (37.8)
     - 8 (37.3)
   * - +0 %
     - 21 (43.1)
     - 18 (42.2)
     - 16 (41.0)
     - 14 (40.4)
     - 12 (40.0)
     - 11 (39.1)
     - 9 (39.4)
     - 8 (38.9)
     - 7 (38.7)
   * - +5 %
     - 19 (44.2)
     - 16 (43.5)
     - 14 (42.7)
     - 12 (42.1)
     - 11 (41.0)
     - 9 (41.3)
     - 8 (40.6)
     - 7 (40.3)
     - 6 (40.2)
   * - +10 %
     - 17 (45.6)
     - 14 (45.2)
     - 12 (44.4)
     - 11 (43.2)
     - 9 (43.3)
     - 8 (42.5)
     - 7 (42.0)
     - 6 (41.8)
     - 5 (41.8)
   * - +15 %
     - 15 (47.2)
     - 13 (46.1)
     - 11 (45.5)
     - 9 (45.5)
     - 8 (44.5)
     - 7 (43.9)
     - 6 (43.6)
     - 5 (43.4)
     - 4 (43.5)
   * - +20 %
     - 13 (49.0)
     - 11 (48.2)
     - 10 (46.7)
     - 8 (46.7)
     - 7 (46.0)
     - 6 (45.5)
     - 5 (45.3)
     - 4 (45.2)
     - 3 (45.7)

An asterisk marks a search that ran out of range. Within R_ref of plus or minus 15 % and gb of plus or minus 10 %, the low-frequency S11 from Re Zin is no worse than -14.9 dB.

Model at ff_hot
---------------

The transistor search landed at code 18. The model gives 14.54 dB at 300 MHz there and the transistors 14.56 dB (gain_error_db = 0.011). The replica target between codes 18 and 19 is 24.515 mS.

.. list-table::
   :header-rows: 1

   * - Code
     - gb (mS)
     - g_in (mS)
     - Re Zin (ohm)
     - 50 MHz (dB)
     - 100 MHz (dB)
     - 300 MHz (dB)
     - 1 GHz (dB)
     - Least, 50 MHz to 1 GHz (dB)
   * - 0
     - 10.797
     - 13.728
     - 72.8
     - 13.72
     - 13.67
     - 13.13
     - 9.44
     - 9.44
   * - 1
     - 11.769
     - 14.464
     - 69.1
     - 13.82
     - 13.78
     - 13.31
     - 9.94
     - 9.94
   * - 2
     - 12.742
     - 15.201
     - 65.8
     - 13.91
     - 13.87
     - 13.46
     - 10.38
     - 10.38
   * - 3
     - 13.715
     - 15.937
     - 62.7
     - 13.99
     - 13.95
     - 13.59
     - 10.76
     - 10.76
   * - 4
     - 14.687
     - 16.673
     - 60.0
     - 14.05
     - 14.02
     - 13.70
     - 11.11
     - 11.11
   * - 5
     - 15.505
     - 17.261
     - 57.9
     - 14.13
     - 14.10
     - 13.80
     - 11.37
     - 11.37
   * - 6
     - 16.322
     - 17.849
     - 56.0
     - 14.20
     - 14.17
     - 13.90
     - 11.62
     - 11.62
   * - 7
     - 17.139
     - 18.437
     - 54.2
     - 14.26
     - 14.24
     - 13.99
     - 11.84
     - 11.84
   * - 8
     - 17.957
     - 19.025
     - 52.6
     - 14.32
     - 14.30
     - 14.07
     - 12.05
     - 12.05
   * - 9
     - 18.657
     - 19.503
     - 51.3
     - 14.38
     - 14.35
     - 14.14
     - 12.22
     - 12.22
   * - 10
     - 19.357
     - 19.981
     - 50.0
     - 14.43
     - 14.41
     - 14.20
     - 12.37
     - 12.37
   * - 11
     - 20.057
     - 20.459
     - 48.9
     - 14.47
     - 14.46
     - 14.26
     - 12.52
     - 12.52
   * - 12
     - 20.758
     - 20.936
     - 47.8
     - 14.52
     - 14.50
     - 14.32
     - 12.66
     - 12.66
   * - 13
     - 21.365
     - 21.328
     - 46.9
     - 14.56
     - 14.54
     - 14.37
     - 12.77
     - 12.77
   * - 14
     - 21.973
     - 21.720
     - 46.0
     - 14.59
     - 14.57
     - 14.41
     - 12.87
     - 12.87
   * - 15
     - 22.580
     - 22.111
     - 45.2
     - 14.62
     - 14.61
     - 14.45
     - 12.97
     - 12.97
   * - 16
     - 23.188
     - 22.503
     - 44.4
     - 14.66
     - 14.64
     - 14.49
     - 13.07
     - 13.07
   * - 17
     - 23.719
     - 22.823
     - 43.8
     - 14.68
     - 14.66
     - 14.52
     - 13.14
     - 13.14
   * - 18
     - 24.251
     - 23.143
     - 43.2
     - 14.70
     - 14.68
     - 14.54
     - 13.22
     - 13.22
   * - 19
     - 24.782
     - 23.464
     - 42.6
     - 14.72
     - 14.70
     - 14.57
     - 13.29
     - 13.29
   * - 20
     - 25.314
     - 23.784
     - 42.0
     - 14.74
     - 14.72
     - 14.59
     - 13.35
     - 13.35
   * - 21
     - 25.781
     - 24.041
     - 41.6
     - 14.74
     - 14.73
     - 14.61
     - 13.40
     - 13.40
   * - 22
     - 26.247
     - 24.298
     - 41.2
     - 14.75
     - 14.74
     - 14.62
     - 13.45
     - 13.45
   * - 23
     - 26.714
     - 24.555
     - 40.7
     - 14.76
     - 14.75
     - 14.63
     - 13.49
     - 13.49
   * - 24
     - 27.181
     - 24.812
     - 40.3
     - 14.76
     - 14.75
     - 14.64
     - 13.54
     - 13.54
   * - 25
     - 27.591
     - 25.006
     - 40.0
     - 14.75
     - 14.74
     - 14.64
     - 13.56
     - 13.56
   * - 26
     - 28.001
     - 25.200
     - 39.7
     - 14.75
     - 14.74
     - 14.63
     - 13.59
     - 13.59
   * - 27
     - 28.411
     - 25.393
     - 39.4
     - 14.74
     - 14.73
     - 14.63
     - 13.61
     - 13.61
   * - 28
     - 28.821
     - 25.587
     - 39.1
     - 14.73
     - 14.72
     - 14.62
     - 13.64
     - 13.64
   * - 29
     - 29.183
     - 25.712
     - 38.9
     - 14.70
     - 14.69
     - 14.60
     - 13.64
     - 13.64
   * - 30
     - 29.545
     - 25.836
     - 38.7
     - 14.68
     - 14.67
     - 14.58
     - 13.64
     - 13.64
   * - 31
     - 29.907
     - 25.961
     - 38.5
     - 14.65
     - 14.64
     - 14.55
     - 13.65
     - 13.65

Landing code and Re Zin (ohm) at ff_hot, R_ref spread down, gb spread across:

.. list-table::
   :header-rows: 1

   * - R_ref
     - gb -20 %
     - gb -15 %
     - gb -10 %
     - gb -5 %
     - gb +0 %
     - gb +5 %
     - gb +10 %
     - gb +15 %
     - gb +20 %
   * - -20 %
     - 31* (50.1)
     - 31* (46.6)
     - 31* (43.5)
     - 31* (40.9)
     - 31* (38.5)
     - 29 (36.8)
     - 25 (36.0)
     - 22 (35.4)
     - 20 (34.7)
   * - -15 %
     - 31* (50.1)
     - 31* (46.6)
     - 31* (43.5)
     - 31* (40.9)
     - 28 (39.1)
     - 24 (38.2)
     - 21 (37.6)
     - 19 (36.8)
     - 17 (36.3)
   * - -10 %
     - 31* (50.1)
     - 31* (46.6)
     - 31* (43.5)
     - 27 (41.7)
     - 24 (40.3)
     - 21 (39.5)
     - 18 (39.1)
     - 16 (38.5)
     - 15 (37.6)
   * - -5 %
     - 31* (50.1)
     - 31* (46.6)
     - 27 (44.3)
     - 23 (43.1)
     - 21 (41.6)
     - 18 (41.1)
     - 16 (40.3)
     - 14 (40.0)
     - 13 (39.1)
   * - +0 %
     - 31* (50.1)
     - 28 (47.0)
     - 24 (45.3)
     - 21 (44.0)
     - 18 (43.2)
     - 16 (42.3)
     - 14 (41.8)
     - 12 (41.6)
     - 11 (40.9)
   * - +5 %
     - 29 (50.3)
     - 24 (48.2)
     - 21 (46.6)
     - 18 (45.6)
     - 16 (44.4)
     - 14 (43.8)
     - 12 (43.5)
     - 11 (42.6)
     - 10 (41.9)
   * - +10 %
     - 25 (51.3)
     - 21 (49.6)
     - 18 (48.3)
     - 16 (46.9)
     - 14 (46.0)
     - 12 (45.5)
     - 11 (44.5)
     - 10 (43.7)
     - 8 (44.2)
   * - +15 %
     - 22 (52.5)
     - 19 (50.6)
     - 16 (49.5)
     - 14 (48.5)
     - 12 (47.8)
     - 11 (46.6)
     - 10 (45.6)
     - 8 (46.0)
     - 7 (45.7)
   * - +20 %
     - 20 (53.4)
     - 17 (51.9)
     - 15 (50.4)
     - 13 (49.4)
     - 11 (48.9)
     - 10 (47.7)
     - 8 (48.0)
     - 7 (47.6)
     - 6 (47.4)

An asterisk marks a search that ran out of range. Within R_ref of plus or minus 15 % and gb of plus or minus 10 %, the low-frequency S11 from Re Zin is no worse than -17.0 dB.
