Mismatch runs
=============

Written by ``benches/run_record.py`` from the outputs of ``make mismatch``; do not edit it by hand. A case rerun alone replaces its section through the script's ``--update``, so a section can be from a later run than the others.

Each bench ran with fixed-seed mismatch samples at the corner named. The nominal column is the run without mismatch, and the sample columns give the least and greatest value over the samples and their standard deviation. The ac bench at ss_cold, where the least gain has the thinnest margin, also ran under a second fixed seed, which its heading names.

The line under each heading is signoff's list of the leaves that ran from their schematics. A leaf that it does not name ran from its extracted layout.

ac at ff_cold
-------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - code
     - 12
     - 10
     - 14
     - 0.959
   * - headroom_mv
     - 102.72
     - 93.51
     - 115.84
     - 6.33
   * - gain_db
     - 13.047
     - 12.699
     - 13.255
     - 0.132
   * - s11_db
     - -15.157
     - -16.215
     - -14.739
     - 0.38
   * - nf_db
     - 6.4098
     - 6.3824
     - 6.4924
     - 0.027
   * - s11_untrimmed_db
     - -16.53
     - -17.593
     - -16.062
     - 0.318
   * - k_min
     - 3.6482
     - 3.3379
     - 3.9411
     - 0.143
   * - b1_min
     - 0.4156
     - 0.3863
     - 0.44236
     - 0.0136

- Row gain, met on the schematic: 13.047 dB (at least 10) at ff_cold
- Row s11, met on the schematic: -15.1572 dB (at most -9) at ff_cold
- Row s11_mismatch, met on the schematic: -14.739 dB (at most -9) at ff_cold sample 19; 30 values from -16.215 to -14.739
- Row s11_untrimmed, measured on the schematic: -16.5297 dB (no limit) at ff_cold
- Row nf, missed on the schematic: 6.40982 dB (at most 5) at ff_cold
- Row nf_typical, missed on the schematic: 6.40982 dB (at most 3.5) at ff_cold
- Row stability_k, met on the schematic: 3.64818 (at least 1) at ff_cold
- Row stability_b, met on the schematic: 0.415602 (at least 0) at ff_cold
- Row gain_mismatch_corners, met on the schematic: 12.6989 dB (at least 10) at ff_cold sample 18; 30 values from 12.699 to 13.255
- Row s11_mismatch_corners, met on the schematic: -14.739 dB (at most -9) at ff_cold sample 19; 30 values from -16.215 to -14.739

ac at ff_hot
------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - code
     - 18
     - 16
     - 20
     - 0.9
   * - headroom_mv
     - 98.533
     - 87.827
     - 115.62
     - 7.52
   * - gain_db
     - 13.072
     - 12.901
     - 13.336
     - 0.12
   * - s11_db
     - -15.858
     - -16.304
     - -15.532
     - 0.234
   * - nf_db
     - 7.6995
     - 7.6539
     - 7.7711
     - 0.0331
   * - s11_untrimmed_db
     - -18.456
     - -18.915
     - -18.023
     - 0.198
   * - k_min
     - 3.7074
     - 3.4512
     - 3.954
     - 0.123
   * - b1_min
     - 0.42646
     - 0.40158
     - 0.45025
     - 0.0122

- Row gain, met on the schematic: 13.0724 dB (at least 10) at ff_hot
- Row s11, met on the schematic: -15.8581 dB (at most -9) at ff_hot
- Row s11_mismatch, met on the schematic: -15.5318 dB (at most -9) at ff_hot sample 11; 30 values from -16.304 to -15.532
- Row s11_untrimmed, measured on the schematic: -18.4565 dB (no limit) at ff_hot
- Row nf, missed on the schematic: 7.69953 dB (at most 5) at ff_hot
- Row nf_typical, missed on the schematic: 7.69953 dB (at most 3.5) at ff_hot
- Row stability_k, met on the schematic: 3.70743 (at least 1) at ff_hot
- Row stability_b, met on the schematic: 0.426459 (at least 0) at ff_hot
- Row gain_mismatch_corners, met on the schematic: 12.9006 dB (at least 10) at ff_hot sample 18; 30 values from 12.901 to 13.336
- Row s11_mismatch_corners, met on the schematic: -15.5318 dB (at most -9) at ff_hot sample 11; 30 values from -16.304 to -15.532

