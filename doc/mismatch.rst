Mismatch runs
=============

Written by ``benches/run_record.py`` from the outputs of ``make mismatch``; do not edit it by hand.

Each bench ran with fixed-seed mismatch samples at the corner named. The nominal column is the run without mismatch, and the sample columns give the least and greatest value over the samples and their standard deviation.

The line under each heading is signoff's list of the leaves that ran from their schematics. A leaf that it does not name ran from its extracted layout.

ac at ff_cold
-------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - code
     - 12
     - 8
     - 15
     - 1.73
   * - headroom_mv
     - 103.82
     - 91.147
     - 116.8
     - 6.02
   * - gain_db
     - 13.083
     - 12.477
     - 13.553
     - 0.239
   * - s11_db
     - -15.146
     - -16.852
     - -13.819
     - 0.685
   * - nf_db
     - 6.4209
     - 6.3331
     - 6.5508
     - 0.0539
   * - s11_untrimmed_db
     - -16.528
     - -17.268
     - -15.807
     - 0.366
   * - k_min
     - 3.431
     - 3.1909
     - 3.565
     - 0.0947
   * - b1_min
     - 0.39134
     - 0.36612
     - 0.40673
     - 0.0094

- Row gain, met on the schematic: 13.0829 dB (at least 10) at ff_cold
- Row s11, met on the schematic: -15.1459 dB (at most -9) at ff_cold
- Row s11_mismatch, met on the schematic: -13.8192 dB (at most -9) at ff_cold sample 9; 30 values from -16.852 to -13.819
- Row s11_untrimmed, measured on the schematic: -16.5279 dB (no limit) at ff_cold
- Row nf, missed on the schematic: 6.42086 dB (at most 5) at ff_cold
- Row nf_typical, missed on the schematic: 6.42086 dB (at most 3.5) at ff_cold
- Row stability_k, met on the schematic: 3.43098 (at least 1) at ff_cold
- Row stability_b, met on the schematic: 0.391337 (at least 0) at ff_cold
- Row gain_mismatch_corners, met on the schematic: 12.477 dB (at least 10) at ff_cold sample 22; 30 values from 12.477 to 13.553
- Row s11_mismatch_corners, met on the schematic: -13.8192 dB (at most -9) at ff_cold sample 9; 30 values from -16.852 to -13.819

ac at ff_hot
------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - code
     - 18
     - 14
     - 22
     - 1.68
   * - headroom_mv
     - 100.44
     - 90.403
     - 113.73
     - 6.05
   * - gain_db
     - 13.114
     - 12.79
     - 13.525
     - 0.163
   * - s11_db
     - -15.859
     - -16.605
     - -15.008
     - 0.389
   * - nf_db
     - 7.7168
     - 7.606
     - 7.8199
     - 0.0524
   * - s11_untrimmed_db
     - -18.494
     - -18.942
     - -18.155
     - 0.181
   * - k_min
     - 3.4462
     - 3.2302
     - 3.5719
     - 0.0871
   * - b1_min
     - 0.39739
     - 0.37432
     - 0.40889
     - 0.00898

- Row gain, met on the schematic: 13.1142 dB (at least 10) at ff_hot
- Row s11, met on the schematic: -15.8591 dB (at most -9) at ff_hot
- Row s11_mismatch, met on the schematic: -15.0081 dB (at most -9) at ff_hot sample 9; 30 values from -16.605 to -15.008
- Row s11_untrimmed, measured on the schematic: -18.494 dB (no limit) at ff_hot
- Row nf, missed on the schematic: 7.71684 dB (at most 5) at ff_hot
- Row nf_typical, missed on the schematic: 7.71684 dB (at most 3.5) at ff_hot
- Row stability_k, met on the schematic: 3.44624 (at least 1) at ff_hot
- Row stability_b, met on the schematic: 0.397388 (at least 0) at ff_hot
- Row gain_mismatch_corners, met on the schematic: 12.7897 dB (at least 10) at ff_hot sample 22; 30 values from 12.79 to 13.525
- Row s11_mismatch_corners, met on the schematic: -15.0081 dB (at most -9) at ff_hot sample 9; 30 values from -16.605 to -15.008

