Crossing runs
=============

Written by ``benches/run_record.py`` from the outputs of ``make crossings``; do not edit it by hand.

Each block's shortest bench ran once, without mismatch, at the crossings of the specification's supply, temperature and process ranges in ``benches/crossings/crossings.toml``.

The line under each heading is signoff's list of the leaves that ran from their schematics. A leaf that it does not name ran from its extracted layout.

ac at ff_high_rc_cold
---------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 6
   * - headroom_mv
     - 103.61
   * - gain_db
     - 12.197
   * - s11_db
     - -18.961
   * - nf_db
     - 6.2265
   * - s11_untrimmed_db
     - -17.49
   * - k_min
     - 3.4737
   * - b1_min
     - 0.42608

- Row gain, met on the schematic: 12.1975 dB (at least 10) at ff_high_rc_cold
- Row s11, met on the schematic: -18.9609 dB (at most -9) at ff_high_rc_cold
- Row s11_untrimmed, measured on the schematic: -17.4903 dB (no limit) at ff_high_rc_cold
- Row nf, missed on the schematic: 6.22652 dB (at most 5) at ff_high_rc_cold
- Row nf_typical, missed on the schematic: 6.22652 dB (at most 3.5) at ff_high_rc_cold
- Row stability_k, met on the schematic: 3.4737 (at least 1) at ff_high_rc_cold
- Row stability_b, met on the schematic: 0.426082 (at least 0) at ff_high_rc_cold

ac at ff_high_rc_hot
--------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 11
   * - headroom_mv
     - 106.27
   * - gain_db
     - 12.427
   * - s11_db
     - -18.612
   * - nf_db
     - 7.545
   * - s11_untrimmed_db
     - -18.853
   * - k_min
     - 3.581
   * - b1_min
     - 0.4335

- Row gain, met on the schematic: 12.4274 dB (at least 10) at ff_high_rc_hot
- Row s11, met on the schematic: -18.6119 dB (at most -9) at ff_high_rc_hot
- Row s11_untrimmed, measured on the schematic: -18.8533 dB (no limit) at ff_high_rc_hot
- Row nf, missed on the schematic: 7.545 dB (at most 5) at ff_high_rc_hot
- Row nf_typical, missed on the schematic: 7.545 dB (at most 3.5) at ff_high_rc_hot
- Row stability_k, met on the schematic: 3.58105 (at least 1) at ff_high_rc_hot
- Row stability_b, met on the schematic: 0.433499 (at least 0) at ff_high_rc_hot

ac at ff_hot_low_supply
-----------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 17
   * - headroom_mv
     - 86.004
   * - gain_db
     - 12.599
   * - s11_db
     - -16.776
   * - nf_db
     - 7.8137
   * - s11_untrimmed_db
     - -18.443
   * - k_min
     - 3.5874
   * - b1_min
     - 0.40372

- Row gain, met on the schematic: 12.5987 dB (at least 10) at ff_hot_low_supply
- Row s11, met on the schematic: -16.7764 dB (at most -9) at ff_hot_low_supply
- Row s11_untrimmed, measured on the schematic: -18.4428 dB (no limit) at ff_hot_low_supply
- Row nf, missed on the schematic: 7.81369 dB (at most 5) at ff_hot_low_supply
- Row nf_typical, missed on the schematic: 7.81369 dB (at most 3.5) at ff_hot_low_supply
- Row stability_k, met on the schematic: 3.58736 (at least 1) at ff_hot_low_supply
- Row stability_b, met on the schematic: 0.40372 (at least 0) at ff_hot_low_supply

ac at ss_cold_high_supply
-------------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 10
   * - headroom_mv
     - 102.63
   * - gain_db
     - 12.066
   * - s11_db
     - -18.618
   * - nf_db
     - 6.2331
   * - s11_untrimmed_db
     - -18.833
   * - k_min
     - 3.8722
   * - b1_min
     - 0.43772

- Row gain, met on the schematic: 12.0663 dB (at least 10) at ss_cold_high_supply
- Row s11, met on the schematic: -18.6177 dB (at most -9) at ss_cold_high_supply
- Row s11_untrimmed, measured on the schematic: -18.8333 dB (no limit) at ss_cold_high_supply
- Row nf, missed on the schematic: 6.23311 dB (at most 5) at ss_cold_high_supply
- Row nf_typical, missed on the schematic: 6.23311 dB (at most 3.5) at ss_cold_high_supply
- Row stability_k, met on the schematic: 3.8722 (at least 1) at ss_cold_high_supply
- Row stability_b, met on the schematic: 0.437716 (at least 0) at ss_cold_high_supply

