CI time budget
==============

CI runs ``bash .ci/run``, which calls ``make test``: the layout views and their extraction, the unit tests, the band check of every leaf, the enable-contact check, the other views, characterisation and the whole sign-off run with its faults. The specification allows 60 minutes. The CI machine has two cores.

The times below were taken on 2026-12-20 from a fresh clone of commit aecacae, each step started by itself under ``taskset -c 0,1`` so that it had two cores. The whole ``.ci/run`` took 5 min 54 s in a fresh clone of commit 9255f08, which differs from aecacae only in documents and one unit test, on the same two cores with HOME empty. Steps do not add up to it exactly, because each one here was started apart.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - cores
     - time
     - plan
   * - layout views of six cells
     - ``make views``
     - 1
     - 1.1 s
     - 3 min, with the next two
   * - extraction
     - ``make extract``
     - 2
     - 3.9 s
     -
   * - schematics, Verilog and the enable-contact check
     - ``make netlists verilog enables``
     - 1
     - 0.3 s
     -
   * - unit tests (704 checks, with short ngspice runs on the extracted cells)
     - ``tclsh tests/run.tcl``
     - 2
     - 62.0 s
     - 1 min
   * - characterisation, two corners, one ngspice process for each cell and corner
     - ``make lib JOBS=2``
     - 2
     - 234.4 s
     - 12 min
   * - sign-off run, its four faults included
     - ``signoff run signoff/zipdelaygen.toml``
     - 2
     - 67.4 s
     - 27 min, and 8 min for faults
   * - total
     -
     -
     - 369.1 s
     - 55 min with margin

Characterisation is the longest step. zdg_dfc2_1 takes 85 to 100 s for each corner, because every setup, hold and pulse-width entry is a bisection of eight transients after a check of both ends of its bracket. zdg_clkinv_1 and zdg_dcdly_1 take about 70 s for each corner, because every arc is simulated in each side state and every table point is its own transient, against 10 to 14 s for zdg_inv_1. The unit tests now take just over the minute that the plan gives them, most of it in the flop tests, which run sequential decks on a stand-in flop and on the extracted cell (about 25 s), and the flop bench beside a plain deck (about 20 s). The four faults rebuild only the cell that their patch touches (``make views`` for tap_open_tie, ``make cell CELLS=zdg_clkinv_1`` for the two clocked-inverter faults and ``make cell CELLS=zdg_dfc2_1`` for the flop's). The flop bench runs two ngspice processes at each corner, a probe that sizes the time slot and the measurement, about 13 s each corner. Model loading took under a second for each ngspice process here, against the 9 to 21 s that the plan allowed. No routed block is built yet, so its place-and-route time is not in the table.