ac at ss_cold
-------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - code
     - 9
     - 5
     - 12
     - 1.8
   * - headroom_mv
     - 93.099
     - 70.635
     - 104.66
     - 7.37
   * - gain_db
     - 11.321
     - 10.392
     - 11.952
     - 0.408
   * - s11_db
     - -17.892
     - -18.746
     - -15.565
     - 0.856
   * - nf_db
     - 6.3817
     - 6.2097
     - 6.6375
     - 0.113
   * - s11_untrimmed_db
     - -18.511
     - -18.792
     - -18.083
     - 0.191
   * - k_min
     - 3.9288
     - 3.6093
     - 4.1013
     - 0.128
   * - b1_min
     - 0.43159
     - 0.40547
     - 0.45064
     - 0.011

- Row gain, met on the schematic: 11.3212 dB (at least 10) at ss_cold
- Row s11, met on the schematic: -17.8915 dB (at most -9) at ss_cold
- Row s11_mismatch, met on the schematic: -15.5652 dB (at most -9) at ss_cold sample 21; 30 values from -18.746 to -15.565
- Row s11_untrimmed, measured on the schematic: -18.5108 dB (no limit) at ss_cold
- Row nf, missed on the schematic: 6.38172 dB (at most 5) at ss_cold
- Row nf_typical, missed on the schematic: 6.38172 dB (at most 3.5) at ss_cold
- Row stability_k, met on the schematic: 3.92884 (at least 1) at ss_cold
- Row stability_b, met on the schematic: 0.431591 (at least 0) at ss_cold
- Row gain_mismatch_corners, met on the schematic: 10.3923 dB (at least 10) at ss_cold sample 22; 30 values from 10.392 to 11.952
- Row s11_mismatch_corners, met on the schematic: -15.5652 dB (at most -9) at ss_cold sample 21; 30 values from -18.746 to -15.565

ac at ss_hot
------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - code
     - 14
     - 11
     - 18
     - 1.55
   * - headroom_mv
     - 90.915
     - 56.32
     - 102.93
     - 9.63
   * - gain_db
     - 11.484
     - 11.003
     - 12.035
     - 0.233
   * - s11_db
     - -17.456
     - -17.963
     - -16.56
     - 0.358
   * - nf_db
     - 7.776
     - 7.5839
     - 7.9491
     - 0.0856
   * - s11_untrimmed_db
     - -16.488
     - -17.034
     - -15.957
     - 0.268
   * - k_min
     - 4.0607
     - 3.8026
     - 4.2183
     - 0.107
   * - b1_min
     - 0.43823
     - 0.421
     - 0.45522
     - 0.00757

- Row gain, met on the schematic: 11.4836 dB (at least 10) at ss_hot
- Row s11, met on the schematic: -17.4563 dB (at most -9) at ss_hot
- Row s11_mismatch, met on the schematic: -16.5599 dB (at most -9) at ss_hot sample 22; 30 values from -17.963 to -16.56
- Row s11_untrimmed, measured on the schematic: -16.4884 dB (no limit) at ss_hot
- Row nf, missed on the schematic: 7.77605 dB (at most 5) at ss_hot
- Row nf_typical, missed on the schematic: 7.77605 dB (at most 3.5) at ss_hot
- Row stability_k, met on the schematic: 4.06072 (at least 1) at ss_hot
- Row stability_b, met on the schematic: 0.438226 (at least 0) at ss_hot
- Row gain_mismatch_corners, met on the schematic: 11.0028 dB (at least 10) at ss_hot sample 22; 30 values from 11.003 to 12.035
- Row s11_mismatch_corners, met on the schematic: -16.5599 dB (at most -9) at ss_hot sample 22; 30 values from -17.963 to -16.56