ac at ss_low_rc_cold
--------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 15
   * - headroom_mv
     - 90.033
   * - gain_db
     - 12.203
   * - s11_db
     - -17
   * - nf_db
     - 6.5739
   * - s11_untrimmed_db
     - -18.548
   * - k_min
     - 3.8428
   * - b1_min
     - 0.40118

- Row gain, met on the schematic: 12.2033 dB (at least 10) at ss_low_rc_cold
- Row s11, met on the schematic: -16.9998 dB (at most -9) at ss_low_rc_cold
- Row s11_untrimmed, measured on the schematic: -18.548 dB (no limit) at ss_low_rc_cold
- Row nf, missed on the schematic: 6.57386 dB (at most 5) at ss_low_rc_cold
- Row nf_typical, missed on the schematic: 6.57386 dB (at most 3.5) at ss_low_rc_cold
- Row stability_k, met on the schematic: 3.84276 (at least 1) at ss_low_rc_cold
- Row stability_b, met on the schematic: 0.401182 (at least 0) at ss_low_rc_cold

ac at ss_low_rc_hot
-------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 23
   * - headroom_mv
     - 56.066
   * - gain_db
     - 12.283
   * - s11_db
     - -16.494
   * - nf_db
     - 7.8635
   * - s11_untrimmed_db
     - -17.424
   * - k_min
     - 4.0019
   * - b1_min
     - 0.41923

- Row gain, met on the schematic: 12.2825 dB (at least 10) at ss_low_rc_hot
- Row s11, met on the schematic: -16.4939 dB (at most -9) at ss_low_rc_hot
- Row s11_untrimmed, measured on the schematic: -17.4245 dB (no limit) at ss_low_rc_hot
- Row nf, missed on the schematic: 7.86351 dB (at most 5) at ss_low_rc_hot
- Row nf_typical, missed on the schematic: 7.86351 dB (at most 3.5) at ss_low_rc_hot
- Row stability_k, met on the schematic: 4.00194 (at least 1) at ss_low_rc_hot
- Row stability_b, met on the schematic: 0.41923 (at least 0) at ss_low_rc_hot

linearity at ff_high_rc_cold
----------------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 6
   * - pin_dbm
     - -30.002
   * - iip3_dbm
     - -10.759
   * - iip2_dbm
     - -8.8454

- Row iip3, met on the schematic: -10.7588 dBm (at least -12) at ff_high_rc_cold
- Row iip2, missed on the schematic: -8.84545 dBm (at least 15) at ff_high_rc_cold

linearity at ff_high_rc_hot
---------------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 11
   * - pin_dbm
     - -30.002
   * - iip3_dbm
     - -4.2151
   * - iip2_dbm
     - -4.014

- Row iip3, met on the schematic: -4.21509 dBm (at least -12) at ff_high_rc_hot
- Row iip2, missed on the schematic: -4.01397 dBm (at least 15) at ff_high_rc_hot

linearity at ff_hot_low_supply
------------------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 17
   * - pin_dbm
     - -30.002
   * - iip3_dbm
     - -3.4126
   * - iip2_dbm
     - -4.2638

- Row iip3, met on the schematic: -3.41261 dBm (at least -12) at ff_hot_low_supply
- Row iip2, missed on the schematic: -4.26378 dBm (at least 15) at ff_hot_low_supply

linearity at ss_cold_high_supply
--------------------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 10
   * - pin_dbm
     - -30.002
   * - iip3_dbm
     - -9.983
   * - iip2_dbm
     - -8.2945

- Row iip3, met on the schematic: -9.98301 dBm (at least -12) at ss_cold_high_supply
- Row iip2, missed on the schematic: -8.29455 dBm (at least 15) at ss_cold_high_supply

linearity at ss_low_rc_cold
---------------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 15
   * - pin_dbm
     - -30.002
   * - iip3_dbm
     - -8.4446
   * - iip2_dbm
     - -7.6933

- Row iip3, met on the schematic: -8.44458 dBm (at least -12) at ss_low_rc_cold
- Row iip2, missed on the schematic: -7.69328 dBm (at least 15) at ss_low_rc_cold

linearity at ss_low_rc_hot
--------------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 23
   * - pin_dbm
     - -30.002
   * - iip3_dbm
     - -4.549
   * - iip2_dbm
     - -4.7156

