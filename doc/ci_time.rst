CI run time
===========

We timed one whole CI run, ``CI=true HOME=$(mktemp -d) bash .ci/run`` in a
fresh clone on the 8-core workstation, with the core drawn and extracted. It
took 4 min 34 s of wall time and 31 min of CPU time. ``signoff run
signoff/virma.toml`` spent 232 s in its spec check, which runs the benches
side by side, and 13 s in its planted fault. ``signoff run signoff/core.toml``
(DRC, LVS, extraction, the stability row at five corners and the layout fault)
took about 30 s. The build (xschem netlists, the Verilator library for
d_cosim and the Magic layout) and the unit tests take about 15 s.

Each bench was then timed alone at tt with ``signoff sim signoff/virma.toml
BENCH --corner tt --samples 0`` (one ngspice thread, extracted core, the
other leaves as schematics). Each time includes the core's extraction.

.. list-table::
   :header-rows: 1

   * - Bench
     - Time at tt (s)
     - Runs in CI
   * - ``ac``
     - 13
     - five corners, 30 mismatch samples at tt, ss_hot, ss_cold and ff_cold,
       and the gate bias fault at five corners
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
     - 22
     - ff_hot only
   * - ``core`` (``signoff/core.toml``)
     - 7
     - five corners, codes 0 to 31 in each

That is about 31 CPU-minutes a run, well inside the 30-minute aim of wall
time. The model, the logic bench, the reset test, the stock flow and two of
the planted faults are not built yet, so their share is not measured.