ac at tt
--------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - code
     - 13
     - 9
     - 17
     - 1.73
   * - headroom_mv
     - 98.288
     - 87.305
     - 110.75
     - 5.81
   * - gain_db
     - 12.366
     - 11.891
     - 12.935
     - 0.246
   * - s11_db
     - -17.882
     - -18.606
     - -16.831
     - 0.42
   * - nf_db
     - 7.1206
     - 6.9709
     - 7.2774
     - 0.077
   * - s11_untrimmed_db
     - -18.62
     - -18.897
     - -18.306
     - 0.145
   * - k_min
     - 3.6679
     - 3.3984
     - 3.8068
     - 0.105
   * - b1_min
     - 0.41671
     - 0.39149
     - 0.42857
     - 0.00923

- Row gain, met on the schematic: 12.3661 dB (at least 10) at tt
- Row s11, met on the schematic: -17.8817 dB (at most -9) at tt
- Row s11_mismatch, met on the schematic: -16.8305 dB (at most -9) at tt sample 9; 30 values from -18.606 to -16.831
- Row s11_untrimmed, measured on the schematic: -18.6203 dB (no limit) at tt
- Row nf, missed on the schematic: 7.12058 dB (at most 5) at tt
- Row nf_typical, missed on the schematic: 7.12058 dB (at most 3.5) at tt
- Row stability_k, met on the schematic: 3.6679 (at least 1) at tt
- Row stability_b, met on the schematic: 0.416709 (at least 0) at tt
- Row gain_mismatch_corners, met on the schematic: 11.8906 dB (at least 10) at tt sample 22; 30 values from 11.891 to 12.935
- Row s11_mismatch_corners, met on the schematic: -16.8305 dB (at most -9) at tt sample 9; 30 values from -18.606 to -16.831

sensor at ff_cold
-----------------

Schematic of virma_comparator, sky130_fd_sc_hd__inv_2, virma_powerdown, virma_dac, virma_bias and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - trip_code
     - 11
     - 8
     - 15
     - 1.73
   * - step_mv
     - 154.99
     - 136.62
     - 170.47
     - 8.77
   * - common_mode_v
     - 1.3347
     - 1.1669
     - 1.4883
     - 0.0695
   * - settle_ns
     - 18.978
     - 16.395
     - 20.516
     - 1.03
   * - rise_time
     - 2.0823e-06
     - 9.4703e-07
     - 2.7912e-06
     - 4.13e-07
   * - fall_time
     - 5.0621e-06
     - 4.14e-06
     - 6.0227e-06
     - 4.02e-07
   * - trip_up
     - 0.0038226
     - -0.0075297
     - 0.010912
     - 0.00413
   * - trip_down
     - -0.0036211
     - -0.013227
     - 0.0055998
     - 0.00402
   * - hysteresis_mv
     - 7.4437
     - 3.3611
     - 14.634
     - 2.29
   * - hysteresis_ratio
     - 0.048026
     - 0.020848
     - 0.10311
     - 0.0156
   * - delay_up
     - 1.1643e-07
     - 1.1553e-07
     - 1.1736e-07
     - 4.38e-10
   * - delay_down
     - 3.1495e-07
     - 3.1405e-07
     - 3.1589e-07
     - 4.19e-10
   * - comparator_delay_up_ns
     - 16.327
     - 15.429
     - 17.264
     - 0.438
   * - comparator_delay_down_ns
     - 14.853
     - 13.952
     - 15.794
     - 0.419
   * - comparator_delay_ns
     - 16.327
     - 15.429
     - 17.264
     - 0.438
   * - decision_margin_ns
     - 35.869
     - 33.312
     - 39.679
     - 1.44

- Row dac_step, met on the schematic: 154.992 mV (at least 40) at ff_cold
- Row hysteresis, met on the schematic: 0.0480263 (at most 0.25) at ff_cold
- Row decision_margin, met on the schematic: 35.8691 ns (at least 0) at ff_cold

sensor at ff_hot
----------------

