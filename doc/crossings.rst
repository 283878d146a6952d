Crossing runs
=============

Written by ``benches/run_record.py`` from the outputs of ``make crossings``; do not edit it by hand. A case rerun alone replaces its section through the script's ``--update``, so a section can be from a later run than the others.

Each block's shortest bench ran once, without mismatch, at the crossings of the specification's supply, temperature and process ranges in ``benches/crossings/crossings.toml``. The ac bench, which runs the trim search, also ran at the specification's five corners and at tt with the reference current 25 % low and high (``tt_iref_low`` and ``tt_iref_high``). At ``ss_low_rc_hot``, where the search lands on its highest codes, it ran with fixed-seed mismatch samples under the project's seed and under a second seed, which its heading names. Those sections give the nominal run beside the least and greatest value over the samples and their standard deviation.

The line under each heading is signoff's list of the leaves that ran from their schematics. A leaf that it does not name ran from its extracted layout.

Trim
----

Least gain (dB) and largest S11 (dB) from 50 MHz to 1 GHz of each ac run below, without mismatch. The trimmed figures are the worse of the searched code and its two neighbours, and the untrimmed ones are at the reset code. Where a run had mismatch samples, the searched codes over them are given beside the nominal code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Codes under mismatch
     - Gain
     - Gain untrimmed
     - S11
     - S11 untrimmed
   * - ff_cold
     - 12
     - --
     - 13.007
     - 12.889
     - -15.054
     - -16.396
   * - ff_high_rc_cold
     - 6
     - --
     - 12.12
     - 12.955
     - -18.738
     - -17.325
   * - ff_high_rc_hot
     - 11
     - --
     - 12.349
     - 12.349
     - -18.369
     - -18.611
   * - ff_hot
     - 18
     - --
     - 13.03
     - 12.259
     - -15.721
     - -18.265
   * - ff_hot_low_supply
     - 17
     - --
     - 12.515
     - 11.824
     - -16.589
     - -18.221
   * - ss_cold
     - 9
     - --
     - 11.22
     - 11.598
     - -17.66
     - -18.239
   * - ss_cold_high_supply
     - 10
     - --
     - 11.972
     - 12.142
     - -18.362
     - -18.562
   * - ss_hot
     - 15
     - --
     - 11.522
     - 10.868
     - -17.383
     - -16.311
   * - ss_low_rc_cold
     - 15
     - --
     - 12.101
     - 11.538
     - -16.823
     - -18.285
   * - ss_low_rc_hot
     - 23
     - 21 to 26
     - 12.173
     - 10.771
     - -16.267
     - -17.207
   * - ss_low_rc_hot, seed 7
     - 23
     - 19 to 28
     - 12.173
     - 10.771
     - -16.267
     - -17.207
   * - tt
     - 13
     - --
     - 12.276
     - 11.983
     - -17.66
     - -18.369
   * - tt_iref_high
     - 9
     - --
     - 12.264
     - 12.561
     - -17.554
     - -17.554
   * - tt_iref_low
     - 20
     - --
     - 12.324
     - 11.065
     - -17.693
     - -17.319

ac at ff_cold
-------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 12
   * - headroom_mv
     - 102.72
   * - gain_db
     - 13.007
   * - s11_db
     - -15.054
   * - nf_db
     - 6.4036
   * - gain_untrimmed_db
     - 12.889
   * - s11_untrimmed_db
     - -16.396
   * - k_min
     - 3.6482
   * - b1_min
     - 0.41142

- Row gain, met on the schematic: 13.0068 dB (at least 10) at ff_cold
- Row s11, met on the schematic: -15.0538 dB (at most -9) at ff_cold
- Row s11_untrimmed, measured on the schematic: -16.3958 dB (no limit) at ff_cold
- Row nf, missed on the schematic: 6.40365 dB (at most 5) at ff_cold
- Row nf_typical, missed on the schematic: 6.40365 dB (at most 3.5) at ff_cold
- Row stability_k, met on the schematic: 3.64825 (at least 1) at ff_cold
- Row stability_b, met on the schematic: 0.411422 (at least 0) at ff_cold

ac at ff_high_rc_cold
---------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 6
   * - headroom_mv
     - 103.13
   * - gain_db
     - 12.12
   * - s11_db
     - -18.738
   * - nf_db
     - 6.2197
   * - gain_untrimmed_db
     - 12.955
   * - s11_untrimmed_db
     - -17.325
   * - k_min
     - 3.7316
   * - b1_min
     - 0.44634