ac at ss_cold
-------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - code
     - 10
     - 7
     - 13
     - 1.36
   * - headroom_mv
     - 91.346
     - 67.04
     - 97.168
     - 6.89
   * - gain_db
     - 11.046
     - 10.349
     - 11.553
     - 0.297
   * - s11_db
     - -17.261
     - -17.924
     - -15.665
     - 0.498
   * - nf_db
     - 6.331
     - 6.2199
     - 6.5307
     - 0.0775
   * - gain_untrimmed_db
     - 11.237
     - 10.991
     - 11.54
     - 0.117
   * - s11_untrimmed_db
     - -17.545
     - -17.924
     - -17.121
     - 0.166
   * - k_min
     - 3.5353
     - 3.2672
     - 3.7027
     - 0.102
   * - b1_min
     - 0.47298
     - 0.44315
     - 0.48936
     - 0.0108

- Row gain, met on the schematic: 11.0465 dB (at least 10) at ss_cold
- Row s11, met on the schematic: -17.2605 dB (at most -9) at ss_cold
- Row s11_mismatch, met on the schematic: -15.6652 dB (at most -9) at ss_cold sample 16; 30 values from -17.924 to -15.665
- Row s11_untrimmed, measured on the schematic: -17.5453 dB (no limit) at ss_cold
- Row nf, missed on the schematic: 6.33102 dB (at most 5) at ss_cold
- Row nf_typical, missed on the schematic: 6.33102 dB (at most 3.5) at ss_cold
- Row stability_k, met on the schematic: 3.53525 (at least 1) at ss_cold
- Row stability_b, met on the schematic: 0.472976 (at least 0) at ss_cold
- Row gain_mismatch_corners, met on the schematic: 10.3488 dB (at least 10) at ss_cold sample 16; 30 values from 10.349 to 11.553
- Row s11_mismatch_corners, met on the schematic: -15.6652 dB (at most -9) at ss_cold sample 16; 30 values from -17.924 to -15.665
- Row s11_low_gain, met on the schematic: -20.1471 dB (at most -9) at ss_cold gain_lo=1
- Row stability_k_low_gain, met on the schematic: 4.04012 (at least 1) at ss_cold gain_lo=1
- Row stability_b_low_gain, met on the schematic: 0.720675 (at least 0) at ss_cold gain_lo=1
- Failed: ``ac ss_cold gain_lo=1: code=10, headroom_mv=82.321, gain_db=7.9577, s11_db=-20.147, nf_db=6.7296, gain_untrimmed_db=8.0648, s11_untrimmed_db=-20.438, k_min=4.0401, b1_min=0.72067``

ac at ss_cold, seed 7
---------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - code
     - 10
     - 7
     - 13
     - 1.67
   * - headroom_mv
     - 91.346
     - 49.746
     - 101.29
     - 9.52
   * - gain_db
     - 11.046
     - 10.238
     - 11.704
     - 0.325
   * - s11_db
     - -17.261
     - -17.724
     - -15.406
     - 0.566
   * - nf_db
     - 6.331
     - 6.1468
     - 6.5766
     - 0.0928
   * - gain_untrimmed_db
     - 11.237
     - 10.911
     - 11.44
     - 0.142
   * - s11_untrimmed_db
     - -17.545
     - -17.819
     - -16.899
     - 0.217
   * - k_min
     - 3.5353
     - 3.2237
     - 3.8306
     - 0.141
   * - b1_min
     - 0.47298
     - 0.43302
     - 0.49716
     - 0.0176