Schematic of virma_comparator, sky130_fd_sc_hd__inv_2, virma_powerdown, virma_dac, virma_bias and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - trip_code
     - 18
     - 14
     - 22
     - 1.68
   * - step_mv
     - 151
     - 129.46
     - 166.56
     - 7.41
   * - common_mode_v
     - 1.2069
     - 1.0633
     - 1.3334
     - 0.0561
   * - settle_ns
     - 17.135
     - 15.488
     - 18.748
     - 0.927
   * - rise_time
     - 1.9754e-06
     - 8.4495e-07
     - 2.7464e-06
     - 4.05e-07
   * - fall_time
     - 4.9219e-06
     - 4.0409e-06
     - 5.9483e-06
     - 3.99e-07
   * - trip_up
     - 0.0027536
     - -0.0085505
     - 0.010464
     - 0.00405
   * - trip_down
     - -0.0022194
     - -0.012483
     - 0.0065915
     - 0.00399
   * - hysteresis_mv
     - 4.973
     - 2.7736
     - 8.8217
     - 1.24
   * - hysteresis_ratio
     - 0.032934
     - 0.017123
     - 0.06138
     - 0.00877
   * - delay_up
     - 1.1789e-07
     - 1.1708e-07
     - 1.1907e-07
     - 3.98e-10
   * - delay_down
     - 3.1532e-07
     - 3.1452e-07
     - 3.1619e-07
     - 3.51e-10
   * - comparator_delay_up_ns
     - 17.794
     - 16.976
     - 18.969
     - 0.398
   * - comparator_delay_down_ns
     - 15.219
     - 14.418
     - 16.094
     - 0.351
   * - comparator_delay_ns
     - 17.794
     - 16.976
     - 18.969
     - 0.398
   * - decision_margin_ns
     - 36.339
     - 34.047
     - 39.358
     - 1.26

- Row dac_step, met on the schematic: 150.999 mV (at least 40) at ff_hot
- Row hysteresis, met on the schematic: 0.032934 (at most 0.25) at ff_hot
- Row decision_margin, met on the schematic: 36.3389 ns (at least 0) at ff_hot

sensor at ss_cold
-----------------

Schematic of virma_comparator, sky130_fd_sc_hd__inv_2, virma_powerdown, virma_dac, virma_bias and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - trip_code
     - 8
     - 4
     - 12
     - 1.86
   * - step_mv
     - 132.28
     - 96.695
     - 153.42
     - 11.4
   * - common_mode_v
     - 1.1479
     - 0.98711
     - 1.2805
     - 0.0646
   * - settle_ns
     - 26.437
     - 21.476
     - 32.447
     - 2.53
   * - rise_time
     - 2.1738e-06
     - 8.9481e-07
     - 2.8663e-06
     - 4.5e-07
   * - fall_time
     - 5.1612e-06
     - 4.1671e-06
     - 6.1819e-06
     - 4.32e-07
   * - trip_up
     - 0.0047378
     - -0.0080519
     - 0.011663
     - 0.0045
   * - trip_down
     - -0.0046122
     - -0.014819
     - 0.0053286
     - 0.00432
   * - hysteresis_mv
     - 9.35
     - 3.5364
     - 19.129
     - 3.18
   * - hysteresis_ratio
     - 0.070681
     - 0.026311
     - 0.15537
     - 0.0266
   * - delay_up
     - 1.1949e-07
     - 1.1813e-07
     - 1.2301e-07
     - 9.05e-10
   * - delay_down
     - 3.1831e-07
     - 3.1697e-07
     - 3.2149e-07
     - 8.9e-10
   * - comparator_delay_up_ns
     - 19.388
     - 18.032
     - 22.912
     - 0.905
   * - comparator_delay_down_ns
     - 18.206
     - 16.874
     - 21.391
     - 0.89
   * - comparator_delay_ns
     - 19.388
     - 18.032
     - 22.912
     - 0.905
   * - decision_margin_ns
     - 22.718
     - 15.684
     - 29.754
     - 3.4

- Row dac_step, met on the schematic: 132.285 mV (at least 40) at ss_cold
- Row hysteresis, met on the schematic: 0.0706807 (at most 0.25) at ss_cold
- Row decision_margin, met on the schematic: 22.7182 ns (at least 0) at ss_cold

