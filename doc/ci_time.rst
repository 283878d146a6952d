CI run time
===========

We timed one whole CI run, ``CI=true HOME=$(mktemp -d) bash .ci/run`` in a
fresh clone on the 8-core workstation. It took 1 min 23 s of wall time and
8 min 12 s of CPU time. The build (xschem netlists and the Verilator library
for d_cosim) and the unit tests take about 10 s, and ``signoff run
signoff/virma.toml`` spent 71 s in its spec check, which runs the benches side
by side.

Each bench was then timed alone at tt with ``signoff sim signoff/virma.toml
BENCH --corner tt --samples 0`` (one ngspice thread, schematic netlists):

.. list-table::
   :header-rows: 1

   * - Bench
     - Time at tt (s)
     - Runs in CI
   * - ``ac``
     - 5.9
     - five corners and 30 mismatch samples at tt
   * - ``linearity``
     - 18.1
     - five corners
   * - ``sensor``
     - 10.3
     - five corners
   * - ``wake``
     - 30.1
     - five corners
   * - ``powerdown``
     - 9.9
     - ff_hot only

That is about 6 CPU-minutes of simulation a run. The model, the logic bench,
the reset test, the stock flow, the drawn core's configuration and the
planted faults are not built yet, so their share of the 30-minute aim is
not measured.