- Row iip3, met on the schematic: -4.549 dBm (at least -12) at ss_low_rc_hot
- Row iip2, missed on the schematic: -4.71563 dBm (at least 15) at ss_low_rc_hot

powerdown at ff_high_rc_cold
----------------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - supply_current
     - -1.3093e-09
   * - iref_v
     - 1.8
   * - rf_out_v
     - 1.1159e-07..1.1159e-07
   * - rf_in_v
     - 5.4555e-16..5.4555e-16
   * - idd_ua
     - 0.0013093
   * - clamp
     - 2.1176e-12..2.6657e-10
   * - clamp_iref_int_na
     - 0.0021176
   * - clamp_vmaster_na
     - 0.26657
   * - clamp_vbn_na
     - 0.0036382
   * - clamp_vbc_na
     - 0.0098102
   * - clamp_vgb_na
     - 0.033755
   * - clamp_vga_na
     - 0.033755
   * - clamp_rf_out_na
     - 0.05561
   * - clamp_vbp_na
     - 0.015867
   * - clamp_vbl_na
     - 0.015853

- Row powerdown_current, met on the schematic: 0.00130932 uA (at most 5) at ff_high_rc_cold

powerdown at ff_high_rc_hot
---------------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - supply_current
     - -1.7825e-07
   * - iref_v
     - 1.8..1.8
   * - rf_out_v
     - 6.0675e-07..6.0675e-07
   * - rf_in_v
     - 2.2247e-12..2.2247e-12
   * - idd_ua
     - 0.17825
   * - clamp
     - 6.3795e-12..4.171e-10
   * - clamp_iref_int_na
     - 0.046075
   * - clamp_vmaster_na
     - 0.36693
   * - clamp_vbn_na
     - 0.0063795
   * - clamp_vbc_na
     - 0.01478
   * - clamp_vgb_na
     - 0.41709
   * - clamp_vga_na
     - 0.4171
   * - clamp_rf_out_na
     - 0.23532
   * - clamp_vbp_na
     - 0.2679
   * - clamp_vbl_na
     - 0.16065

- Row powerdown_current, met on the schematic: 0.178248 uA (at most 5) at ff_high_rc_hot

powerdown at ff_hot_low_supply
------------------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - supply_current
     - -9.6929e-08
   * - iref_v
     - 1.8..1.8
   * - rf_out_v
     - 6.022e-07..6.022e-07
   * - rf_in_v
     - 1.6563e-12..1.6563e-12
   * - idd_ua
     - 0.096929
   * - clamp
     - 5.2308e-12..3.6373e-10
   * - clamp_iref_int_na
     - 0.1452
   * - clamp_vmaster_na
     - 0.19595
   * - clamp_vbn_na
     - 0.0052308
   * - clamp_vbc_na
     - 0.01157
   * - clamp_vgb_na
     - 0.36372
   * - clamp_vga_na
     - 0.36373
   * - clamp_rf_out_na
     - 0.20877
   * - clamp_vbp_na
     - 0.25465
   * - clamp_vbl_na
     - 0.15032

- Row powerdown_current, met on the schematic: 0.0969285 uA (at most 5) at ff_hot_low_supply

powerdown at ss_cold_high_supply
--------------------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - supply_current
     - -9.4034e-10
   * - iref_v
     - 1.8
   * - rf_out_v
     - 1.4388e-07..1.4388e-07
   * - rf_in_v
     - 2.702e-16..2.702e-16
   * - idd_ua
     - 0.00094034
   * - clamp
     - 2.3703e-12..1.9831e-10
   * - clamp_iref_int_na
     - 0.0023703
   * - clamp_vmaster_na
     - 0.19831
   * - clamp_vbn_na
     - 0.0034607
   * - clamp_vbc_na
     - 0.010017
   * - clamp_vgb_na
     - 0.031519
   * - clamp_vga_na
     - 0.031519
   * - clamp_rf_out_na
     - 0.056026
   * - clamp_vbp_na
     - 0.015847
   * - clamp_vbl_na
     - 0.015843

- Row powerdown_current, met on the schematic: 0.000940342 uA (at most 5) at ss_cold_high_supply

powerdown at ss_low_rc_cold
---------------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - supply_current
     - -6.029e-10
   * - iref_v
     - 1.8
   * - rf_out_v
     - 1.3332e-07..1.3332e-07
   * - rf_in_v
     - 2.8856e-16..2.8856e-16
   * - idd_ua
     - 0.0006029
   * - clamp
     - 1.6243e-12..1.1796e-10
   * - clamp_iref_int_na
     - 0.0016243
   * - clamp_vmaster_na
     - 0.11796
   * - clamp_vbn_na
     - 0.0032385
   * - clamp_vbc_na
     - 0.0066159
   * - clamp_vgb_na
     - 0.021845
   * - clamp_vga_na
     - 0.021845
   * - clamp_rf_out_na
     - 0.043757
   * - clamp_vbp_na
     - 0.01297
   * - clamp_vbl_na
     - 0.012963

