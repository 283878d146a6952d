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

The build now also runs the stock flow of the search logic (``make flow``),
which took 101 s of wall time and 131 s of CPU time. With the model, the logic
benches and the flow, ``signoff sim signoff/virma.toml`` of every bench at its
rows' corners and samples, side by side on seven cores, took 4 min 38 s of
wall time and 31 CPU-minutes. The four planted faults of ``signoff/virma.toml``
rerun the gain row at five corners twice and the two logic rows once, and
were not in that run.