- Row gain, met on the schematic: 12.1201 dB (at least 10) at ff_high_rc_cold
- Row s11, met on the schematic: -18.7378 dB (at most -9) at ff_high_rc_cold
- Row s11_untrimmed, measured on the schematic: -17.3247 dB (no limit) at ff_high_rc_cold
- Row nf, missed on the schematic: 6.21974 dB (at most 5) at ff_high_rc_cold
- Row nf_typical, missed on the schematic: 6.21974 dB (at most 3.5) at ff_high_rc_cold
- Row stability_k, met on the schematic: 3.73163 (at least 1) at ff_high_rc_cold
- Row stability_b, met on the schematic: 0.446341 (at least 0) at ff_high_rc_cold

ac at ff_high_rc_hot
--------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 11
   * - headroom_mv
     - 105.25
   * - gain_db
     - 12.349
   * - s11_db
     - -18.369
   * - nf_db
     - 7.5335
   * - gain_untrimmed_db
     - 12.349
   * - s11_untrimmed_db
     - -18.611
   * - k_min
     - 3.8704
   * - b1_min
     - 0.45504

- Row gain, met on the schematic: 12.3491 dB (at least 10) at ff_high_rc_hot
- Row s11, met on the schematic: -18.3687 dB (at most -9) at ff_high_rc_hot
- Row s11_untrimmed, measured on the schematic: -18.6111 dB (no limit) at ff_high_rc_hot
- Row nf, missed on the schematic: 7.53348 dB (at most 5) at ff_high_rc_hot
- Row nf_typical, missed on the schematic: 7.53348 dB (at most 3.5) at ff_high_rc_hot
- Row stability_k, met on the schematic: 3.87038 (at least 1) at ff_high_rc_hot
- Row stability_b, met on the schematic: 0.455039 (at least 0) at ff_high_rc_hot

ac at ff_hot
------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 18
   * - headroom_mv
     - 98.533
   * - gain_db
     - 13.03
   * - s11_db
     - -15.721
   * - nf_db
     - 7.6921
   * - gain_untrimmed_db
     - 12.259
   * - s11_untrimmed_db
     - -18.265
   * - k_min
     - 3.7075
   * - b1_min
     - 0.42234

- Row gain, met on the schematic: 13.0301 dB (at least 10) at ff_hot
- Row s11, met on the schematic: -15.7208 dB (at most -9) at ff_hot
- Row s11_untrimmed, measured on the schematic: -18.2649 dB (no limit) at ff_hot
- Row nf, missed on the schematic: 7.69213 dB (at most 5) at ff_hot
- Row nf_typical, missed on the schematic: 7.69213 dB (at most 3.5) at ff_hot
- Row stability_k, met on the schematic: 3.70748 (at least 1) at ff_hot
- Row stability_b, met on the schematic: 0.422342 (at least 0) at ff_hot

ac at ff_hot_low_supply
-----------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 17
   * - headroom_mv
     - 84.623
   * - gain_db
     - 12.515
   * - s11_db
     - -16.589
   * - nf_db
     - 7.793
   * - gain_untrimmed_db
     - 11.824
   * - s11_untrimmed_db
     - -18.221
   * - k_min
     - 3.8727
   * - b1_min
     - 0.42978

- Row gain, met on the schematic: 12.5147 dB (at least 10) at ff_hot_low_supply
- Row s11, met on the schematic: -16.5891 dB (at most -9) at ff_hot_low_supply
- Row s11_untrimmed, measured on the schematic: -18.2213 dB (no limit) at ff_hot_low_supply
- Row nf, missed on the schematic: 7.79297 dB (at most 5) at ff_hot_low_supply
- Row nf_typical, missed on the schematic: 7.79297 dB (at most 3.5) at ff_hot_low_supply
- Row stability_k, met on the schematic: 3.87271 (at least 1) at ff_hot_low_supply
- Row stability_b, met on the schematic: 0.429776 (at least 0) at ff_hot_low_supply

ac at ss_cold
-------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 9
   * - headroom_mv
     - 90.964
   * - gain_db
     - 11.22
   * - s11_db
     - -17.66
   * - nf_db
     - 6.3741
   * - gain_untrimmed_db
     - 11.598
   * - s11_untrimmed_db
     - -18.239
   * - k_min
     - 4.3496
   * - b1_min
     - 0.45713

