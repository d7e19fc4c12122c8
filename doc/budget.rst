CI time budget
==============

CI runs ``bash .ci/run``, which calls ``make test``: the unit tests, the band check of every leaf, the build of every view from source, characterisation and the whole sign-off run with its fault. The specification allows 60 minutes. The CI machine has two cores.

The times below were taken on 2026-12-19 from a fresh clone of commit 83c910e, each step started by itself under ``taskset -c 0,1`` so that it had two cores. The whole ``.ci/run`` took 41 s in another fresh clone of the same commit on the same two cores, with HOME empty.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - cores
     - time
     - plan
   * - unit tests (282 checks, with short ngspice runs)
     - ``tclsh tests/run.tcl``
     - 1
     - 7.0 s
     - 1 min
   * - layout views of three cells
     - ``make views``
     - 1
     - 0.9 s
     - 3 min, with the next two
   * - extraction
     - ``make extract``
     - 2
     - 2.9 s
     -
   * - schematics and Verilog
     - ``make verilog netlists``
     - 1
     - 0.1 s
     -
   * - characterisation, two corners, one ngspice process for each cell and corner
     - ``make lib JOBS=2``
     - 2
     - 12.3 s
     - 12 min
   * - sign-off run, its fault included
     - ``signoff run signoff/zipdelaygen.toml``
     - 2
     - 18.8 s
     - 27 min, and 8 min for faults
   * - total
     -
     -
     - 42.0 s
     - 55 min with margin

The fault tap_open_tie rebuilds only the layout views (``make views``) in its copy, which took 4 s of the sign-off run. Model loading took under a second for each ngspice process here, against the 9 to 21 s that the plan allowed. No routed block is built yet, so its place-and-route time is not in the table.
