CI run time
===========

We timed one whole CI run, ``CI=true HOME=$(mktemp -d) bash .ci/run`` in a
fresh clone of commit 6177e1a on the 8-core workstation, with the whole macro
drawn, every leaf extracted, the model, the logic benches and the stock flow
in. It took 16 min 49 s of wall time (1009 s), against the specification's aim
of 30 minutes. That run came before the gain step, whose rows add the gain_setting and gain_change benches and the ac and linearity benches with ``gain_lo`` high at five corners to ``virma.toml``. The seven configurations run side by side: the drawn macro's
first with three cores, then ``virma.toml`` with eight and each leaf's with
two.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Longest checks (s)
     - Verdict
   * - ``macro.toml``
     - spec 463 (power-down current of the extracted macro at ff_hot), DRC 26,
       LVS 19, planted fault 19, extraction 18
     - SIGNOFF PASS
   * - ``virma.toml``
     - spec 817, planted faults 81
     - SIGNOFF OPEN (noise figure, out of reach)
   * - ``core.toml``
     - spec 39, DRC 19, planted fault 12
     - SIGNOFF PASS
   * - ``dac.toml``
     - spec 26, planted fault 18, DRC 12
     - SIGNOFF PASS
   * - ``bias.toml``, ``comparator.toml``, ``powerdown.toml``
     - 15 or less each
     - SIGNOFF PASS

``signoff run signoff/virma.toml`` sets the wall time, as before. The build,
with the stock flow of the search logic, the top level and its LEF abstract,
and the unit tests take the rest. The macro's power-down bench took 4 min 12 s
alone on one thread; beside the other configurations it took 463 s.

The run recorded before this one took 14 min 28 s, with six configurations
and estimated wires between the leaves. The run before that took 7 min 29 s.

Each bench below was timed alone at tt with ``signoff sim signoff/virma.toml
BENCH --corner tt --samples 0`` (one ngspice thread) before the leaves were
drawn, with the extracted core and the other leaves as schematics. Each time
includes the core's extraction. These times were not taken again; ``make``
now runs the nine benches side by side at tt in 3 min 25 s of wall time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time at tt (s)
     - Runs in CI
   * - ``ac``
     - 13
     - five corners, 30 mismatch samples at tt, ss_hot, ss_cold and ff_cold,
       and the two circuit faults at five corners
   * - ``linearity``
     - 32
     - five corners
   * - ``sensor``
     - 23
     - five corners
   * - ``wake``
     - 64
     - five corners
   * - ``powerdown``
     - 171 (at ff_hot)
     - ff_hot only; the search logic runs as its routed gate netlist in
       kit transistors
   * - ``model``
     - 13
     - five corners
   * - ``logic``, ``reset``
     - 1 each
     - once
   * - ``flow``
     - 3
     - once; it times the build's routed database
   * - ``core`` (``signoff/core.toml``)
     - 7
     - five corners, codes 0 to 31 in each

The stock flow alone (``make flow``) took 101 s of wall time and 131 s of
CPU time.

Whole macro
-----------

We timed the two benches of ``signoff/macro.toml`` with ``signoff sim
signoff/macro.toml BENCH --corner CORNER``, each on one ngspice thread and at
most two at a time, on three netlists. The first is the macro's schematic
(``--schematic``). The second ran copies of the decks that include the top
subcircuit, the assembly and the gate netlist, under a configuration that
lists the five drawn leaves with their layouts, so that every leaf and kit
cell ran extracted but the routes between the leaves were missing. The third
is the whole macro as Magic extracts it from the drawn top level. Each time
includes the netlisting or extraction, and the figure in parentheses is the
bench's own.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Schematic
     - Leaves extracted
     - Whole macro extracted
   * - ``macro_wake``
     - tt
     - 9 min 53 s (wake-up 630 ns)
     - 22 min 47 s (670 ns)
     - 21 min 35 s (680 ns)
   * - ``macro_powerdown``
     - ff_hot
     - 2 min 22 s (0.196 uA)
     - 4 min 37 s (0.207 uA)
     - 4 min 12 s (0.207 uA)

The whole-macro column ran on the first floorplan of the top level. On the
final layout, ``make macro-wake`` took 25 min 22 s of wall time on one
thread, with the machine otherwise idle, and gave a wake-up of 670 ns with
``done`` at 586 ns. The power-down row on the final layout is 0.207 uA at
ff_hot in the clean-clone CI run that the datasheet names.

The wake-up of the whole extracted macro is too long for a CI row. It is a
recorded run (``make macro-wake``), and the power-down current at ff_hot is
the configuration's row.