- Row gain, met on the schematic: 11.0465 dB (at least 10) at ss_cold
- Row s11, met on the schematic: -17.2605 dB (at most -9) at ss_cold
- Row s11_mismatch, met on the schematic: -15.4065 dB (at most -9) at ss_cold sample 70021; 30 values from -17.724 to -15.406
- Row s11_untrimmed, measured on the schematic: -17.5453 dB (no limit) at ss_cold
- Row nf, missed on the schematic: 6.33102 dB (at most 5) at ss_cold
- Row nf_typical, missed on the schematic: 6.33102 dB (at most 3.5) at ss_cold
- Row stability_k, met on the schematic: 3.53525 (at least 1) at ss_cold
- Row stability_b, met on the schematic: 0.472976 (at least 0) at ss_cold
- Row gain_mismatch_corners, met on the schematic: 10.2375 dB (at least 10) at ss_cold sample 70021; 30 values from 10.238 to 11.704
- Row s11_mismatch_corners, met on the schematic: -15.4065 dB (at most -9) at ss_cold sample 70021; 30 values from -17.724 to -15.406
- Row s11_low_gain, met on the schematic: -20.1471 dB (at most -9) at ss_cold gain_lo=1
- Row stability_k_low_gain, met on the schematic: 4.04012 (at least 1) at ss_cold gain_lo=1
- Row stability_b_low_gain, met on the schematic: 0.720675 (at least 0) at ss_cold gain_lo=1
- Failed: ``ac ss_cold gain_lo=1: code=10, headroom_mv=82.321, gain_db=7.9577, s11_db=-20.147, nf_db=6.7296, gain_untrimmed_db=8.0648, s11_untrimmed_db=-20.438, k_min=4.0401, b1_min=0.72067``

ac at ss_hot
------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - code
     - 15
     - 13
     - 17
     - 0.952
   * - headroom_mv
     - 87.387
     - 78.706
     - 104.37
     - 6.84
   * - gain_db
     - 11.583
     - 11.252
     - 11.724
     - 0.12
   * - s11_db
     - -17.516
     - -17.79
     - -17.058
     - 0.214
   * - nf_db
     - 7.709
     - 7.6334
     - 7.8725
     - 0.0528
   * - s11_untrimmed_db
     - -16.397
     - -16.793
     - -15.831
     - 0.206
   * - k_min
     - 4.5343
     - 4.2006
     - 4.8218
     - 0.149
   * - b1_min
     - 0.47009
     - 0.44395
     - 0.48389
     - 0.0105

- Row gain, met on the schematic: 11.5829 dB (at least 10) at ss_hot
- Row s11, met on the schematic: -17.5157 dB (at most -9) at ss_hot
- Row s11_mismatch, met on the schematic: -17.0584 dB (at most -9) at ss_hot sample 18; 30 values from -17.79 to -17.058
- Row s11_untrimmed, measured on the schematic: -16.3972 dB (no limit) at ss_hot
- Row nf, missed on the schematic: 7.70897 dB (at most 5) at ss_hot
- Row nf_typical, missed on the schematic: 7.70897 dB (at most 3.5) at ss_hot
- Row stability_k, met on the schematic: 4.53432 (at least 1) at ss_hot
- Row stability_b, met on the schematic: 0.470094 (at least 0) at ss_hot
- Row gain_mismatch_corners, met on the schematic: 11.2515 dB (at least 10) at ss_hot sample 18; 30 values from 11.252 to 11.724
- Row s11_mismatch_corners, met on the schematic: -17.0584 dB (at most -9) at ss_hot sample 18; 30 values from -17.79 to -17.058

ac at tt
--------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - code
     - 13
     - 11
     - 15
     - 0.944
   * - headroom_mv
     - 96.457
     - 87.517
     - 110.79
     - 6.52
   * - gain_db
     - 12.329
     - 11.965
     - 12.597
     - 0.138
   * - s11_db
     - -17.837
     - -18.613
     - -17.37
     - 0.302
   * - nf_db
     - 7.1106
     - 7.0563
     - 7.2372
     - 0.0456
   * - s11_untrimmed_db
     - -18.551
     - -18.862
     - -18.161
     - 0.17
   * - k_min
     - 4.0183
     - 3.7167
     - 4.3084
     - 0.144
   * - b1_min
     - 0.44863
     - 0.42372
     - 0.47217
     - 0.0124

