Design review
=============

The plan was reviewed before design work by hand calculation. The table keeps
each failing case that held, its severity, the fix taken, and the test or run
that covers it. A run listed as pending is on the pending list
(``signoff/pending``) with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - DR1
     - Gain and Zin budgeted without MB's gate divider, its gds at low Vds
       and the real output pole; at tt, 1 GHz the gain could fall to 9 dB
       and Re(Zin) rise to 70 ohm unseen by the DC replica.
     - high
     - Gain and Zin budgeted from y-parameters; Cdec about 10 pF, MB long
       enough for a small gds, ga 4 to 5 mS, R_ref set so that the loaded
       core gives 50 ohm at tt; MA's well diodes in the schematic.
     - ``ac`` bench at every corner (``gain_db``, ``s11_db``); core
       operating point, .ac and .noise in ``benches/blocks/core_op.sp``.
   * - DR2
     - Noise budget left out the bias networks and undercounted the sink;
       NF reached 4.8 to 5.5 dB hot.
     - high
     - Larger Cc with a long gate time constant, Cdec with a large Rg,
       two-section vbn filter, the quietest sink found by the first noise run.
     - ``ac`` bench ``nf_db`` at every corner; device contributions at
       100 MHz from ``benches/blocks/core_op.sp``.
   * - DR3
     - An iref input clamped in power-down could turn every pMOS mirror on,
       0.2 to 2 mA at ff_hot; one node clamped to both rails.
     - high
     - iref is sunk by an nMOS diode behind a series switch that opens in
       power-down; nMOS gates to VSS, ``vbp`` to VDD, no node on both rails.
     - ``powerdown`` bench at ff_hot (``idd_ua``, ``iref_v``); ``wake``
       bench prints ``iref_v`` after release.
   * - DR4
     - Search decisions taken from the filtered ``vbn`` before it settles,
       ending up to two codes from a settled search.
     - medium
     - The gm replica runs from the unfiltered master gate; the ac bench
       judges the worst of the searched code and both neighbours.
     - ``sensor`` bench ``settle_ns``; ``wake`` bench ``code_difference``
       against a settled search in the same deck, bound by the project's
       own row ``search_agreement``.
   * - DR5
     - ``rf_in`` discharges in power-down and recharges through a coupling
       capacitor that the plan left unsized.
     - medium
     - The application uses at most 1 nF, which every bench uses.
     - ``wake`` bench ``wakeup_ns`` and ``rf_in_at_done_v``.
   * - DR6
     - Power-down current with the clock running is not simulated, because
       d_cosim draws no supply current.
     - medium
     - Static and2 clock gate as the first cell on the clock, in
       ``virma_search``.
     - ``powerdown`` bench with the logic's gate netlist: pending until the
       logic goes through the flow.
   * - DR7
     - Port sources load ``rf_out`` with 50 ohm in every analysis, so S11
       reads 13 dB better than under the 250 fF load.
     - medium
     - Gain, S11 and NF from .ac and .noise with the input port and the
       250 fF load only; the ports stay open until the separate .sp run.
     - ``tests/cases/passive_network.sp`` through
       ``tests/test_rf_figures.py``.
   * - DR8
     - CI time left out faults, the analog configuration and the build.
     - medium
     - Faults aimed at short benches, the wake run saves only what it needs.
     - One timed CI run, recorded in ``doc/ci_time.rst``.
   * - R2-1
     - The wake record ended before 1 us, so a slow drift could not fail
       the wake-up row.
     - medium
     - The wake bench runs 1.2 us past the release and takes the final gain
       from a settled .ac at 300 MHz at the logic's code; a record that never
       comes within 1 dB prints a wake-up time of 1 ms.
     - ``wake`` bench (``wakeup_ns``, ``gain_final_db``);
       ``tests/test_rf_figures.py``.
   * - R2-2
     - No row bound the logic's code to the code that the ac rows judge, so
       a wrong comparator polarity could pass at every corner.
     - medium
     - Own row ``search_agreement``: the logic's code within one of the
       settled search at every corner.
     - ``wake`` bench ``code_difference``.
   * - R2-3
     - No binding gain, S11, NF, K and B1 rows on the extracted core.
     - medium
     - The core's analog configuration will carry those rows at every
       corner and the 30-sample S11 row, with about six CPU-minutes.
     - Pending until the core is drawn.
   * - R2-4
     - A supply that rises with pd low leaves the logic in a random state
       with ``done`` possibly high.
     - medium
     - ``pd`` must be high while the supply rises and until it is valid;
       the first trim follows its release. Stated in the port table.
     - Rule in the README port table; datasheet pending.