- Row gain, met on the schematic: 11.2202 dB (at least 10) at ss_cold
- Row s11, met on the schematic: -17.6604 dB (at most -9) at ss_cold
- Row s11_untrimmed, measured on the schematic: -18.239 dB (no limit) at ss_cold
- Row nf, missed on the schematic: 6.37408 dB (at most 5) at ss_cold
- Row nf_typical, missed on the schematic: 6.37408 dB (at most 3.5) at ss_cold
- Row stability_k, met on the schematic: 4.34962 (at least 1) at ss_cold
- Row stability_b, met on the schematic: 0.457129 (at least 0) at ss_cold

ac at ss_cold_high_supply
-------------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 10
   * - headroom_mv
     - 100.24
   * - gain_db
     - 11.972
   * - s11_db
     - -18.362
   * - nf_db
     - 6.2237
   * - gain_untrimmed_db
     - 12.142
   * - s11_untrimmed_db
     - -18.562
   * - k_min
     - 4.2803
   * - b1_min
     - 0.46711

- Row gain, met on the schematic: 11.9723 dB (at least 10) at ss_cold_high_supply
- Row s11, met on the schematic: -18.3624 dB (at most -9) at ss_cold_high_supply
- Row s11_untrimmed, measured on the schematic: -18.5623 dB (no limit) at ss_cold_high_supply
- Row nf, missed on the schematic: 6.22368 dB (at most 5) at ss_cold_high_supply
- Row nf_typical, missed on the schematic: 6.22368 dB (at most 3.5) at ss_cold_high_supply
- Row stability_k, met on the schematic: 4.28034 (at least 1) at ss_cold_high_supply
- Row stability_b, met on the schematic: 0.467108 (at least 0) at ss_cold_high_supply

ac at ss_hot
------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 15
   * - headroom_mv
     - 87.387
   * - gain_db
     - 11.522
   * - s11_db
     - -17.383
   * - nf_db
     - 7.706
   * - gain_untrimmed_db
     - 10.868
   * - s11_untrimmed_db
     - -16.311
   * - k_min
     - 4.5344
   * - b1_min
     - 0.46801

- Row gain, met on the schematic: 11.5222 dB (at least 10) at ss_hot
- Row s11, met on the schematic: -17.3832 dB (at most -9) at ss_hot
- Row s11_untrimmed, measured on the schematic: -16.3112 dB (no limit) at ss_hot
- Row nf, missed on the schematic: 7.70599 dB (at most 5) at ss_hot
- Row nf_typical, missed on the schematic: 7.70599 dB (at most 3.5) at ss_hot
- Row stability_k, met on the schematic: 4.53438 (at least 1) at ss_hot
- Row stability_b, met on the schematic: 0.468012 (at least 0) at ss_hot

ac at ss_low_rc_cold
--------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 15
   * - headroom_mv
     - 88.058
   * - gain_db
     - 12.101
   * - s11_db
     - -16.823
   * - nf_db
     - 6.5573
   * - gain_untrimmed_db
     - 11.538
   * - s11_untrimmed_db
     - -18.285
   * - k_min
     - 4.2524
   * - b1_min
     - 0.4359

- Row gain, met on the schematic: 12.1006 dB (at least 10) at ss_low_rc_cold
- Row s11, met on the schematic: -16.823 dB (at most -9) at ss_low_rc_cold
- Row s11_untrimmed, measured on the schematic: -18.2849 dB (no limit) at ss_low_rc_cold
- Row nf, missed on the schematic: 6.55727 dB (at most 5) at ss_low_rc_cold
- Row nf_typical, missed on the schematic: 6.55727 dB (at most 3.5) at ss_low_rc_cold
- Row stability_k, met on the schematic: 4.25242 (at least 1) at ss_low_rc_cold
- Row stability_b, met on the schematic: 0.435904 (at least 0) at ss_low_rc_cold

ac at ss_low_rc_hot
-------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - code
     - 23
     - 21
     - 26
     - 1.28
   * - headroom_mv
     - 59.01
     - 28.879
     - 91.146
     - 18
   * - gain_db
     - 12.173
     - 11.988
     - 12.407
     - 0.124
   * - s11_db
     - -16.267
     - -17.034
     - -15.661
     - 0.327
   * - nf_db
     - 7.8407
     - 7.758
     - 7.9619
     - 0.0488
   * - gain_untrimmed_db
     - 10.771
     - 10.564
     - 11.007
     - 0.107
   * - s11_untrimmed_db
     - -17.207
     - -17.54
     - -16.881
     - 0.173
   * - k_min
     - 4.4238
     - 4.107
     - 4.7251
     - 0.15
   * - b1_min
     - 0.45718
     - 0.43029
     - 0.48867
     - 0.0141