- Row gain, met on the schematic: 12.3286 dB (at least 10) at tt
- Row s11, met on the schematic: -17.8369 dB (at most -9) at tt
- Row s11_mismatch, met on the schematic: -17.3699 dB (at most -9) at tt sample 12; 30 values from -18.613 to -17.37
- Row s11_untrimmed, measured on the schematic: -18.5511 dB (no limit) at tt
- Row nf, missed on the schematic: 7.11063 dB (at most 5) at tt
- Row nf_typical, missed on the schematic: 7.11063 dB (at most 3.5) at tt
- Row stability_k, met on the schematic: 4.01828 (at least 1) at tt
- Row stability_b, met on the schematic: 0.448628 (at least 0) at tt
- Row gain_mismatch_corners, met on the schematic: 11.9654 dB (at least 10) at tt sample 18; 30 values from 11.965 to 12.597
- Row s11_mismatch_corners, met on the schematic: -17.3699 dB (at most -9) at tt sample 12; 30 values from -18.613 to -17.37

sensor at ff_cold
-----------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - trip_code
     - 12
     - 10
     - 14
     - 0.959
   * - step_mv
     - 155.43
     - 134.86
     - 170.82
     - 9.05
   * - common_mode_v
     - 1.3212
     - 1.1653
     - 1.502
     - 0.0737
   * - settle_ns
     - 17.939
     - 16.728
     - 21.278
     - 1.39
   * - rise_time
     - 2.1597e-06
     - 1.3032e-06
     - 3.0369e-06
     - 3.72e-07
   * - fall_time
     - 5.1395e-06
     - 4.1657e-06
     - 5.915e-06
     - 3.94e-07
   * - trip_up
     - 0.0045971
     - -0.0039682
     - 0.013369
     - 0.00372
   * - trip_down
     - -0.0043951
     - -0.01215
     - 0.0053428
     - 0.00394
   * - hysteresis_mv
     - 8.9922
     - 5.8904
     - 13.175
     - 1.83
   * - hysteresis_ratio
     - 0.057856
     - 0.036654
     - 0.090601
     - 0.0128
   * - delay_up
     - 1.1915e-07
     - 1.1792e-07
     - 1.2086e-07
     - 6.37e-10
   * - delay_down
     - 3.1744e-07
     - 3.1648e-07
     - 3.1847e-07
     - 4.54e-10
   * - comparator_delay_up_ns
     - 19.046
     - 17.817
     - 20.762
     - 0.637
   * - comparator_delay_down_ns
     - 17.342
     - 16.377
     - 18.373
     - 0.454
   * - comparator_delay_ns
     - 19.046
     - 17.817
     - 20.762
     - 0.637
   * - decision_margin_ns
     - 33.77
     - 28.528
     - 35.386
     - 1.96

- Row dac_step, met on the schematic: 155.425 mV (at least 40) at ff_cold
- Row hysteresis, met on the schematic: 0.0578556 (at most 0.25) at ff_cold
- Row decision_margin, met on the schematic: 33.7696 ns (at least 0) at ff_cold

