CI time budget
==============

CI runs ``bash .ci/run``, which calls ``make test``: the layout views and their extraction, the unit tests, the band check of every leaf, the enable-contact check, the other views, characterisation and the whole sign-off run with its faults. The specification allows 60 minutes. The CI machine has two cores.

The times below were taken on 2026-12-19 from a fresh clone of commit 776d55c, each step started by itself under ``taskset -c 0,1`` so that it had two cores. The whole ``.ci/run`` took 2 min 36 s in another fresh clone of the same commit on the same two cores, with HOME empty. Steps do not add up to it exactly, because each one here was started apart.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - cores
     - time
     - plan
   * - layout views of five cells
     - ``make views``
     - 1
     - 0.9 s
     - 3 min, with the next two
   * - extraction
     - ``make extract``
     - 2
     - 3.7 s
     -
   * - schematics, Verilog and the enable-contact check
     - ``make netlists verilog enables``
     - 1
     - 0.2 s
     -
   * - unit tests (455 checks, with short ngspice runs on the extracted cells)
     - ``tclsh tests/run.tcl``
     - 2
     - 13.4 s
     - 1 min
   * - characterisation, two corners, one ngspice process for each cell and corner
     - ``make lib JOBS=2``
     - 2
     - 130.0 s
     - 12 min
   * - sign-off run, its three faults included
     - ``signoff run signoff/zipdelaygen.toml``
     - 2
     - 29.6 s
     - 27 min, and 8 min for faults
   * - total
     -
     -
     - 177.8 s
     - 55 min with margin

Characterisation is the longest step. zdg_clkinv_1 and zdg_dcdly_1 take about 70 s for each corner, because every arc is simulated in each side state and every table point is its own transient, against 10 to 14 s for zdg_inv_1. The three faults rebuild only the cell that their patch touches (``make views`` for tap_open_tie, ``make cell CELLS=zdg_clkinv_1`` for the two clocked-inverter faults), which took 8 s of the sign-off run in all. Model loading took under a second for each ngspice process here, against the 9 to 21 s that the plan allowed. No routed block is built yet, so its place-and-route time is not in the table.