- Row gain, met on the schematic: 12.1727 dB (at least 10) at ss_low_rc_hot
- Row s11, met on the schematic: -16.2674 dB (at most -9) at ss_low_rc_hot
- Row s11_mismatch, met on the schematic: -15.6607 dB (at most -9) at ss_low_rc_hot sample 4; 30 values from -17.034 to -15.661
- Row s11_untrimmed, measured on the schematic: -17.2069 dB (no limit) at ss_low_rc_hot
- Row nf, missed on the schematic: 7.84066 dB (at most 5) at ss_low_rc_hot
- Row nf_typical, missed on the schematic: 7.84066 dB (at most 3.5) at ss_low_rc_hot
- Row stability_k, met on the schematic: 4.42383 (at least 1) at ss_low_rc_hot
- Row stability_b, met on the schematic: 0.45718 (at least 0) at ss_low_rc_hot
- Row gain_mismatch_corners, met on the schematic: 11.9883 dB (at least 10) at ss_low_rc_hot sample 12; 30 values from 11.988 to 12.407
- Row s11_mismatch_corners, met on the schematic: -15.6607 dB (at most -9) at ss_low_rc_hot sample 4; 30 values from -17.034 to -15.661

ac at ss_low_rc_hot, seed 7
---------------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - code
     - 23
     - 19
     - 28
     - 1.79
   * - headroom_mv
     - 59.01
     - 3.1986
     - 86.885
     - 20.7
   * - gain_db
     - 12.173
     - 11.864
     - 12.301
     - 0.101
   * - s11_db
     - -16.267
     - -17.016
     - -15.268
     - 0.351
   * - nf_db
     - 7.8407
     - 7.6978
     - 7.9821
     - 0.0582
   * - gain_untrimmed_db
     - 10.771
     - 10.467
     - 10.966
     - 0.118
   * - s11_untrimmed_db
     - -17.207
     - -17.464
     - -16.789
     - 0.171
   * - k_min
     - 4.4238
     - 4.254
     - 4.6579
     - 0.109
   * - b1_min
     - 0.45718
     - 0.43976
     - 0.48967
     - 0.0118

- Row gain, met on the schematic: 12.1727 dB (at least 10) at ss_low_rc_hot
- Row s11, met on the schematic: -16.2674 dB (at most -9) at ss_low_rc_hot
- Row s11_mismatch, met on the schematic: -15.2677 dB (at most -9) at ss_low_rc_hot sample 70016; 30 values from -17.016 to -15.268
- Row s11_untrimmed, measured on the schematic: -17.2069 dB (no limit) at ss_low_rc_hot
- Row nf, missed on the schematic: 7.84066 dB (at most 5) at ss_low_rc_hot
- Row nf_typical, missed on the schematic: 7.84066 dB (at most 3.5) at ss_low_rc_hot
- Row stability_k, met on the schematic: 4.42383 (at least 1) at ss_low_rc_hot
- Row stability_b, met on the schematic: 0.45718 (at least 0) at ss_low_rc_hot
- Row gain_mismatch_corners, met on the schematic: 11.8639 dB (at least 10) at ss_low_rc_hot sample 70016; 30 values from 11.864 to 12.301
- Row s11_mismatch_corners, met on the schematic: -15.2677 dB (at most -9) at ss_low_rc_hot sample 70016; 30 values from -17.016 to -15.268

ac at tt
--------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 13
   * - headroom_mv
     - 96.457
   * - gain_db
     - 12.276
   * - s11_db
     - -17.66
   * - nf_db
     - 7.1062
   * - gain_untrimmed_db
     - 11.983
   * - s11_untrimmed_db
     - -18.369
   * - k_min
     - 4.0183
   * - b1_min
     - 0.44539

- Row gain, met on the schematic: 12.2763 dB (at least 10) at tt
- Row s11, met on the schematic: -17.6599 dB (at most -9) at tt
- Row s11_untrimmed, measured on the schematic: -18.3689 dB (no limit) at tt
- Row nf, missed on the schematic: 7.10619 dB (at most 5) at tt
- Row nf_typical, missed on the schematic: 7.10619 dB (at most 3.5) at tt
- Row stability_k, met on the schematic: 4.01835 (at least 1) at tt
- Row stability_b, met on the schematic: 0.445394 (at least 0) at tt