sensor at ff_hot
----------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - trip_code
     - 18
     - 16
     - 20
     - 0.997
   * - step_mv
     - 149.83
     - 132.54
     - 160.29
     - 6.87
   * - common_mode_v
     - 1.2083
     - 1.0772
     - 1.3406
     - 0.0584
   * - settle_ns
     - 16.653
     - 15.063
     - 18.86
     - 0.799
   * - rise_time
     - 2.0192e-06
     - 1.2184e-06
     - 2.9562e-06
     - 3.76e-07
   * - fall_time
     - 4.9582e-06
     - 3.9736e-06
     - 5.6606e-06
     - 3.84e-07
   * - trip_up
     - 0.0031916
     - -0.0048157
     - 0.012561
     - 0.00376
   * - trip_down
     - -0.002582
     - -0.0096057
     - 0.0072641
     - 0.00384
   * - hysteresis_mv
     - 5.7736
     - 4.254
     - 7.9361
     - 0.915
   * - hysteresis_ratio
     - 0.038535
     - 0.028342
     - 0.053096
     - 0.00642
   * - delay_up
     - 1.2093e-07
     - 1.1972e-07
     - 1.2235e-07
     - 5.83e-10
   * - delay_down
     - 3.1754e-07
     - 3.1692e-07
     - 3.1829e-07
     - 3.47e-10
   * - comparator_delay_up_ns
     - 20.827
     - 19.62
     - 22.254
     - 0.583
   * - comparator_delay_down_ns
     - 17.441
     - 16.823
     - 18.188
     - 0.347
   * - comparator_delay_ns
     - 20.827
     - 19.62
     - 22.254
     - 0.583
   * - decision_margin_ns
     - 33.15
     - 30.224
     - 35.306
     - 1.12

- Row dac_step, met on the schematic: 149.826 mV (at least 40) at ff_hot
- Row hysteresis, met on the schematic: 0.0385354 (at most 0.25) at ff_hot
- Row decision_margin, met on the schematic: 33.1503 ns (at least 0) at ff_hot

sensor at ss_cold
-----------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - trip_code
     - 9
     - 7
     - 11
     - 0.994
   * - step_mv
     - 133.75
     - 90.16
     - 153.78
     - 14.6
   * - common_mode_v
     - 1.1353
     - 0.98551
     - 1.2946
     - 0.0676
   * - settle_ns
     - 27.647
     - 26.545
     - 34.972
     - 1.9
   * - rise_time
     - 2.197e-06
     - 1.2679e-06
     - 3.1237e-06
     - 3.92e-07
   * - fall_time
     - 5.1818e-06
     - 4.119e-06
     - 6.0189e-06
     - 4.19e-07
   * - trip_up
     - 0.0049698
     - -0.0043215
     - 0.014237
     - 0.00392
   * - trip_down
     - -0.0048178
     - -0.013189
     - 0.0058104
     - 0.00419
   * - hysteresis_mv
     - 9.7876
     - 5.4977
     - 15.363
     - 2.51
   * - hysteresis_ratio
     - 0.073176
     - 0.047492
     - 0.11571
     - 0.0189
   * - delay_up
     - 1.2319e-07
     - 1.2144e-07
     - 1.294e-07
     - 1.68e-09
   * - delay_down
     - 3.2157e-07
     - 3.2022e-07
     - 3.2625e-07
     - 1.3e-09
   * - comparator_delay_up_ns
     - 23.087
     - 21.342
     - 29.305
     - 1.68
   * - comparator_delay_down_ns
     - 21.469
     - 20.122
     - 26.148
     - 1.3
   * - comparator_delay_ns
     - 23.087
     - 21.342
     - 29.305
     - 1.68
   * - decision_margin_ns
     - 16.583
     - -0.3455
     - 19.614
     - 3.78

- Row dac_step, met on the schematic: 133.755 mV (at least 40) at ss_cold
- Row hysteresis, met on the schematic: 0.0731756 (at most 0.25) at ss_cold
- Row decision_margin, met on the schematic: 16.5826 ns (at least 0) at ss_cold