sensor at ss_hot
----------------

Schematic of virma_comparator, sky130_fd_sc_hd__inv_2, virma_powerdown, virma_dac, virma_bias and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trip_code
     - 14
   * - step_mv
     - 132.02
   * - common_mode_v
     - 1.0376
   * - settle_ns
     - 23.269
   * - rise_time
     - 2.1944e-06
   * - fall_time
     - 5.1739e-06
   * - trip_up
     - 0.0049441
   * - trip_down
     - -0.0047392
   * - hysteresis_mv
     - 9.6833
   * - hysteresis_ratio
     - 0.073345
   * - delay_up
     - 1.2077e-07
   * - delay_down
     - 3.185e-07
   * - comparator_delay_up_ns
     - 20.669
   * - comparator_delay_down_ns
     - 18.404
   * - comparator_delay_ns
     - 20.669
   * - decision_margin_ns
     - 25.078

- Row dac_step, met on the schematic: 132.024 mV (at least 40) at ss_hot
- Row hysteresis, met on the schematic: 0.073345 (at most 0.25) at ss_hot
- Row decision_margin, met on the schematic: 25.0775 ns (at least 0) at ss_hot
- Failed: ``sensor ss_hot mismatch: 1 of 30 runs failed: the measure fall_time, trip_down found nothing, and other figures rest on it; see build/mismatch/run/spec/sensor/ss_hot_sample_24/run.log``

sensor at tt
------------

Schematic of virma_comparator, sky130_fd_sc_hd__inv_2, virma_powerdown, virma_dac, virma_bias and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - trip_code
     - 13
     - 9
     - 17
     - 1.73
   * - step_mv
     - 149.96
     - 118.56
     - 169.06
     - 10.8
   * - common_mode_v
     - 1.1704
     - 1.0152
     - 1.3144
     - 0.0622
   * - settle_ns
     - 19.708
     - 17.831
     - 22.438
     - 1.08
   * - rise_time
     - 2.1324e-06
     - 9.482e-07
     - 2.8432e-06
     - 4.23e-07
   * - fall_time
     - 5.1114e-06
     - 4.1707e-06
     - 6.1054e-06
     - 4.11e-07
   * - trip_up
     - 0.0043244
     - -0.007518
     - 0.011432
     - 0.00423
   * - trip_down
     - -0.0041142
     - -0.014054
     - 0.0052934
     - 0.00411
   * - hysteresis_mv
     - 8.4386
     - 4.0306
     - 16.006
     - 2.43
   * - hysteresis_ratio
     - 0.056271
     - 0.024326
     - 0.11061
     - 0.0177
   * - delay_up
     - 1.1795e-07
     - 1.169e-07
     - 1.1995e-07
     - 6.08e-10
   * - delay_down
     - 3.1616e-07
     - 3.1546e-07
     - 3.1795e-07
     - 5.13e-10
   * - comparator_delay_up_ns
     - 17.852
     - 16.804
     - 19.852
     - 0.608
   * - comparator_delay_down_ns
     - 16.065
     - 15.36
     - 17.85
     - 0.513
   * - comparator_delay_ns
     - 17.852
     - 16.804
     - 19.852
     - 0.608
   * - decision_margin_ns
     - 33.05
     - 27.321
     - 35.61
     - 1.62

- Row dac_step, met on the schematic: 149.963 mV (at least 40) at tt
- Row hysteresis, met on the schematic: 0.0562712 (at most 0.25) at tt
- Row decision_margin, met on the schematic: 33.0504 ns (at least 0) at tt