ac at tt_iref_high
------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 9
   * - headroom_mv
     - 96.43
   * - gain_db
     - 12.264
   * - s11_db
     - -17.554
   * - nf_db
     - 7.1104
   * - gain_untrimmed_db
     - 12.561
   * - s11_untrimmed_db
     - -17.554
   * - k_min
     - 4.0205
   * - b1_min
     - 0.44584

- Row gain, met on the schematic: 12.2645 dB (at least 10) at tt_iref_high
- Row s11, met on the schematic: -17.5544 dB (at most -9) at tt_iref_high
- Row s11_untrimmed, measured on the schematic: -17.5544 dB (no limit) at tt_iref_high
- Row nf, missed on the schematic: 7.11043 dB (at most 5) at tt_iref_high
- Row nf_typical, missed on the schematic: 7.11043 dB (at most 3.5) at tt_iref_high
- Row stability_k, met on the schematic: 4.02049 (at least 1) at tt_iref_high
- Row stability_b, met on the schematic: 0.445838 (at least 0) at tt_iref_high

ac at tt_iref_low
-----------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 20
   * - headroom_mv
     - 96.563
   * - gain_db
     - 12.324
   * - s11_db
     - -17.693
   * - nf_db
     - 7.0893
   * - gain_untrimmed_db
     - 11.065
   * - s11_untrimmed_db
     - -17.319
   * - k_min
     - 4.0199
   * - b1_min
     - 0.44573

- Row gain, met on the schematic: 12.3236 dB (at least 10) at tt_iref_low
- Row s11, met on the schematic: -17.6933 dB (at most -9) at tt_iref_low
- Row s11_untrimmed, measured on the schematic: -17.3194 dB (no limit) at tt_iref_low
- Row nf, missed on the schematic: 7.08926 dB (at most 5) at tt_iref_low
- Row nf_typical, missed on the schematic: 7.08926 dB (at most 3.5) at tt_iref_low
- Row stability_k, met on the schematic: 4.01995 (at least 1) at tt_iref_low
- Row stability_b, met on the schematic: 0.445726 (at least 0) at tt_iref_low

linearity at ff_high_rc_cold
----------------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 6
   * - pin_dbm
     - -30.002
   * - iip3_dbm
     - -10.616
   * - iip2_dbm
     - -8.6596

- Row iip3, met on the schematic: -10.616 dBm (at least -12) at ff_high_rc_cold
- Row iip2, missed on the schematic: -8.65964 dBm (at least 15) at ff_high_rc_cold

linearity at ff_high_rc_hot
---------------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 11
   * - pin_dbm
     - -30.002
   * - iip3_dbm
     - -4.3434
   * - iip2_dbm
     - -3.875

- Row iip3, met on the schematic: -4.34344 dBm (at least -12) at ff_high_rc_hot
- Row iip2, missed on the schematic: -3.87496 dBm (at least 15) at ff_high_rc_hot

linearity at ff_hot_low_supply
------------------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 17
   * - pin_dbm
     - -30.002
   * - iip3_dbm
     - -3.8054
   * - iip2_dbm
     - -4.1421

- Row iip3, met on the schematic: -3.80536 dBm (at least -12) at ff_hot_low_supply
- Row iip2, missed on the schematic: -4.14213 dBm (at least 15) at ff_hot_low_supply

linearity at ss_cold_high_supply
--------------------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 10
   * - pin_dbm
     - -30.002
   * - iip3_dbm
     - -9.8239
   * - iip2_dbm
     - -8.1786

- Row iip3, met on the schematic: -9.82387 dBm (at least -12) at ss_cold_high_supply
- Row iip2, missed on the schematic: -8.17858 dBm (at least 15) at ss_cold_high_supply

linearity at ss_low_rc_cold
---------------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 15
   * - pin_dbm
     - -30.002
   * - iip3_dbm
     - -8.2576
   * - iip2_dbm
     - -7.6132

- Row iip3, met on the schematic: -8.25759 dBm (at least -12) at ss_low_rc_cold
- Row iip2, missed on the schematic: -7.61322 dBm (at least 15) at ss_low_rc_cold

linearity at ss_low_rc_hot
--------------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 23
   * - pin_dbm
     - -30.002
   * - iip3_dbm
     - -4.9451
   * - iip2_dbm
     - -4.7647

