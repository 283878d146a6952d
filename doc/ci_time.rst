CI run time
===========

We timed one whole CI run, ``CI=true HOME=$(mktemp -d) bash .ci/run`` in a
fresh clone on the 8-core workstation, with the core drawn and extracted, the
model, the logic benches and the stock flow in. It took 7 min 29 s of wall
time and 37 min of CPU time. ``signoff run signoff/virma.toml`` spent 286 s in
its spec check, which runs the benches side by side, and 33 s in its four
planted faults. The build, now with the stock flow of the search logic
(about 100 s of wall time), the unit tests and ``signoff run
signoff/core.toml`` take the rest.

Each bench was timed alone at tt with ``signoff sim signoff/virma.toml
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