sensor at ss_hot
----------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - trip_code
     - 14
     - 13
     - 17
     - 0.944
   * - step_mv
     - 131.06
     - 106.33
     - 144.29
     - 10.8
   * - common_mode_v
     - 1.0382
     - 0.9038
     - 1.1574
     - 0.0548
   * - settle_ns
     - 17.604
     - 14.504
     - 18.41
     - 1.02
   * - rise_time
     - 2.2622e-06
     - 1.365e-06
     - 3.2096e-06
     - 3.88e-07
   * - fall_time
     - 5.2387e-06
     - 4.1818e-06
     - 6.0382e-06
     - 4.11e-07
   * - trip_up
     - 0.0056224
     - -0.0033501
     - 0.014904
     - 0.00387
   * - trip_down
     - -0.0053867
     - -0.013382
     - 0.0051818
     - 0.00411
   * - hysteresis_mv
     - 11.009
     - 7.5477
     - 15.621
     - 2.03
   * - hysteresis_ratio
     - 0.084004
     - 0.05993
     - 0.11915
     - 0.0153
   * - delay_up
     - 1.2469e-07
     - 1.23e-07
     - 1.2785e-07
     - 1.18e-09
   * - delay_down
     - 3.2182e-07
     - 3.2097e-07
     - 3.2366e-07
     - 7.87e-10
   * - comparator_delay_up_ns
     - 24.585
     - 22.896
     - 27.748
     - 1.18
   * - comparator_delay_down_ns
     - 21.723
     - 20.871
     - 23.556
     - 0.787
   * - comparator_delay_ns
     - 24.585
     - 22.896
     - 27.748
     - 1.18
   * - decision_margin_ns
     - 27.263
     - 24.351
     - 30.394
     - 1.64

- Row dac_step, met on the schematic: 131.055 mV (at least 40) at ss_hot
- Row hysteresis, met on the schematic: 0.0840037 (at most 0.25) at ss_hot
- Row decision_margin, met on the schematic: 27.2634 ns (at least 0) at ss_hot

sensor at tt
------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - trip_code
     - 13
     - 11
     - 15
     - 0.944
   * - step_mv
     - 148.86
     - 120.04
     - 162.58
     - 10.9
   * - common_mode_v
     - 1.1716
     - 1.0308
     - 1.3149
     - 0.0638
   * - settle_ns
     - 18.726
     - 16.889
     - 24.579
     - 1.82
   * - rise_time
     - 2.2186e-06
     - 1.347e-06
     - 3.1228e-06
     - 3.78e-07
   * - fall_time
     - 5.1969e-06
     - 4.19e-06
     - 5.9801e-06
     - 4e-07
   * - trip_up
     - 0.0051861
     - -0.00353
     - 0.014228
     - 0.00378
   * - trip_down
     - -0.0049694
     - -0.012801
     - 0.0051003
     - 0.004
   * - hysteresis_mv
     - 10.155
     - 6.9342
     - 14.47
     - 1.88
   * - hysteresis_ratio
     - 0.068222
     - 0.049995
     - 0.1028
     - 0.0129
   * - delay_up
     - 1.2127e-07
     - 1.2006e-07
     - 1.235e-07
     - 8.61e-10
   * - delay_down
     - 3.1898e-07
     - 3.1846e-07
     - 3.2057e-07
     - 5.56e-10
   * - comparator_delay_up_ns
     - 21.173
     - 19.965
     - 23.404
     - 0.861
   * - comparator_delay_down_ns
     - 18.881
     - 18.358
     - 20.475
     - 0.556
   * - comparator_delay_ns
     - 21.173
     - 19.965
     - 23.404
     - 0.861
   * - decision_margin_ns
     - 30.126
     - 21.458
     - 32.63
     - 2.49

- Row dac_step, met on the schematic: 148.859 mV (at least 40) at tt
- Row hysteresis, met on the schematic: 0.0682223 (at most 0.25) at tt
- Row decision_margin, met on the schematic: 30.1264 ns (at least 0) at tt