- Row iip3, met on the schematic: -4.9451 dBm (at least -12) at ss_low_rc_hot
- Row iip2, missed on the schematic: -4.76474 dBm (at least 15) at ss_low_rc_hot

powerdown at ff_high_rc_cold
----------------------------

Schematic of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__o31ai_1, sky130_fd_sc_hd__o41ai_1 and 32 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - supply_current
     - -5.0659e-09
   * - iref_v
     - 1.8
   * - rf_out_v
     - 8.5535e-08..8.5535e-08
   * - rf_in_v
     - 3.8314e-12..3.8314e-12
   * - idd_ua
     - 0.0050659
   * - clamp
     - 1.6624e-12..2.0586e-10
   * - clamp_iref_int_na
     - 0.0016624
   * - clamp_vmaster_na
     - 0.20586
   * - clamp_vbn_na
     - 0.0020443
   * - clamp_vbc_na
     - 0.0078792
   * - clamp_vgb_na
     - 0.10129
   * - clamp_vga_na
     - 0.099832
   * - clamp_rf_out_na
     - 0.04263
   * - clamp_vbp_na
     - 0.014674
   * - clamp_vbl_na
     - 0.014667

- Row powerdown_current, met on the schematic: 0.00506591 uA (at most 5) at ff_high_rc_cold

powerdown at ff_high_rc_hot
---------------------------

Schematic of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__o31ai_1, sky130_fd_sc_hd__o41ai_1 and 32 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - supply_current
     - -2.0589e-07
   * - iref_v
     - 1.8..1.8
   * - rf_out_v
     - 4.9659e-07..4.9659e-07
   * - rf_in_v
     - 4.2922e-12..4.2922e-12
   * - idd_ua
     - 0.20589
   * - clamp
     - 4.0882e-12..4.3778e-10
   * - clamp_iref_int_na
     - 0.037688
   * - clamp_vmaster_na
     - 0.306
   * - clamp_vbn_na
     - 0.0040882
   * - clamp_vbc_na
     - 0.012443
   * - clamp_vgb_na
     - 0.43778
   * - clamp_vga_na
     - 0.43319
   * - clamp_rf_out_na
     - 0.19258
   * - clamp_vbp_na
     - 0.25099
   * - clamp_vbl_na
     - 0.15049

- Row powerdown_current, met on the schematic: 0.205892 uA (at most 5) at ff_high_rc_hot

powerdown at ff_hot_low_supply
------------------------------

Schematic of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__o31ai_1, sky130_fd_sc_hd__o41ai_1 and 32 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - supply_current
     - -1.1781e-07
   * - iref_v
     - 1.8..1.8
   * - rf_out_v
     - 5.0447e-07..5.0447e-07
   * - rf_in_v
     - 4.2876e-12
   * - idd_ua
     - 0.11781
   * - clamp
     - 3.568e-12..3.8476e-10
   * - clamp_iref_int_na
     - 0.12162
   * - clamp_vmaster_na
     - 0.16829
   * - clamp_vbn_na
     - 0.003568
   * - clamp_vbc_na
     - 0.010081
   * - clamp_vgb_na
     - 0.38476
   * - clamp_vga_na
     - 0.38155
   * - clamp_rf_out_na
     - 0.17487
   * - clamp_vbp_na
     - 0.2424
   * - clamp_vbl_na
     - 0.14309

- Row powerdown_current, met on the schematic: 0.117814 uA (at most 5) at ff_hot_low_supply

powerdown at ss_cold_high_supply
--------------------------------

Schematic of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__o31ai_1, sky130_fd_sc_hd__o41ai_1 and 32 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - supply_current
     - -4.0239e-09
   * - iref_v
     - 1.8
   * - rf_out_v
     - 1.1767e-07..1.1767e-07
   * - rf_in_v
     - 2.4663e-12..2.4663e-12
   * - idd_ua
     - 0.0040239
   * - clamp
     - 1.9615e-12..1.609e-10
   * - clamp_iref_int_na
     - 0.0019614
   * - clamp_vmaster_na
     - 0.1609
   * - clamp_vbn_na
     - 0.0021307
   * - clamp_vbc_na
     - 0.0084255
   * - clamp_vgb_na
     - 0.10517
   * - clamp_vga_na
     - 0.10457
   * - clamp_rf_out_na
     - 0.045808
   * - clamp_vbp_na
     - 0.014811
   * - clamp_vbl_na
     - 0.014809

