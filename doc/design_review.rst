Design review
=============

The plan was reviewed before design work by hand calculation (rows DR1 to DR8,
and R2-1 to R2-4 from a second reading), and rows S1 and S2 come from the first
simulations of the circuit. The first circuit was then reviewed by reading and
simulation (R1 to R6), and its revised plan by hand (RR1 to RR5). Rows S3 to S5
come from the revision, its layout and its planted faults, and rows S6 to S12
from the model, the logic benches and the stock flow. The drawn core, the model
and the flow were reviewed by reading and simulation (R7 to R13), and the plan
for the whole macro by hand (RM1 to RM5); rows for those met by drawing every
leaf, and S13 to S17 from that work, follow. The drawn leaves were reviewed
by reading and simulation (R14 to R17), and the rows met by drawing the whole
macro, with S18 to S22 from that work, follow. The rows met by the gain step
and the margin work before it (R10, R16, RM1, RM4 and the gain margin at
ss_cold), with S23 to S26 from that work, follow; row RM4 was extended
for the gain step. Row S27, on the clock after the search, closes the
table. The table keeps each failing case that held, its severity, the fix
taken, and the test or run that covers it. A run listed as pending is on the
pending list (``signoff/pending``) with its reason.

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
     - ``powerdown`` bench at every corner with the routed gate netlist of
       ``virma_search`` in kit transistors and the clock running
       (``powerdown_current``, 0.195 uA at ff_hot).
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
   * - R1
     - NF 6.8 dB at tt and 7.4 dB at ss_hot against 5 dB, with MA in strong
       inversion carrying three quarters of the noise weight.
     - high
     - Three budgeted attempts (a DAC-following pMOS bleed with MA in
       moderate inversion, a larger gb/ga, a larger sink) all stayed above
       6.6 dB at tt and 7.4 dB at ss_hot. The kept design takes the bleed for
       headroom and IIP3 and stays unmet (pending, with its best figure).
     - ``ac`` bench ``nf_db`` at five corners for each attempt and the
       shares of ``benches/blocks/core_op.sp``, in the core noise note.
   * - R2
     - Mismatch sample 29 at ss_hot landed one code high and lost gain
       (8.8 dB) when MA's gate-bias pMOS left saturation.
     - high
     - The bleed carries 14/24 of the stack, MA runs at a lower VGS, the sink
       is 214 ohm, and a floor device in ``virma_bias`` keeps MB in
       saturation. Every stack and bias device keeps 56 mV or more at the
       searched code and its neighbours over 30 samples at ss_hot and ss_cold
       (extracted core).
     - Own rows ``gain_mismatch_corners`` and ``s11_mismatch_corners``
       (30 samples at ss_hot, ss_cold, ff_cold); ``ac`` prints
       ``headroom_mv``; ``make mismatch``.
   * - R3
     - At the ss-MOS, low-resistor crossing (85 C, 1.62 V) the search lands
       at code 22 and the gain fell to 6.9 dB.
     - high
     - The headroom of R2 holds up to that code: the search lands at code
       23 with 12.3 dB, -16.5 dB and 56 mV of margin (extracted core).
     - ``make crossings``, recorded in ``doc/crossings.rst``.
   * - R4
     - Decisions came 60 ns after a code edge while the sensor settled in
       61 to 63 ns at the ss corners.
     - medium
     - The sense common mode follows ``vmaster``, the DAC's first filter
       section draws less from the master diode, and the search waits four
       cycles a bit. On the drawn core the sensor settles in at most 32 ns
       over 30 samples at ss_cold, where the decision margin is still
       15.7 ns (``make mismatch``).
     - Own row ``decision_margin`` (``sensor.decision_margin_ns``, at least
       0); ``tests/test_search_timing.py`` ties the bench's decision time to
       the logic.
   * - R5
     - The gain overshot by 2.5 dB after ``done`` at ss_hot and settled with
       a 200 ns tail.
     - medium
     - The slow node was MA's gate ``ga``, pushed by the recharge of
       ``rf_in`` through Cc while MB had 0.19 V from drain to source. With
       MB's drain floor of R2 the schematic gain at ss_hot is within 0.1 dB
       of its final value 700 ns after the release. On the drawn core the
       wake-up is at most 540 ns at the corners and 610 ns over 10 samples
       at ss_hot and ff_cold.
       Bypass switches on Rg and Ra were tried and not built, because they
       need a logic output held past ``done``.
     - ``wake`` bench at five corners, which records the bias nodes' settle
       times.
   * - R6
     - Mismatch was judged at tt alone.
     - medium
     - Own rows with 30 samples at ss_hot, ss_cold and ff_cold.
     - ``gain_mismatch_corners``, ``s11_mismatch_corners``.
   * - RR1
     - A resistor bleed from VDD would hold ``rf_out`` near 1.5 V and draw
       0.28 mA in power-down.
     - high
     - The bleed is a pMOS mirror of a replica fed from ``vbn``, and
       power-down clamps its gate ``vbl`` to VDD.
     - ``powerdown`` bench at ff_hot (``idd_ua``, ``clamp_vbl_na``,
       ``rf_out_v``).
   * - RR2
     - MA's current as an untrimmed difference could collapse IIP3 where a
       resistor bleed takes most of the stack.
     - high
     - The bleed follows the DAC (14/24 of the stack at every code), so MA
       keeps 59 % of its tt current at ss_cold.
     - ``linearity`` bench at five corners and at the crossings.
   * - RR3
     - The noise levers reach about 5.6 to 6.4 dB at tt, not 4.8 dB.
     - high
     - Each attempt was budgeted first. The runs agreed with the budgets
       within 0.2 dB, and the row stays unmet.
     - Core noise note (budgets, sizes, five-corner figures).
   * - RR4
     - Safe decision times from more wait cycles alone push wake-up past
       1 us.
     - high
     - The sensor got faster instead, so four cycles a bit serve and
       ``done`` comes 586 ns after the release.
     - ``decision_margin`` and ``wakeup`` rows.
   * - RR5
     - MA's gate area has no output capacitance left at ss_hot.
     - medium
     - MA shrank to W=25 L=0.4 (Cgs about 50 fF).
     - ``ac`` bench on the extracted core at five corners.
   * - S3
     - The drawn core's least Rollett K fell to 0.80 at 10 GHz at code 0
       (ss_hot). The extraction splits MB into 48 one-finger devices, each
       with the kit model's own body network, which leaves ``rf_out`` almost
       lossless near 10 GHz.
     - high
     - A 16 ohm res_generic_po in series with the output (RO) damps the
       node and costs no gain in the band.
     - ``core_stability`` of ``signoff/core.toml`` on the extracted core.
   * - S4
     - The settled trim search took a valid low comparator output of
       -70 pV for a missing decision and voided mismatch samples.
     - low
     - A decision is missing only when ``cmp`` keeps its -1 marker.
     - ``ac`` with 30 samples at ss_cold.
   * - S5
     - The trim measures M1, not the gate-bias path, so an error in the
       ratio of MB to its gate-bias replica MBR moves the stack current
       unseen by the search.
     - medium
     - None in the circuit: MBR and MB share L, finger width and current
       density, and MBR is drawn beside the mirror that feeds it. The gain
       row covers a slip in both the schematic and the layout.
     - Planted fault ``tests/faults/bias_replica_width.patch``, caught by
       ``gain``.
   * - S6
     - The model's first fit took the input conductance from Re y11, which
       holds the output shorted: 25.6 mS where the loaded core has 20.5 mS
       at tt, because MB's gds feeds the gain back to the input.
     - medium
     - The fit takes g_in from Re(y11 - y12 y21 / y22) with the 250 fF
       load, and gb as MB's share of the forward conductance, which rises
       with code where g_in does not.
     - ``model`` bench (``gain_error_db``) at every corner; known-answer
       tests of the fit in ``tests/test_model_fit.py``.
   * - S7
     - At ss_hot MB leaves saturation above code 24, so the least gain falls
       to 7.1 dB and S11 to -7.0 dB (model). The search lands there only
       when R_ref and gb are together about 20 % low.
     - medium
     - None in this release. The locked slow corners pair the process with
       high resistors, the crossing with low resistors at ss_hot meets every
       row but NF and IIP2, and the 30-sample rows at ss_hot are met.
     - ``make sweeps`` landing grid at ss_hot (model sweeps record);
       ``make crossings`` (crossing record).
   * - S8
     - Icarus takes an unknown condition as false, so a flop that only
       steers the search (state, count, bit index) and is left out of the
       reset shows no unknown output.
     - low
     - The reset test also fails when a search does not finish, and the
       logic bench follows every search edge by edge.
     - ``reset`` and ``logic`` benches; planted fault
       ``tests/faults/search_done_reset.patch``, caught by ``reset_test``.
   * - S9
     - A clamp on ``rf_out`` sized in the wrong unit adds its drain to the
       output pole. The model follows the circuit, so its own row cannot
       see the slip.
     - medium
     - None in the circuit. The gain row at the slow corners catches it.
     - Planted fault ``tests/faults/powerdown_clamp_width.patch``, caught
       by ``gain``.
   * - S10
     - ``cmp`` read with the wrong polarity sends every search to code 0 or
       31.
     - high
     - The logic bench derives the expected code from the model's gb, not
       from the RTL.
     - Planted fault ``tests/faults/search_cmp_polarity.patch``, caught by
       ``logic_bench``.
   * - S11
     - Left to synthesis, the clock gate ``clk & ~pd`` was mapped to
       nor2b_1 with ``clk`` on its inverted input, so an inverter inside
       the gate switched at 50 MHz in power-down (191 nA of logic current
       at ff_hot against 16 nA).
     - medium
     - The RTL names and2b_1 for synthesis, the flow keeps the gate and the
       ``clk`` net untouched, and the gate netlist's converter stops the
       build unless ``clk`` drives one and2 or and2b pin alone.
     - ``make flow`` (converter check); ``powerdown`` bench at ff_hot with
       the gate netlist.
   * - S12
     - The budget of DR6 took the logic's leakage from the ff Liberty file,
       0.66 uA for the 96 cells, while the kit's transistor models give the
       whole logic 16 nA at ff_hot.
     - low
     - None needed: the simulated figure stands, and the Liberty figure
       still fits the limit.
     - ``powerdown`` bench at ff_hot with the gate netlist.
   * - R7
     - Leaf schematics were typed out by two Python writers into grids of
       labelled symbols with no wire.
     - medium
     - Every leaf is drawn in xschem with wires and its unit arrays as bus
       instances; the writers are gone. Each netlist equals the typed-out
       one device by device, and the ac bench at tt gives the same figures
       to the last printed digit.
     - LVS of each drawn leaf against its xschem netlist (``signoff run``
       of ``core``, ``dac``, ``bias``, ``comparator`` and ``powerdown``).
   * - R8
     - The wake bench's gain track read 40 dB while ``rf_in`` recharged,
       because the recharge leaked into the tone windows.
     - low
     - The bench takes the tone from the difference of the toned run and a
       quiet replay of the same release, with the code pins played back,
       so the track is a gain everywhere.
     - ``wake`` bench at five corners; the datasheet's wake plot.
   * - R9
     - The least gain under mismatch at ss_cold kept about 0.4 dB over
       10 dB, and every femtofarad that the leaves or the top level add to
       the output costs about 0.07 dB at 1 GHz.
     - medium
     - The least gain over 30 samples at ss_cold was recorded after each
       leaf was extracted (datasheet, mismatch section), and the own row
       ``gain_mismatch_corners`` holds. MA's p-well is drawn tight; the
       rest of the output node is budgeted in the note on the gain margin.
       What is left is MB's and MA's own, set by Zin and ga.
     - ``ac`` with 30 samples at ss_cold after each leaf; CI's
       ``gain_mismatch_corners``.
   * - R12
     - Runs started side by side from different worktrees returned another
       deck's figures.
     - low
     - Every run started side by side has its own ``--out``: the typical
       benches of ``make`` and the configurations of ``make signoff`` each
       write their own folder, and figures in the documents come from CI.
     - ``make`` and ``make test``.
   * - R13
     - At the locked corners the untrimmed S11 is no worse than the trimmed
       one, so the datasheet did not show what the trim buys.
     - low
     - The ac bench prints the untrimmed gain beside the untrimmed S11, and
       the datasheet shows both, trimmed and untrimmed, at the five
       corners, the crossings and with ``iref`` 25 % low and high. The trim
       buys gain (up to 1.4 dB) where the current runs low against the
       resistor and the MOS; S11 stays at -16.4 dB or better untrimmed.
     - ``make trim`` into the crossing record (``doc/crossings.rst``).
   * - RM2
     - The gate bias leaf held its p-well diode and the assembly held the
       core's wells and the wire loads, so neither could be an LVS
       reference.
     - high
     - ``virma_analog`` holds connectivity only. ``virma_loads`` holds the
       drawn wells at the sizes the layout scripts print, on their real
       nodes (``core_out`` and the MA replica's well ``sar``, now ports),
       and the estimated wires between leaves; every bench joins it to the
       macro's inner nets by name.
     - LVS of ``virma_bias``; ``ac`` at tt before and after the split.
   * - RM4
     - The top-level route and later modes add to the output node, where
       the least gain under mismatch at ss_cold keeps about 0.4 dB.
     - high
     - The core's output trunk leaves the macro at its edge; the top level
       adds 8.5 fF to ``rf_out``, extracted. MA2 is L 0.25 in MA's well
       (an L 0.4 copy cost 0.48 dB), and idle it still costs 0.41 dB of
       high-gain gain at ss_cold on the drawn core, against the 0.1 dB we
       allowed it (two recorded attempts). The own row
       ``gain_mismatch_corners`` then failed (9.75 dB); R_ref is 7.4 %
       lower so that the search lands a code higher, and the least gain
       over 30 samples at ss_cold is 10.35 dB with the project's seed and
       10.24 dB with the second.
     - ``make route-caps``; ``ac`` with 30 samples at ss_cold under both
       seeds, in the mismatch record; CI's ``gain_mismatch_corners``.
   * - RM5
     - A wake-up run of the whole extracted macro with the logic in
       transistors could push CI past its time.
     - medium
     - The configurations run side by side, the macro's first; the
       macro's row and its bench are chosen by their run time on one
       thread, and one clean-clone CI run is timed.
     - ``signoff run signoff/macro.toml``; ``doc/ci_time.rst``.
   * - S13
     - The first drawn comparator routed every net through the core's
       channels and spine, 30 fF on each latch drain; its delay rose from
       18 to 34 ns and the decision margin fell to 0.3 ns at ss_cold.
     - high
     - The comparator was redrawn with local wiring: loads over the pair,
       latch drains on two short metal1 lines.
     - ``sensor`` bench at five corners with the extracted comparator
       (``decision_margin``).
   * - S14
     - ngspice's ``@device[parameter]`` cannot reach a device whose name
       holds brackets, as xschem names bus instances, and no device inside
       an extracted leaf keeps its name.
     - medium
     - The benches read the gate bias devices and the clamps through copies
       on buffered copies of their nodes; the copies load nothing. Probed
       unit arrays use the ``[n..1]`` form, which netlists without
       brackets.
     - ``ac`` (``headroom_mv``) and ``powerdown`` (clamp currents) on the
       extracted leaves.
   * - S15
     - ngspice keeps the search logic's event states from one transient to
       the next, so a second run of the logic starts with a wrong code on
       the pins whose bits did not change.
     - medium
     - The wake bench's second run plays the code pins back from the first
       and stops if the played-back code differs from the logic's.
     - ``wake`` bench.
   * - S16
     - At ss_cold the bleed replica's masters MNL leave saturation near
       code 20, where ``vbl`` falls to about 90 mV; at ss_hot ``vdd - vga``
       falls under MPB2's saturation voltage near code 22.
     - low
     - None needed now: the highest searched code at the five corners is
       18 (ff_hot), and the bias leaf's own row holds ``vdd - vga`` at
       code 20.
     - ``vga_headroom`` of ``signoff/bias.toml``; ``ac`` headroom at five
       corners.
   * - S17
     - A dump switch drawn on the wrong net steers a bit's current into
       ``vmaster`` whether the bit is set or not.
     - medium
     - None in the circuit; LVS of the drawn DAC catches the slip.
     - Planted fault ``tests/faults/dac_dump_on_vmaster.patch``, caught by
       ``lvs`` of ``signoff/dac.toml``.
   * - R15
     - The least gain under mismatch at ss_cold depends on the seed: a
       second fixed seed gave 0.3 to 0.6 dB less than the project's.
     - high
     - The mismatch record keeps the ac bench at ss_cold under the
       project's seed and a second fixed seed (7). The spread is that of
       the searched code (about 0.17 dB a code). The gm replica is drawn
       at twice its width to cut the code spread. Three recorded attempts
       at 11 dB missed; the kept one gives 10.44 and 10.62 dB, and each
       layout change draws another set of samples under each seed.
     - ``make gain-margin``; the note on the gain margin and its three
       attempts.
   * - R17
     - The five layout scripts each carried the same drawing primitives.
     - low
     - One file, ``layout/primitives.tcl``, sourced by every leaf's script
       and the top level's. Every leaf's GDS is unchanged on every layer
       (KLayout XOR).
     - DRC and LVS of each leaf's configuration.
   * - S18
     - The kit's device generator gave two different transistors of
       ``virma_bias`` and ``virma_powerdown`` the same cell name, and the
       top level drew the power-down leaf with the bias leaf's device.
     - high
     - The top level reads the leaves with repeated names renamed.
     - DRC and LVS of ``signoff/macro.toml``.
   * - S19
     - Magic redrew the implants of standard cells it had read, which broke
       hvtp and npc spacing; its full rules also refuse the kit's
       ``clkdlybuf4s15`` cells (licon.8a).
     - medium
     - The routed logic and the kit's cells are read as they are; the
       stock flow does not use ``clkdlybuf4s15``.
     - DRC of ``signoff/macro.toml``; ``flow`` bench.
   * - S20
     - The comparator, placed 150 um from the core's sense trunks, put
       50 fF on each sense node; the decision margin at ss_cold fell from
       20.7 to 1.8 ns.
     - high
     - The comparator stands in its own column beside the core, with the
       cmp inverter, and the kit inverter drives the long run to the
       logic. The sense routes add 13 fF each; the margin is 15.4 ns.
     - ``sensor`` bench at five corners (``decision_margin``); ``make
       route-caps``.
   * - S21
     - A pin label slipped onto another pin's wire makes the macro show
       one pin where another leaves it.
     - medium
     - None in the layout; LVS of the whole macro catches it.
     - Planted fault ``tests/faults/macro_iref_label_on_rf_out.patch``,
       caught by ``lvs`` of ``signoff/macro.toml``.
   * - S22
     - The stock flow's power grid needs more height than the logic's strip
       above the DAC has for its metal5 straps (PDN-0185).
     - low
     - The flow's grid is the cell rails and metal4 straps alone; the
       macro's metal5 straps land on them.
     - ``make flow``; DRC and LVS of ``signoff/macro.toml``.
   * - R10
     - IIP2 is -5.7 dBm at tt, far from the cancellation of second-order
       terms that the topology paper predicts for LNA3.
     - low
     - The linearity bench prints the sum and difference products, and the
       block bench ``im2_shares`` splits them by device in both gain
       settings. MA makes them in the high-gain setting. One budgeted
       attempt places the cancellation in the low-gain setting, where the
       bleed is off and the followers carry MB's current: MB's product
       turns into antiphase and takes about 3 dB off, and IIP2 is 6.1 dBm
       there (schematic). The stretch row stays unmet.
     - ``im2_shares`` block bench at tt in both settings; ``linearity``
       with ``gain_lo`` high; note on the cancellation attempt.
   * - R16
     - At the ss-MOS, low-resistor, 85 C, 1.62 V crossing the search
       reaches code 28 under mismatch, where MPB2 and MNL leave
       saturation.
     - medium
     - The bias leaf's bench sweeps codes 0 to 31 and its own row
       ``saturation_margin`` asks 50 mV over codes 0 to 30. Three recorded
       attempts (a wider mirror, a bleed sink of its own, MA and MAR twice
       as wide) reach -4 mV at ss_hot at best, because the MA stack and
       the bleed replica run out of headroom at 1.62 V. The row is pending.
     - ``bias_leaf`` of ``signoff/bias.toml`` at five corners (pending);
       ac at ``ss_low_rc_hot`` with 30 samples under both seeds in the
       crossing record.
   * - RM1
     - The gain step sized from the ideal two-port overstates it: 4.8 dB
       at 50 MHz and 3.2 dB at 1 GHz at tt for ga 2.4 times higher.
     - high
     - The step was budgeted from the core's y-parameters at the five
       corners before MA2 was sized (ga 2.7 times higher, 5.1 to 5.4 dB at
       50 MHz, 3.2 to 4.3 dB at 1 GHz), and the row ``gain_step`` holds
       4.5 to 6.0 dB at 300 MHz. The 10 dB row applies with ``gain_lo``
       low.
     - ``gain_step`` block bench at five corners; ``gain_setting`` and
       ``ac`` with ``gain_lo`` high at five corners.
   * - S23
     - With minimum switches, MA2's gate took 700 ns to charge at ss_cold,
       so the gain settled 590 ns after ``gain_lo`` rose.
     - medium
     - MSA1 is W 4, and the bleed's pull-up MSL2 is long so that the
       bleed fades while MA2 comes on. The gain still dips for about
       100 ns during a change, so ``gain_lo`` should change between
       bursts.
     - ``gain_change`` bench at five corners (``gain_change_settling``).
   * - S24
     - The gain step's straps and CC2 would have crossed the macro's
       metal5 supply straps and bias tracks, and vdd's strap pulled the
       core's vdd trunk across the comparator's inputs (LVS merged
       ``sense_p`` and ``sense_n`` with vdd).
     - high
     - The supply straps end on the core's trunks; the block's straps keep
       to heights clear of the macro's tracks and of the comparator's
       wires.
     - DRC and LVS of ``signoff/macro.toml``.
   * - S25
     - One more track in the follower row moved the rows above it up
       1.9 um, and the top of ``core_out``'s trunk met the power-down
       clamp's jog to ``rf_out`` (LVS merged the two).
     - high
     - The jog runs above the clamp's pin, clear of the trunk.
     - LVS of ``signoff/macro.toml``.
   * - S26
     - MA2's gate switches driven by the wrong phase of ``gain_lo``.
     - medium
     - None in the circuit; the step row catches it (12.1 dB at tt on the
       extracted core).
     - Planted fault ``tests/faults/core_ma2_switch_polarity.patch``,
       caught by ``gain_step``.
   * - S27
     - A clock left running after ``done`` puts its harmonics on
       ``rf_out``, a spur at each multiple of 50 MHz.
     - medium
     - None in the circuit; the datasheet's modes stop ``clk`` once
       ``done`` is high.
     - None; no row covers spurs.