wake at ff_cold
---------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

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
     - -0.0026419
     - -0.0030563
     - -0.0023736
     - 0.000201
   * - rf_in_at_done
     - 0.23701
     - 0.20985
     - 0.25373
     - 0.0138
   * - iref_v
     - 0.67561..0.67561
     - 0.6748
     - 0.67699
     - 0.000729
   * - code
     - 12
     - 9
     - 15
     - 1.81
   * - done_ns
     - 586.31
     - 586.31
     - 586.31
     - --
   * - power_mw
     - 5.231
     - 4.6997
     - 6.0514
     - 0.399
   * - rf_in_at_done_v
     - 0.23701
     - 0.20985
     - 0.25373
     - 0.0138
   * - vmaster_settle_ns
     - 346.52
     - 266.64
     - 426.44
     - 37.7
   * - vbn_settle_ns
     - 350.36
     - 209.73
     - 429.24
     - 80
   * - vgb_settle_ns
     - 619.94
     - 460.98
     - 620.04
     - 52.2
   * - vga_settle_ns
     - 628.79
     - 457.33
     - 628.79
     - 55.5
   * - gate_gb_settle_ns
     - 659
     - 449.11
     - 658.9
     - 79.1
   * - gate_ga_settle_ns
     - 701.19
     - 461.08
     - 701.19
     - 101
   * - rf_in_settle_ns
     - 509.86
     - 469.21
     - 662.96
     - 53.3
   * - searched_code
     - 12
     - 9
     - 15
     - 1.81
   * - code_difference
     - 0
     - 0
     - 0
     - --
   * - gain_final_db
     - 14.459
     - 14.231
     - 14.792
     - 0.179
   * - gain_db
     - 14.458
     - 14.229
     - 14.792
     - 0.179
   * - wakeup_ns
     - 530
     - 440
     - 610
     - 65.2

- Row function_typical, met on the schematic: 14.458 dB (at least 10) at ff_cold
- Row function, met on the schematic: 14.458 dB (at least 10) at ff_cold
- Row wakeup, met on the schematic: 530 ns (at most 1000) at ff_cold
- Row active_power, met on the schematic: 5.23101 mW (at most 16) at ff_cold
- Row search_agreement, met on the schematic: 0 (at most 1) at ff_cold

wake at ss_hot
--------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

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
     - -0.0022829
     - -0.0025917
     - -0.002163
     - 0.000124
   * - rf_in_at_done
     - 0.21604
     - 0.20552
     - 0.29173
     - 0.033
   * - iref_v
     - 0.6343..0.6343
     - 0.63346
     - 0.63605
     - 0.000843
   * - code
     - 14
     - 12
     - 17
     - 1.51
   * - done_ns
     - 586.31
     - 586.31
     - 586.31
     - --
   * - power_mw
     - 3.6982
     - 3.504
     - 4.1986
     - 0.201
   * - rf_in_at_done_v
     - 0.21604
     - 0.20552
     - 0.29173
     - 0.033
   * - vmaster_settle_ns
     - 347.1
     - 346.72
     - 426.69
     - 41.1
   * - vbn_settle_ns
     - 439.63
     - 305.46
     - 465.36
     - 49.3
   * - vgb_settle_ns
     - 577.65
     - 411.92
     - 667.44
     - 81
   * - vga_settle_ns
     - 561.19
     - 547.75
     - 679
     - 52.6
   * - gate_gb_settle_ns
     - 717.23
     - 580.57
     - 779.63
     - 60.7
   * - gate_ga_settle_ns
     - 897.65
     - 867.75
     - 900.98
     - 12.8
   * - rf_in_settle_ns
     - 812.65
     - 636.29
     - 852.75
     - 81
   * - searched_code
     - 14
     - 13
     - 17
     - 1.34
   * - code_difference
     - 0
     - 0
     - 1
     - 0.316
   * - gain_final_db
     - 14.071
     - 13.916
     - 14.363
     - 0.139
   * - gain_db
     - 14.085
     - 13.926
     - 14.375
     - 0.14
   * - wakeup_ns
     - 410
     - 400
     - 610
     - 90.5

- Row function_typical, met on the schematic: 14.0851 dB (at least 10) at ss_hot
- Row function, met on the schematic: 14.0851 dB (at least 10) at ss_hot
- Row wakeup, met on the schematic: 410 ns (at most 1000) at ss_hot
- Row active_power, met on the schematic: 3.69825 mW (at most 16) at ss_hot
- Row search_agreement, met on the schematic: 0 (at most 1) at ss_hot