- Row powerdown_current, met on the schematic: 0.00402393 uA (at most 5) at ss_cold_high_supply

powerdown at ss_low_rc_cold
---------------------------

Schematic of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__o31ai_1, sky130_fd_sc_hd__o41ai_1 and 32 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - supply_current
     - -2.4881e-09
   * - iref_v
     - 1.8
   * - rf_out_v
     - 1.1287e-07..1.1287e-07
   * - rf_in_v
     - 3.5167e-12..3.5167e-12
   * - idd_ua
     - 0.0024881
   * - clamp
     - 1.3893e-12..9.9532e-11
   * - clamp_iref_int_na
     - 0.0013893
   * - clamp_vmaster_na
     - 0.099532
   * - clamp_vbn_na
     - 0.0021357
   * - clamp_vbc_na
     - 0.005854
   * - clamp_vgb_na
     - 0.087286
   * - clamp_vga_na
     - 0.087033
   * - clamp_rf_out_na
     - 0.037031
   * - clamp_vbp_na
     - 0.012399
   * - clamp_vbl_na
     - 0.012399

- Row powerdown_current, met on the schematic: 0.00248808 uA (at most 5) at ss_low_rc_cold

powerdown at ss_low_rc_hot
--------------------------

Schematic of sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__nor2_1, sky130_fd_sc_hd__o31ai_1, sky130_fd_sc_hd__o41ai_1 and 32 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - supply_current
     - -9.2126e-09
   * - iref_v
     - 1.8..1.8
   * - rf_out_v
     - 4.2616e-07..4.2616e-07
   * - rf_in_v
     - 2.2565e-12..2.2565e-12
   * - idd_ua
     - 0.0092126
   * - clamp
     - 4.7834e-12..2.3796e-10
   * - clamp_iref_int_na
     - 0.041333
   * - clamp_vmaster_na
     - 0.16063
   * - clamp_vbn_na
     - 0.0047834
   * - clamp_vbc_na
     - 0.010445
   * - clamp_vgb_na
     - 0.23796
   * - clamp_vga_na
     - 0.23779
   * - clamp_rf_out_na
     - 0.1022
   * - clamp_vbp_na
     - 0.14
   * - clamp_vbl_na
     - 0.075349

- Row powerdown_current, met on the schematic: 0.00921261 uA (at most 5) at ss_low_rc_hot

sensor at ff_high_rc_cold
-------------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trip_code
     - 6
   * - step_mv
     - 221.53
   * - common_mode_v
     - 1.3207
   * - settle_ns
     - 25.032
   * - rise_time
     - 2.1596e-06
   * - fall_time
     - 5.1395e-06
   * - trip_up
     - 0.0045961
   * - trip_down
     - -0.0043953
   * - hysteresis_mv
     - 8.9914
   * - hysteresis_ratio
     - 0.040588
   * - delay_up
     - 1.1638e-07
   * - delay_down
     - 3.1498e-07
   * - comparator_delay_up_ns
     - 16.277
   * - comparator_delay_down_ns
     - 14.884
   * - comparator_delay_ns
     - 16.277
   * - decision_margin_ns
     - 28.364

- Row dac_step, met on the schematic: 221.53 mV (at least 40) at ff_high_rc_cold
- Row hysteresis, met on the schematic: 0.0405877 (at most 0.25) at ff_high_rc_cold
- Row decision_margin, met on the schematic: 28.3639 ns (at least 0) at ff_high_rc_cold

sensor at ff_high_rc_hot
------------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trip_code
     - 11
   * - step_mv
     - 222.73
   * - common_mode_v
     - 1.1902
   * - settle_ns
     - 22.294
   * - rise_time
     - 2.0196e-06
   * - fall_time
     - 4.9589e-06
   * - trip_up
     - 0.0031964
   * - trip_down
     - -0.0025886
   * - hysteresis_mv
     - 5.785
   * - hysteresis_ratio
     - 0.025973
   * - delay_up
     - 1.1755e-07
   * - delay_down
     - 3.1533e-07
   * - comparator_delay_up_ns
     - 17.453
   * - comparator_delay_down_ns
     - 15.227
   * - comparator_delay_ns
     - 17.453
   * - decision_margin_ns
     - 30.316

- Row dac_step, met on the schematic: 222.729 mV (at least 40) at ff_high_rc_hot
- Row hysteresis, met on the schematic: 0.0259733 (at most 0.25) at ff_high_rc_hot
- Row decision_margin, met on the schematic: 30.3159 ns (at least 0) at ff_high_rc_hot