wake at ff_cold
---------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - done_time
     - 6.8631e-07
     - 6.8631e-07
     - 6.8631e-07
     - --
   * - supply_current
     - -0.0026332
     - -0.0027452
     - -0.0024063
     - 0.000114
   * - rf_in_at_done
     - 0.23207
     - 0.20658
     - 0.24322
     - 0.0139
   * - iref_v
     - 0.67518..0.67518
     - 0.67448
     - 0.67763
     - 0.000778
   * - code
     - 12
     - 10
     - 12
     - 0.919
   * - done_ns
     - 586.31
     - 586.31
     - 586.31
     - --
   * - power_mw
     - 5.2137
     - 4.7645
     - 5.4354
     - 0.226
   * - rf_in_at_done_v
     - 0.23207
     - 0.20658
     - 0.24322
     - 0.0139
   * - vmaster_settle_ns
     - 347.84
     - 347.81
     - 426.82
     - 24.9
   * - vbn_settle_ns
     - 360.36
     - 234.63
     - 360.88
     - 63.9
   * - vgb_settle_ns
     - 638.17
     - 543.79
     - 639
     - 37.9
   * - vga_settle_ns
     - 649.42
     - 546.82
     - 650.77
     - 41.6
   * - gate_gb_settle_ns
     - 675.57
     - 575.88
     - 678.27
     - 40.5
   * - gate_ga_settle_ns
     - 727.96
     - 443.06
     - 731.09
     - 117
   * - rf_in_settle_ns
     - 546.19
     - 519.42
     - 622.75
     - 36.9
   * - searched_code
     - 12
     - 10
     - 12
     - 0.919
   * - code_difference
     - 0
     - 0
     - 0
     - --
   * - gain_final_db
     - 14.417
     - 14.209
     - 14.661
     - 0.148
   * - gain_db
     - 14.417
     - 14.21
     - 14.662
     - 0.148
   * - wakeup_ns
     - 590
     - 530
     - 590
     - 23.9

- Row function_typical, met on the schematic: 14.4174 dB (at least 10) at ff_cold
- Row function, met on the schematic: 14.4174 dB (at least 10) at ff_cold
- Row wakeup, met on the schematic: 590 ns (at most 1000) at ff_cold
- Row active_power, met on the schematic: 5.21371 mW (at most 16) at ff_cold
- Row search_agreement, met on the schematic: 0 (at most 1) at ff_cold

wake at ss_hot
--------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - done_time
     - 6.8631e-07
     - 6.8631e-07
     - 6.8631e-07
     - --
   * - supply_current
     - -0.002377
     - -0.0024574
     - -0.002194
     - 9.51e-05
   * - rf_in_at_done
     - 0.18899
     - 0.18705
     - 0.2548
     - 0.0206
   * - iref_v
     - 0.63393..0.63393
     - 0.63282
     - 0.63708
     - 0.00101
   * - code
     - 15
     - 13
     - 16
     - 1.06
   * - done_ns
     - 586.31
     - 586.31
     - 586.31
     - --
   * - power_mw
     - 3.8507
     - 3.5543
     - 3.981
     - 0.154
   * - rf_in_at_done_v
     - 0.18899
     - 0.18705
     - 0.2548
     - 0.0206
   * - vmaster_settle_ns
     - 428.28
     - 349.12
     - 429.96
     - 41.8
   * - vbn_settle_ns
     - 498.48
     - 336.29
     - 499.83
     - 49.2
   * - vgb_settle_ns
     - 716.19
     - 633.48
     - 716.61
     - 36.3
   * - vga_settle_ns
     - 689.73
     - 596.82
     - 695.36
     - 42.4
   * - gate_gb_settle_ns
     - 826.5
     - 600.36
     - 826.92
     - 67
   * - gate_ga_settle_ns
     - 907.65
     - 897.65
     - 930.98
     - 13
   * - rf_in_settle_ns
     - 899.32
     - 719.21
     - 899.32
     - 52.9
   * - searched_code
     - 15
     - 13
     - 15
     - 0.876
   * - code_difference
     - 0
     - 0
     - 1
     - 0.422
   * - gain_final_db
     - 14.048
     - 13.868
     - 14.262
     - 0.12
   * - gain_db
     - 14.028
     - 13.852
     - 14.246
     - 0.116
   * - wakeup_ns
     - 790
     - 710
     - 800
     - 27.6

- Row function_typical, met on the schematic: 14.0281 dB (at least 10) at ss_hot
- Row function, met on the schematic: 14.0281 dB (at least 10) at ss_hot
- Row wakeup, met on the schematic: 790 ns (at most 1000) at ss_hot
- Row active_power, met on the schematic: 3.85071 mW (at most 16) at ss_hot
- Row search_agreement, met on the schematic: 0 (at most 1) at ss_hot
