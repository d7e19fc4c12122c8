CI time budget
==============

CI runs ``bash .ci/run``, which calls ``make test``: the layout views and their extraction, the unit tests, the band and width checks of every leaf, the enable-contact check, the other views, characterisation and the whole sign-off run with its faults. The specification allows 60 minutes. The CI machine has two cores.

The times below were taken on 2026-12-20 from a fresh clone of commit b6dae4b, each step started by itself under ``taskset -c 2,3`` so that it had two cores, while the whole ``.ci/run`` of the same commit ran in another fresh clone under ``taskset -c 0,1`` with HOME empty and took 29 min 30 s. Steps do not add up to it exactly, because each one here was started apart. The unit tests, characterisation and the sign-off run were timed again on 2026-12-21 in the work tree at commit c8e82bb, whose characterisation code is that of b3ad06f, each under two cores of its own while other runs used the other cores.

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
     - 1.0 s
     - 3 min, with the next two
   * - extraction
     - ``make extract``
     - 2
     - 4.1 s
     -
   * - schematics, Verilog and the enable-contact check
     - ``make netlists verilog enables``
     - 1
     - 0.3 s
     -
   * - unit tests (993 checks, with ngspice runs on the extracted cells)
     - ``tclsh tests/run.tcl``
     - 2
     - 292.7 s
     - 1 min
   * - characterisation, two corners, seven ngspice processes for the flop at each corner, in three search stages after the first
     - ``make lib JOBS=2``
     - 2
     - 1923.0 s
     - 12 min
   * - core block, placed, routed and streamed to GDS
     - ``make block``
     - 1
     - 4.7 s
     - 4 min
   * - sign-off run, with the routed check, the minwidth bench and six faults
     - ``signoff run signoff/zipdelaygen.toml``
     - 2
     - 315.2 s
     - 27 min, and 8 min for faults
   * - total
     -
     -
     - 2541.0 s
     - 55 min with margin

Characterisation is the longest step, and zdg_dfc2_1 takes most of it. Its tables, leakage and input runs take 29 to 35 s for each corner. Its searches then run in three stages, because setup and hold are searched in a clock at both minimum widths: the low-width deck (137 to 141 s of one core for each corner), the high-width deck (258 to 262 s) and four constraint decks (283 to 375 s each). Every constraint search runs 11 to 13 transients (the settled CLK to Q, both ends of the bracket and 8 to 10 halvings), each with a time step of a tenth of its last bracket, and each trial now simulates the low phase before the edge. zdg_clkinv_1 and zdg_dcdly_1 take 59 to 65 s for each corner and zdg_inv_1 about 7 s. Characterisation is now 2.7 times the plan's 12 minutes, against 1.5 times before the widths were searched ahead of the constraints.

The unit tests take five times the plan's minute. The rerun of the ss middle point at a tenth of its time step, which had taken about 21 of the 26 minutes that the unit run of b3ad06f took on two cores, runs only from ``make convergence`` (9 min 22 s with JOBS=4 at c8e82bb). Most of the rest is the stand-ins and the plain second simulation of tests/test_char_seq_pushout.tcl. The four cell faults rebuild only the cell that their patch touches (``make views`` for tap_open_tie, ``make cell CELLS=zdg_clkinv_1`` for the two clocked-inverter faults and ``make cell CELLS=zdg_dfc2_1`` for the flop's). The core block and the sign-off run were timed later on the same day, with commit 727750e, which added the block. ``make block`` took 4.7 s from an empty build/block/ on a machine otherwise idle, of which OpenROAD's placement and routing took 3.8 to 3.9 s and Magic's GDS 0.6 to 0.9 s in two more runs of each. The sign-off run took 89.0 s under ``taskset -c 2,3`` while the whole ``.ci/run`` ran on two other cores, against 61.5 s at b6dae4b before the routed check (10 s alone) and the fifth fault, block_tap_pitch, which rebuilds only the block (``make block``). The whole ``.ci/run`` of 727750e took 30 min 19 s in a fresh clone under ``taskset -c 0,1`` with HOME empty, 824 unit checks included. That of 2745d17, with the staged flop searches and the minwidth bench, took 43 min 0 s in a fresh clone under ``taskset -c 6,7`` with HOME empty, 985 unit checks included, so it ends 17 minutes inside the 60 that the specification allows.