- Row powerdown_current, met on the schematic: 0.000602898 uA (at most 5) at ss_low_rc_cold

powerdown at ss_low_rc_hot
--------------------------

Schematic of virma_powerdown, virma_dac, virma_bias, virma_comparator, sky130_fd_sc_hd__inv_2 and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - supply_current
     - -6.8954e-09
   * - iref_v
     - 1.8..1.8
   * - rf_out_v
     - 4.8003e-07..4.8003e-07
   * - rf_in_v
     - 6.6482e-13..6.6482e-13
   * - idd_ua
     - 0.0068955
   * - clamp
     - 6.5444e-12..1.8524e-10
   * - clamp_iref_int_na
     - 0.046566
   * - clamp_vmaster_na
     - 0.1801
   * - clamp_vbn_na
     - 0.0065444
   * - clamp_vbc_na
     - 0.011586
   * - clamp_vgb_na
     - 0.18524
   * - clamp_vga_na
     - 0.18524
   * - clamp_rf_out_na
     - 0.11514
   * - clamp_vbp_na
     - 0.14602
   * - clamp_vbl_na
     - 0.078587

- Row powerdown_current, met on the schematic: 0.00689545 uA (at most 5) at ss_low_rc_hot

sensor at ff_high_rc_cold
-------------------------

Schematic of virma_comparator, sky130_fd_sc_hd__inv_2, virma_powerdown, virma_dac, virma_bias and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trip_code
     - 6
   * - step_mv
     - 223.19
   * - common_mode_v
     - 1.3195
   * - settle_ns
     - 22.476
   * - rise_time
     - 2.0835e-06
   * - fall_time
     - 5.0634e-06
   * - trip_up
     - 0.0038347
   * - trip_down
     - -0.003634
   * - hysteresis_mv
     - 7.4687
   * - hysteresis_ratio
     - 0.033463
   * - delay_up
     - 1.1389e-07
   * - delay_down
     - 3.1294e-07
   * - comparator_delay_up_ns
     - 13.786
   * - comparator_delay_down_ns
     - 12.839
   * - comparator_delay_ns
     - 13.786
   * - decision_margin_ns
     - 34.672

- Row dac_step, met on the schematic: 223.191 mV (at least 40) at ff_high_rc_cold
- Row hysteresis, met on the schematic: 0.0334633 (at most 0.25) at ff_high_rc_cold
- Row decision_margin, met on the schematic: 34.6719 ns (at least 0) at ff_high_rc_cold

sensor at ff_high_rc_hot
------------------------

Schematic of virma_comparator, sky130_fd_sc_hd__inv_2, virma_powerdown, virma_dac, virma_bias and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trip_code
     - 11
   * - step_mv
     - 223.93
   * - common_mode_v
     - 1.1888
   * - settle_ns
     - 19.258
   * - rise_time
     - 1.9761e-06
   * - fall_time
     - 4.9229e-06
   * - trip_up
     - 0.0027608
   * - trip_down
     - -0.0022286
   * - hysteresis_mv
     - 4.9894
   * - hysteresis_ratio
     - 0.022281
   * - delay_up
     - 1.1494e-07
   * - delay_down
     - 3.1321e-07
   * - comparator_delay_up_ns
     - 14.836
   * - comparator_delay_down_ns
     - 13.105
   * - comparator_delay_ns
     - 14.836
   * - decision_margin_ns
     - 37.383

- Row dac_step, met on the schematic: 223.934 mV (at least 40) at ff_high_rc_hot
- Row hysteresis, met on the schematic: 0.0222807 (at most 0.25) at ff_high_rc_hot
- Row decision_margin, met on the schematic: 37.3829 ns (at least 0) at ff_high_rc_hot

sensor at ff_hot_low_supply
---------------------------

