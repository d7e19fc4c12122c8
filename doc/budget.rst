CI time budget
==============

CI runs ``bash .ci/run``, which calls ``make test``: the unit tests, the build of every view from source, characterisation and the whole sign-off run with its fault. The specification allows 60 minutes on a machine of two cores.

The times below were taken on 2026-12-19 from a fresh clone of commit d4945c1, each step started by itself under ``taskset -c 0,1`` so that it had two cores. The whole ``.ci/run`` took 35 s in the same clone on the same two cores.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - cores
     - time
     - plan
   * - unit tests (138 cases, one short ngspice run)
     - ``tclsh tests/run.tcl``
     - 1
     - 2.9 s
     - 1 min
   * - layout views of three cells
     - ``make views``
     - 1
     - 0.8 s
     - 3 min, with the next two
   * - extraction
     - ``make extract``
     - 2
     - 2.8 s
     -
   * - schematics and Verilog
     - ``make verilog netlists``
     - 1
     - 0.1 s
     -
   * - characterisation, two corners, one ngspice process for each cell and corner
     - ``make lib JOBS=2``
     - 2
     - 10.5 s
     - 12 min
   * - sign-off run, its fault included
     - ``signoff run signoff/zipdelaygen.toml``
     - 2
     - 22.2 s
     - 27 min, and 8 min for faults
   * - total
     -
     -
     - 39.3 s
     - 55 min with margin

The fault tap_open_tie rebuilds only the layout views (``make views``) in its copy, which took 3 s of the sign-off run. Model loading took under a second for each ngspice process here, against the 9 to 21 s that the plan allowed. No routed block is built yet, so its place-and-route time is not in the table.