sensor at ff_hot_low_supply
---------------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trip_code
     - 17
   * - step_mv
     - 114.37
   * - common_mode_v
     - 1.0113
   * - settle_ns
     - 14.39
   * - rise_time
     - 2.0115e-06
   * - fall_time
     - 4.9518e-06
   * - trip_up
     - 0.0031148
   * - trip_down
     - -0.0025184
   * - hysteresis_mv
     - 5.6332
   * - hysteresis_ratio
     - 0.049253
   * - delay_up
     - 1.2365e-07
   * - delay_down
     - 3.194e-07
   * - comparator_delay_up_ns
     - 23.549
   * - comparator_delay_down_ns
     - 19.3
   * - comparator_delay_ns
     - 23.549
   * - decision_margin_ns
     - 32.576

- Row dac_step, met on the schematic: 114.372 mV (at least 40) at ff_hot_low_supply
- Row hysteresis, met on the schematic: 0.0492533 (at most 0.25) at ff_hot_low_supply
- Row decision_margin, met on the schematic: 32.5758 ns (at least 0) at ff_hot_low_supply

sensor at ss_cold_high_supply
-----------------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trip_code
     - 10
   * - step_mv
     - 166.09
   * - common_mode_v
     - 1.3558
   * - settle_ns
     - 25.776
   * - rise_time
     - 2.2193e-06
   * - fall_time
     - 5.204e-06
   * - trip_up
     - 0.0051927
   * - trip_down
     - -0.0050395
   * - hysteresis_mv
     - 10.232
   * - hysteresis_ratio
     - 0.061606
   * - delay_up
     - 1.2056e-07
   * - delay_down
     - 3.1903e-07
   * - comparator_delay_up_ns
     - 20.458
   * - comparator_delay_down_ns
     - 18.932
   * - comparator_delay_ns
     - 20.458
   * - decision_margin_ns
     - 22.208

- Row dac_step, met on the schematic: 166.091 mV (at least 40) at ss_cold_high_supply
- Row hysteresis, met on the schematic: 0.061606 (at most 0.25) at ss_cold_high_supply
- Row decision_margin, met on the schematic: 22.2081 ns (at least 0) at ss_cold_high_supply

sensor at ss_low_rc_cold
------------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trip_code
     - 15
   * - step_mv
     - 89.147
   * - common_mode_v
     - 1.1446
   * - settle_ns
     - 13.44
   * - rise_time
     - 2.1954e-06
   * - fall_time
     - 5.1803e-06
   * - trip_up
     - 0.0049542
   * - trip_down
     - -0.0048026
   * - hysteresis_mv
     - 9.7568
   * - hysteresis_ratio
     - 0.10945
   * - delay_up
     - 1.2828e-07
   * - delay_down
     - 3.2597e-07
   * - comparator_delay_up_ns
     - 28.176
   * - comparator_delay_down_ns
     - 25.866
   * - comparator_delay_ns
     - 28.176
   * - decision_margin_ns
     - 27.981

- Row dac_step, met on the schematic: 89.1471 mV (at least 40) at ss_low_rc_cold
- Row hysteresis, met on the schematic: 0.109446 (at most 0.25) at ss_low_rc_cold
- Row decision_margin, met on the schematic: 27.981 ns (at least 0) at ss_low_rc_cold

sensor at ss_low_rc_hot
-----------------------

Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__buf_2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - trip_code
     - 23
   * - step_mv
     - 78.81
   * - common_mode_v
     - 1.0465
   * - settle_ns
     - 17.303
   * - rise_time
     - 2.2614e-06
   * - fall_time
     - 5.2379e-06
   * - trip_up
     - 0.0056141
   * - trip_down
     - -0.0053787
   * - hysteresis_mv
     - 10.993
   * - hysteresis_ratio
     - 0.13948
   * - delay_up
     - 1.3139e-07
   * - delay_down
     - 3.2689e-07
   * - comparator_delay_up_ns
     - 31.29
   * - comparator_delay_down_ns
     - 26.789
   * - comparator_delay_ns
     - 31.29
   * - decision_margin_ns
     - 19.259

- Row dac_step, met on the schematic: 78.81 mV (at least 40) at ss_low_rc_hot
- Row hysteresis, met on the schematic: 0.139485 (at most 0.25) at ss_low_rc_hot
- Row decision_margin, met on the schematic: 19.2591 ns (at least 0) at ss_low_rc_hot