Schematic of virma_comparator, sky130_fd_sc_hd__inv_2, virma_powerdown, virma_dac, virma_bias and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trip_code
     - 17
   * - step_mv
     - 114.96
   * - common_mode_v
     - 1.0102
   * - settle_ns
     - 16.188
   * - rise_time
     - 1.9662e-06
   * - fall_time
     - 4.9128e-06
   * - trip_up
     - 0.0026616
   * - trip_down
     - -0.0021281
   * - hysteresis_mv
     - 4.7897
   * - hysteresis_ratio
     - 0.041663
   * - delay_up
     - 1.2037e-07
   * - delay_down
     - 3.1696e-07
   * - comparator_delay_up_ns
     - 20.268
   * - comparator_delay_down_ns
     - 16.855
   * - comparator_delay_ns
     - 20.268
   * - decision_margin_ns
     - 34.43

- Row dac_step, met on the schematic: 114.963 mV (at least 40) at ff_hot_low_supply
- Row hysteresis, met on the schematic: 0.041663 (at most 0.25) at ff_hot_low_supply
- Row decision_margin, met on the schematic: 34.43 ns (at least 0) at ff_hot_low_supply

sensor at ss_cold_high_supply
-----------------------------

Schematic of virma_comparator, sky130_fd_sc_hd__inv_2, virma_powerdown, virma_dac, virma_bias and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trip_code
     - 10
   * - step_mv
     - 167.32
   * - common_mode_v
     - 1.3545
   * - settle_ns
     - 23.548
   * - rise_time
     - 2.203e-06
   * - fall_time
     - 5.1904e-06
   * - trip_up
     - 0.0050302
   * - trip_down
     - -0.004904
   * - hysteresis_mv
     - 9.9342
   * - hysteresis_ratio
     - 0.059373
   * - delay_up
     - 1.1707e-07
   * - delay_down
     - 3.1596e-07
   * - comparator_delay_up_ns
     - 16.971
   * - comparator_delay_down_ns
     - 15.862
   * - comparator_delay_ns
     - 16.971
   * - decision_margin_ns
     - 29.352

- Row dac_step, met on the schematic: 167.318 mV (at least 40) at ss_cold_high_supply
- Row hysteresis, met on the schematic: 0.0593732 (at most 0.25) at ss_cold_high_supply
- Row decision_margin, met on the schematic: 29.3523 ns (at least 0) at ss_cold_high_supply

sensor at ss_low_rc_cold
------------------------

Schematic of virma_comparator, sky130_fd_sc_hd__inv_2, virma_powerdown, virma_dac, virma_bias and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trip_code
     - 15
   * - step_mv
     - 89.916
   * - common_mode_v
     - 1.1436
   * - settle_ns
     - 19.659
   * - rise_time
     - 2.1748e-06
   * - fall_time
     - 5.1621e-06
   * - trip_up
     - 0.0047482
   * - trip_down
     - -0.0046208
   * - hysteresis_mv
     - 9.369
   * - hysteresis_ratio
     - 0.1042
   * - delay_up
     - 1.2351e-07
   * - delay_down
     - 3.2177e-07
   * - comparator_delay_up_ns
     - 23.407
   * - comparator_delay_down_ns
     - 21.665
   * - comparator_delay_ns
     - 23.407
   * - decision_margin_ns
     - 26.168

- Row dac_step, met on the schematic: 89.9163 mV (at least 40) at ss_low_rc_cold
- Row hysteresis, met on the schematic: 0.104197 (at most 0.25) at ss_low_rc_cold
- Row decision_margin, met on the schematic: 26.1684 ns (at least 0) at ss_low_rc_cold

sensor at ss_low_rc_hot
-----------------------

Schematic of virma_comparator, sky130_fd_sc_hd__inv_2, virma_powerdown, virma_dac, virma_bias and 1 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trip_code
     - 23
   * - step_mv
     - 79.305
   * - common_mode_v
     - 1.0458
   * - settle_ns
     - 17.547
   * - rise_time
     - 2.1932e-06
   * - fall_time
     - 5.1726e-06
   * - trip_up
     - 0.0049324
   * - trip_down
     - -0.0047259
   * - hysteresis_mv
     - 9.6583
   * - hysteresis_ratio
     - 0.12179
   * - delay_up
     - 1.2653e-07
   * - delay_down
     - 3.2296e-07
   * - comparator_delay_up_ns
     - 26.425
   * - comparator_delay_down_ns
     - 22.856
   * - comparator_delay_ns
     - 26.425
   * - decision_margin_ns
     - 25.034

- Row dac_step, met on the schematic: 79.3054 mV (at least 40) at ss_low_rc_hot
- Row hysteresis, met on the schematic: 0.121786 (at most 0.25) at ss_low_rc_hot
- Row decision_margin, met on the schematic: 25.0341 ns (at least 0) at ss_low_rc_hot
