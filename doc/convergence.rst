Flip-flop search study
======================

Written by char/convergence.tcl (``make convergence``) at commit c8e82bb, with the Liberty widths of lib/ and the extracted zdg_dfc2_1. Each search is the one of ``make lib`` at the middle point (4 fF), in a clock at both minimum widths. The decks hold only the middle point, so CLK is high for a shorter time before that clock than in the decks of ``make lib``, which span every slew, and a setup can come out below the Liberty's.

At ss_n40C_0v50 every trial was rerun at a tenth of its time step. The two must agree within one last bracket plus 1 % of CLK to Q.

.. list-table::
   :header-rows: 1

   * - constraint
     - step of make lib (ns)
     - a tenth of it (ns)
     - allowed (ns)
     - within
   * - setup D rise
     - 14665.7
     - 14665.7
     - 1919
     - yes
   * - setup D fall
     - 109607
     - 109607
     - 1718
     - yes
   * - hold D rise
     - -1543.76
     - -1543.76
     - 1718
     - yes
   * - hold D fall
     - -38593.9
     - -38593.9
     - 1919
     - yes

The capture boundary is the same search with the deadline at four times the table's CLK to Q in place of 1.08 times.

.. list-table::
   :header-rows: 1

   * - corner
     - constraint
     - boundary (ns)
     - push-out (ns)
   * - tt_027C_0v50
     - setup D rise
     - 149.976
     - 192.826
   * - tt_027C_0v50
     - setup D fall
     - 864.148
     - 964.132
   * - tt_027C_0v50
     - hold D rise
     - -21.4252
     - 0
   * - tt_027C_0v50
     - hold D fall
     - -278.527
     - -214.252
   * - ss_n40C_0v50
     - setup D rise
     - 10806.3
     - 14665.7
   * - ss_n40C_0v50
     - setup D fall
     - 101888
     - 109607
   * - ss_n40C_0v50
     - hold D rise
     - -1543.76
     - -1543.76
   * - ss_n40C_0v50
     - hold D fall
     - -44769
     - -38593.9
