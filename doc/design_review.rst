Design review
=============

The plan was reviewed before design work by hand calculation (rows DR1 to DR8,
and R2-1 to R2-4 from a second reading), and rows S1 and S2 come from the first
simulations of the circuit. The table keeps each failing case that held, its
severity, the fix taken, and the test or run that covers it. A run listed as
pending is on the pending list (``signoff/pending``) with its reason.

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
     - Gain and Zin are budgeted from y-parameters. Cdec is 10 pF, MB is
       0.25 um long for a small gds, ga is about 5 mS, and R_ref is set so
       that the loaded core gives 50 ohm at tt. MA's well diodes are in the
       schematic.
     - ``ac`` bench at every corner (``gain_db``, ``s11_db``); core
       operating point, .ac and .noise in ``benches/blocks/core_op.sp``.
   * - DR2
     - Noise budget left out the bias networks and undercounted the sink;
       NF reached 4.8 to 5.5 dB hot.
     - high
     - Cc is 5 pF with a 70 ns gate time constant, Cdec has a 5 kohm Rg,
       vbn has a two-section filter, and the sink is a poly resistor, which
       the first noise run showed quieter than an nMOS sink.
     - ``ac`` bench ``nf_db`` at every corner; device contributions at
       100 MHz from ``benches/blocks/core_op.sp``.
   * - DR3
     - An iref input clamped in power-down could turn every pMOS mirror on,
       0.2 to 2 mA at ff_hot; one node clamped to both rails.
     - high
     - iref is sunk by an nMOS diode behind a series switch that opens in
       power-down. nMOS gates go to VSS and ``vbp`` to VDD, and no node is
       clamped to both rails.
     - ``powerdown`` bench at ff_hot (``idd_ua``, ``iref_v``); ``wake``
       bench prints ``iref_v`` after release.
   * - DR4
     - Search decisions taken from the filtered ``vbn`` before it settles,
       ending up to two codes from a settled search.
     - medium
     - The gm replica runs from the unfiltered master gate, and the ac bench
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
     - ``tests/cases/passive_network.sp``, which uses the ac bench's own
       port and two-port includes, run by ``tests/test_rf_figures.py``.
   * - DR8
     - CI time left out faults, the analog configuration and the build.
     - medium
     - Faults will aim at short benches, and the wake run saves only the
       nodes that it measures.
     - One timed CI run, recorded in ``doc/ci_time.rst``.
   * - R2-1
     - The wake record ended before 1 us, so a slow drift could not fail
       the wake-up row.
     - medium
     - The wake bench runs 1.2 us past the release and takes the final gain
       from a settled .ac at 300 MHz at the logic's code. A record that never
       comes within 1 dB prints a wake-up time of 1 ms.
     - ``wake`` bench (``wakeup_ns``, ``gain_final_db``) and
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
     - ``pd`` must be high while the supply rises and until it is valid,
       and the first trim follows its release. This is stated in the port
       table.
     - Rule in the README port table; datasheet pending.
   * - S1
     - The kit's nfet_01v8 noise model gives an excess noise factor of 1.4
       to 2.2 and a flicker corner above 100 MHz for MA and MB, so the
       core's NF is 6.3 to 7.5 dB where the plan had 3.6 to 4.5 dB.
     - high
     - None within this topology, whose noise factor cannot fall below
       1 + NEF. The NF row stays open, and an architecture change needs its
       own review.
     - ``ac`` bench ``nf_db`` at every corner and the noise shares of
       ``benches/blocks/core_op.sp``.
   * - S2
     - The gate bias replicas charged Cdec and Cc with one Idac each after
       power-down, so the wake-up took 1020 ns at ss_hot.
     - medium
     - Each replica carries four Idac.
     - ``wake`` bench at every corner.
