zipdelaygen cell library
========================

zipdelaygen is a SKY130 standard-cell library for a supply of 0.5 V. Its cells sit in rows 2.38 um high on a site of its own, unitzdg, and every logic device is a ``sky130_fd_pr__nfet_01v8_lvt`` or ``sky130_fd_pr__pfet_01v8`` of length 0.225 um, 1.5 times the minimum. Leaf tiles are drawn by hand in Magic. The generator in gen/ places them from a recipe, draws the rails, wells and implant bands around them from tech/template.tcl, and writes the layout, LEF and a layout netlist. The schematics are written by gen/netlist.tcl from the recipes and the hand-written leaf schematics, never from layout. Every width and length in a leaf schematic is an entry of leaf/sizes.tcl, and gen/widths.tcl refuses a literal. Liberty comes from the project's own ngspice runs on the netlist that ``signoff extract`` writes.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - ports
     - width
     - area
   * - zdg_inv_1
     - Y = !A
     - A, Y, VPWR, VGND, VPB, VNB
     - 5 sites, 2.30 um
     - 5.474 um²
   * - zdg_clkinv_1
     - Y = !A while CLK = 1, else Y is high impedance
     - A, CLK, Y, VPWR, VGND, VPB, VNB
     - 13 sites, 5.98 um
     - 14.232 um²
   * - zdg_dcdly_1
     - Y = !A, and E[0] = 1 adds the drive of one clocked-inverter finger
     - A, E[0], Y, VPWR, VGND, VPB, VNB
     - 18 sites, 8.28 um
     - 19.706 um²
   * - zdg_dfc2_1
     - Q takes D at the rising edge of CLK
     - CLK, D, Q, VPWR, VGND, VPB, VNB
     - 55 sites, 25.30 um
     - 60.214 um²
   * - zdg_tap_1
     - well ties
     - VPWR, VGND
     - 1 site, 0.46 um
     - 1.095 um²
   * - zdg_fill_1
     - filler
     - VPWR, VGND, VPB, VNB
     - 1 site, 0.46 um
     - 1.095 um²

Cells have no well taps of their own. zdg_tap_1 ties the nwell to VPWR and the substrate to VGND, and must lie within 15 um of every cell. Any gap in a row must be filled with zdg_fill_1, because two nwell bands closer than 1.27 um break nwell.2a.

zdg_inv_1 takes 1.46 times the area of sky130_fd_sc_hd__inv_1 (3.754 um², 1.38 by 2.72 um) in spite of the lower row. The balance at 0.5 V needs three pMOS fingers, because the pfet_01v8 model at this length carries no more current in one wider finger. zdg_clkinv_1 is 5.98 um wide against 2.30 um for sky130_fd_sc_hd__einvp_1 (6.256 um²), which is 2.27 times the area. Its clocked inverter alone holds six pMOS fingers on one strip, three for the data and three for the clock (doc/sizing.rst), and its enable inverter is the balanced five-site inverter.

zdg_clkinv_1 and zdg_dcdly_1 are tiled from the same two leaves. The enable inverter (inv, CLK or E[0] to CLKN) sits at the left and the clocked inverter (cinv) to its right. The gate of the clock nMOS has no contact of its own. Its poly runs under the p-diffusion gates to the left edge of the leaf, where the generator joins it to the poly of the enable inverter, so that the enable enters each finger at exactly one poly contact. CLKN runs back to the clock pMOS on met1. In the dcdly cells the fixed inverter sits at the right. Y of every finger joins it on met1 at y = 0.51 um, A of the last finger joins it on li1, and in a cell of more than one finger every other finger reaches A through a stack to a met2 line at y = 1.04 um. The procedure dcdly_recipe in gen/recipes.tcl draws a cell of any drive, with one E port for each bit of the drive. Only zdg_dcdly_1 is in the library so far. zdg_dcdly_2 (31 sites, 14.26 um) and zdg_dcdly_4 (57 sites, 26.22 um) were built from it in a trial run on 2026-12-19 and passed the sign-off's drc, lvs, lef and abutment checks, but they have no Liberty or benches yet. Y of zdg_clkinv_1 is a three-state output, which floats while CLK is low.

Flip-flop
---------

zdg_dfc2_1 is the C²MOS master-slave flip-flop of the thesis (sections 3.5.3 and 4.3.4). Two inverters make the clock phases CKN and CKP from CLK, and four clocked inverters and two inverters hold and pass the data. While CLK is low the master clocked inverter drives X with the inverse of D, and the slave keeper holds S and Q. After the rising edge the master keeper closes the loop through X and XB, and the slave clocked inverter passes XB to S, from which the output inverter drives Q. Every gate has the sizes of the inv and cinv leaves, so every gate is balanced as they are. The schematic is leaf/dfc2.spice, 24 devices drawn as 48 fingers.

.. list-table::
   :header-rows: 1

   * - gate
     - input
     - output
     - clock nMOS / clock pMOS
   * - clock inverter
     - CLK
     - CKN
     -
   * - clock buffer
     - CKN
     - CKP
     -
   * - master clocked inverter
     - D
     - X
     - CKN / CKP (on while CLK is low)
   * - master inverter
     - X
     - XB
     -
   * - master keeper
     - XB
     - X
     - CKP / CKN (on while CLK is high)
   * - slave clocked inverter
     - XB
     - S
     - CKP / CKN
   * - output inverter
     - S
     - Q
     -
   * - slave keeper
     - Q
     - S
     - CKN / CKP

The tile leaf/dfc2.mag was drawn from copies of the inv and cinv geometry, with wiring of its own. From the left it holds the clock inverter, the clock buffer, the slave keeper, the output inverter, one routing site, the slave clocked inverter (mirrored), one site of clock contacts shared with the master keeper, the master keeper, the master inverter (mirrored), one site of clock contacts and the master clocked inverter. The gate of each clock nMOS runs on poly to a contact between the bands in a gap between gates, because no contact fits under the clock pMOS gates. CKN runs the length of the cell on met1 between the bands (y 0.925 to 1.155 um) and CKP on met1 over the n-diffusion (y 0.38 to 0.61 um). S, X and XB reach past other gates on met2, S and X at y 1.70 to 1.96 um and XB at y 1.30 to 1.56 um, and S rises to y 1.84 to 2.10 um over the Q pin. The master-latch node is labelled X, so that benches probe it as ``v(xdut.x)`` on the extracted cell.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - access point
   * - CLK
     - li1
     - (0.23, 0.85) um
   * - D
     - li1
     - (23.69, 1.19) um
   * - Q
     - li1
     - (8.51, 1.53) um

No met1 lies over the access points and no met2 lies below them, so a router reaches each pin through met1 and a via to met2 that leaves the cell downwards.

zdg_dfc2_1 takes 3.0 times the area of sky130_fd_sc_hd__dfxtp_1 (20.02 um², 7.36 by 2.72 um), where the plan expected 1.5 to 2.1 times. Its p-diffusion strip holds 36 fingers, because each balanced gate needs three pMOS fingers and each clocked inverter six, and three more sites hold clock contacts and routing. 52 of its 55 sites are the gates alone.

Row template
------------

Every row dimension is set once in tech/template.tcl. Leaves hold devices and their wiring only, and a unit check (gen/bands.tcl) fails where a leaf's diffusion or contact leaves its band.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - row height
     - 2.38 um, seven tracks of 0.34 um
   * - site
     - unitzdg, 0.46 by 2.38 um, SYMMETRY Y, CLASS CORE
   * - rails
     - met1 0.48 um wide, centred on the row edges (VGND at y = 0, VPWR at y = 2.38), li1 0.17 um under them, one mcon a site
   * - pins
     - li1, on the grid x = 0.23 + 0.46 i, y = 0.17 + 0.34 j
   * - lower device band
     - y = 0.315 to 0.765 um (n-diffusion of logic, p+ substrate tap)
   * - gate contacts
     - y = 0.955 to 1.125 um
   * - upper device band
     - y = 1.36 to 1.91 um (p-diffusion, n+ well tap)
   * - nwell
     - y = 1.18 um to 0.19 um past the top edge, and 0.19 um past each side
   * - NSDM, PSDM
     - full-width mask hints, 0.19 um from both row edges, split at y = 1.235 um (logic and fill) or 0.855 um (tap, p+ below)
   * - LVTN
     - full-width mask hint from y = 0 to 0.95 um in every cell

The select implants keep 0.19 um from the row edges, so that implant bands of flipped rows sit 0.38 um apart whatever cells meet at a corner. LVTN reaches the row edge in every cell, so it merges along and across rows (design review R16).

Leaves
------

.. list-table::
   :header-rows: 1

   * - leaf
     - devices
     - note
   * - inv
     - nMOS 0.45 um; pMOS 3 fingers of 0.515 um
     - balanced inverter, one poly contact for A between the bands
   * - cinv
     - data nMOS and clock nMOS 0.45 um; data pMOS and clock pMOS 3 fingers each of 0.55 um
     - clocked inverter, data devices next to the rails, poly contacts for A and CLKN, the clock nMOS gate runs to the left edge
   * - dfc2
     - 12 nMOS of 0.45 um; 12 pMOS fingers of 0.515 um and 24 of 0.55 um
     - C²MOS flip-flop in one tile, gates sized as inv and cinv, master-latch node labelled X
   * - tap
     - none
     - p+ tap with one contact to VGND, n+ tap with one contact to VPWR
   * - fill
     - none
     - rails, wells and implants come from the generator

The pMOS finger width comes from the balance sweep of leaf/balance.tcl, which follows the balancing testbench of the thesis (sections 4.2.1 and 6.1). With the nMOS at 0.45 um and three pMOS fingers, the finger width is stepped from 0.42 to 0.55 um in 5 nm steps at tt, 27 °C and 0.5 V, and the width whose switching threshold lies nearest VDD/2 is written to leaf/sizes.tcl with the run that made it. The sweep picked 0.515 um (0.249994 V). Over the whole range the threshold moves only from 0.24837 V to 0.25021 V, so the ±5 % row is met with margin. The same run sizes the clocked inverter and chooses its three clock-pMOS fingers by delay times area at both corners, as doc/sizing.rst describes.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - Liberty
   * - tt_027C_0v50
     - tt
     - 0.50 V
     - 27 °C
     - lib/zipdelaygen__tt_027C_0v50.lib
   * - ss_n40C_0v50
     - ss, high R and C
     - 0.50 V
     - −40 °C
     - lib/zipdelaygen__ss_n40C_0v50.lib

Characterisation
----------------

char/char.tcl runs one ngspice process for each cell and corner, with the model files and gmin (1e-18 S) that the sign-off uses. Every ngspice run of the project, in char/, the benches, the balance sweep and the tests, goes through one runner (char/ngspice.tcl), which holds ngspice to one solver thread with a .spiceinit in the run folder. That .spiceinit holds only the thread count, so the project's runs read the kit's models in ngspice's default mode, not in the ``ngbehavior=hsa`` mode that the sign-off's own simulations use. The two modes take the 0.55 um pMOS from different bins of the kit's model, and at ss_n40C_0v50 the figures here differ from a run in hsa mode. Inputs are straight ramps, slews are measured from 20 to 80 % and delays at 50 %. Each table is 7 by 7: input slews of 2 to 1500 ns at tt and 100 ns to 150 us at ss, loads of 0.5 to 32 fF at both.

Leakage is the power of every source in each input state, the input's included. It is computed by KCL from the currents of the sources at 0 V. The sources at VDD feed the nwell through the models' 50 ohm body resistors, and their currents carry about 2.8e-17 A (2^-55 A) of solver rounding, which at ss is more than the devices draw. The sign-off's own leakage deck reads those sources, so at ss_n40C_0v50 it gives 1.4 and 2.1 times the Liberty figures, and its two items stand on signoff/pending as a tool row (design review R24). Internal energy is the supply energy less leakage, and less the load's CV² on a rising output, so the falling-output energy of zdg_inv_1 is negative (gate coupling returns charge to VPWR) while the sum of both edges is positive. The Verilog models in verilog/ take their specify delays from entry (1,1) of the slow corner's tables (char/specify.tcl).

Each arc is simulated in every state of the other inputs that leaves the output sensitive. An arc without ``when`` carries the slowest such state, and one arc for each state carries ``when``. In zdg_dcdly_1 the slowest state is E[0] = 0, where only the fixed inverter drives, and char/ stops with the cell, state and table point named if any other state is not faster at every point. E of the dcdly cells is written as a bus, so that zdg_dcdly_1 has a bus of one bit (``input [0:0] E`` in Verilog).

Y of zdg_clkinv_1 is three-state (``three_state : "!CLK"``). Its capacitance is measured with CLK low, as charge over swing with Y driven from outside. The enable arcs start with Y held at the rail opposite to the one it will reach, and the disable arcs end at the output 10 % of VDD off the rail that it leaves, with a pull resistor of 1 GΩ (tt) or 100 GΩ (ss) to the other rail. The disable delay is therefore set by the pull and grows with the load, and at the slowest slew and lightest load it is slightly negative (Y starts to move before CLK reaches 50 %). The sign-off does not re-simulate the disable arc, so tests/test_char_tristate.tcl compares it at one point with a plain transient deck of its own.

zdg_dfc2_1 is written as an ``ff`` group with ``clocked_on : "CLK"`` and ``next_state : "D"``, and its characterisation is in char/sequential.tcl. One ngspice process for each corner runs the CLK to Q tables (7 by 7 delay, slew and energy tables on the same axes as the other arcs), leakage in all eight states of CLK, D and Q and the input runs. Six more processes for each corner then search, in three stages, the minimum width of CLK low, the minimum width of CLK high, and setup and hold of D rising and falling. These and the input energies have 3 by 3 or 3-point tables over the D and CLK slews (2, 55 and 1500 ns at tt, 100 ns, 3.5 us and 150 us at ss), with the middle load of 4 fF on Q.

Setup and hold follow the push-out rule. A clock that meets both minimum widths, with D that meets setup and hold, must store D with CLK to Q at most 10 % over its table, because OpenSTA checks setup, hold and each pulse width on its own. At each table point the constraint is therefore the time from D to CLK, both at 50 %, at which CLK to Q reaches 1.08 times its table value in a clock that is low for exactly the minimum low width before the edge and high for exactly the minimum high width after it. The other 2 % is kept for the history of the clock, below. A trial passes when Q crosses 50 % towards the new level within that time, stays past 50 % and ends within 10 % of the rail. Each search also measures CLK to Q with D long settled at its own time step, and stops the run if that differs from the table by more than 5 %.

The bench minwidth_dfc2_1 (benches/minwidth.tcl) checks this on the extracted cell at both corners against the committed Liberty. For every pair of table slews and each D edge it stores the old level with a first clock edge, holds CLK high for three times the slower CLK to Q plus twice the D ramp, and then runs one low and one high phase at the Liberty's minimum widths. D moves at its setup time before the rising edge, or it moves to the new level in the middle of the long phase and back at its hold time after the edge. Q is loaded with 4 fF and both inputs are straight ramps from ideal sources. The bench prints the count of cases that do not store D (``lost``, which must be 0) and the greatest CLK to Q over the Liberty's (``delay_ratio``, at most 1.1).

Every constraint holds for a flop that is being clocked. The node between the stacked pMOS of each clocked inverter keeps the level of the last clock phase in which its inverter was enabled for far longer than a clock period, so a flop started from the operating point alone carries other charge into the race. In plain transients of the extracted cell at tt, run on 2026-12-20 and not committed, D falling 865 ns before CLK with 55 ns slews gave a CLK to Q of 961 ns from the operating point and 1006 ns after a clock pulse 1.74 us wide and 5 us of low clock. Each search deck therefore first takes the flop through its context once, with Q held at its level and a clock pulse of fast edges. For the settled CLK to Q, the pulse lasts 1.5 times the longest settled CLK to Q of the tables at the middle load (3.09 us at tt, 305 us at ss), and CLK then stays low for 2.5 times that delay. Every width and constraint trial starts with CLK high, and its context pulse lasts three times the slowest CLK to Q of its deck plus twice its slowest D ramp (11.17 us at tt and 1.110 ms at ss for the constraint decks). Every trial then starts from the operating point with each node of the cell held at its level at the end of the context by a 1 mS source, released before the first edge.

A cycle at the minimum widths also depends on how long CLK was high before it. In runs on 2026-12-20, not committed, of the cases of that bench with a Liberty searched to 1.1 times the settled CLK to Q, a high phase of 4 to 40 us at tt and 0.4 to 4 ms at ss moved CLK to Q at the Liberty's setup or hold by up to 1.7 % of its table value, and the bench read up to 1.111 times the table where the searches had stopped at 1.1 times. The hold of D rising at 1500 ns D and 55 ns CLK slews at tt came out 1024.8, 1041.3, 1074.3 and 1090.9 ns after high phases of 1.74, 5.8, 23.2 and 46.4 us. The tables therefore hold within 10 % for a clock whose high phase before a minimum low phase is no longer than the context's, and a longer one may need margin beyond them.

Each search is resolved by count. The bracket of a constraint spans the slower of the two settled CLK to Q delays at that clock slew, or the minimum low width where that is longer, plus the whole D ramp, on either side of the clock edge. The slower delay is taken because the master can take longer for a falling D than Q takes to fall (at 2 ns slews at tt, setup of D falling is 988.6 ns against a falling CLK to Q of 843.5 ns). Both ends are tried first and must straddle the boundary, or the run stops. The bracket is then halved a number of times fixed before the search starts, the least that brings it under 1 % of the CLK to Q against which the push-out is measured. Every trial of the search has a maximum time step of a tenth of that last bracket, and the passing end is kept. The resolution below comes from the run of ``make lib`` on 2026-12-20 whose Liberty is committed.

.. list-table::
   :header-rows: 1

   * - corner
     - halvings
     - last bracket, share of CLK to Q
     - time step
   * - tt_027C_0v50
     - 8 to 10
     - 0.556 to 0.996 %
     - 0.49 to 2.05 ns
   * - ss_n40C_0v50
     - 9 to 10
     - 0.51 to 0.94 %
     - 54 to 168 ns

The minimum widths are searched the same way and before setup and hold, from no pulse to the ramp plus three times CLK to Q, with the same count and time step rule. Every clock edge keeps the table's slew and the clock is a sum of ramps, so a pulse narrower than its ramp stops short of the rail, as the sign-off's own trial does. Widths are measured at 50 %, and D is at its new level from long before CLK falls. The low width comes first. CLK falls, rises after the tried width and stays high, and the trial passes when Q crosses 50 % within 1.025 times the table's CLK to Q of the rising edge, stays past it and ends within 10 % of the rail. The high width follows in a clock that is low for the low width just found (the wider of Q rising and falling) before the tried high pulse, and passes within 1.05 times. Setup and hold take the rest of the 10 %. CLK to Q rises steeply as a phase nears the width that only captures, so the share that the widths take moves them little. At tt with 55 ns slews and D settled, low phases of 1.2 and 1.3 times the 1343.3 ns that such a capture search gave pushed CLK to Q out by 24 % and 0.6 % (plain transients, run on 2026-12-20 and not committed). No point ends on a bound, because the narrowest pulse tried has no width and fails at every point, and a search whose narrowest pulse passes stops the run.

The capture boundary (the latest D that is still stored, whatever the delay) and the push-out constraint differ most for a falling D, whose X rises through the stacked pMOS of the master clocked inverter, so that CLK to Q grows gradually. The figures below come from ``make convergence`` (doc/convergence.rst), which searches each constraint at the middle point of each corner (55 ns or 3.5 us slews, 4 fF) in the same clock at both minimum widths, with the deadline at 1.08 and at four times the table's CLK to Q. Its decks hold the middle point alone, so CLK is high for a shorter time before the cycle than in the decks of ``make lib``, and its setups come out up to 7.1 ns (tt) and 0.77 us (ss) below the Liberty's. At ss the hold of a rising D reaches its boundary within one last bracket (0.77 us) of the push-out, so both searches end on the same value. At tt the push-out hold of a rising D is exactly zero, the middle of its bracket and the first value tried, because the push-out lies less than one last bracket below it.

.. list-table::
   :header-rows: 1

   * - constraint
     - tt boundary
     - tt push-out
     - ss boundary
     - ss push-out
   * - setup, D rising
     - 150.0 ns
     - 192.8 ns
     - 10.81 us
     - 14.67 us
   * - setup, D falling
     - 864.1 ns
     - 964.1 ns
     - 101.9 us
     - 109.6 us
   * - hold, D rising
     - −21.4 ns
     - 0 ns
     - −1.54 us
     - −1.54 us
   * - hold, D falling
     - −278.5 ns
     - −214.3 ns
     - −44.77 us
     - −38.59 us

Leakage is given in all eight states of CLK, D and Q, each reached by a transient that clocks Q in and then held quiet. The Verilog model stores D at the rising edge of CLK. It has one ``$setuphold`` for each D edge, because IEEE 1364 allows a negative limit only there, and ``$width`` for each CLK level. Its limits are the first entries of the slow corner's tables, like its delays.

Results
-------

The figures below come from the build and sign-off run of 2026-12-19 that closed the repairs of design review R18 to R24 (``make test``), read from lib/ and the sign-off report.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_027C_0v50
     - ss_n40C_0v50
   * - switching threshold of zdg_inv_1 (vm_inv_1, limit ±5 %)
     - −0.004 %
     - not gated
   * - A to Y rise delay, 55 ns (tt) or 3.5 us (ss) input slew, 4 fF
     - 199.9 ns
     - 20.7 us
   * - A to Y fall delay, same point
     - 53.2 ns
     - 2.98 us
   * - Y rise and fall slew, same point
     - 194.4 ns, 17.6 ns
     - 22.2 us, 0.56 us
   * - capacitance of A
     - 2.82 fF
     - 2.69 fF
   * - leakage, A low and A high
     - 0.083 pW, 0.199 pW
     - 3.3e-5 pW, 1.1e-5 pW
   * - leak_tap_1, leak_fill_1 (limit 1 pA)
     - 0 pA, 0 pA
     - 0 pA, 0 pA
   * - tie resistance of zdg_tap_1, VGND and VPWR (limit 1000 ohm)
     - 633.453 ohm, 255.665 ohm
     - 915 ohm, 384.5 ohm

The figures of the two tiled cells below were read from the committed lib/ files, which char/char.tcl wrote on 2026-12-19 and which the CI run of the commit that added the cells rebuilt within the rebuilt check's tolerance. The thresholds come from that CI run, and the point is the same as above.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_027C_0v50
     - ss_n40C_0v50
   * - switching threshold, vm_clkinv_1 (CLK high) and vm_dcdly_1 (E[0] high), limit ±5 %
     - −0.016 %, −0.008 %
     - not gated
   * - zdg_clkinv_1, A to Y rise and fall delay, CLK high
     - 450.5 ns, 78.6 ns
     - 51.3 us, 3.66 us
   * - zdg_clkinv_1, CLK to Y enable, rise and fall
     - 371.5 ns, 63.5 ns
     - 41.7 us, 3.26 us
   * - zdg_clkinv_1, CLK to Y disable, from low and from high
     - 364.5 ns, 1066 ns
     - 34.7 us, 99.4 us
   * - zdg_clkinv_1, capacitance of A, CLK, and Y with CLK low
     - 2.65, 3.86, 1.83 fF
     - 2.51, 3.67, 1.88 fF
   * - zdg_clkinv_1, leakage with A and CLK low, A high only, CLK high only, both high
     - 0.117, 0.156, 0.277, 0.385 pW
     - 4.3e-5, 3.8e-5, 4.2e-5, 2.3e-5 pW
   * - zdg_dcdly_1, A to Y rise and fall delay, E[0] low (the arc without ``when``)
     - 278.8 ns, 60.3 ns
     - 29.7 us, 3.17 us
   * - zdg_dcdly_1, A to Y rise and fall delay, E[0] high
     - 239.1 ns, 56.0 ns
     - 25.3 us, 3.04 us
   * - zdg_dcdly_1, capacitance of A
     - 5.72 fF
     - 5.45 fF

The flip-flop figures below were read from the lib/ files and the sign-off report of commit 9255f08, except setup, hold and the minimum widths, which come from the committed lib/ files, and the minwidth_dfc2_1 figures, which come from the sign-off run of 2026-12-20 on them. Liberty entries are at the middle of each table (55 ns slews and 4 fF at tt, 3.5 us and 4 fF at ss), and the bench figures come from flop_dfc2_1, which drives D and CLK through two zdg_inv_1 each and loads Q with one.

.. list-table::
   :header-rows: 1

   * - zdg_dfc2_1
     - tt_027C_0v50
     - ss_n40C_0v50
   * - switching threshold from D to X with CLK low (vm_dfc2_1, limit ±5 %)
     - −0.001 %
     - not gated
   * - CLK to Q delay, Q rising and falling (Liberty)
     - 1160 ns, 879 ns
     - 114.7 us, 94.6 us
   * - Q rise and fall slew (Liberty)
     - 296 ns, 116 ns
     - 33.1 us, 10.5 us
   * - setup, D rising and falling (Liberty)
     - 200.0 ns, 971.3 ns
     - 14.67 us, 110.4 us
   * - hold, D rising and falling (Liberty)
     - 0 ns, −214.3 ns
     - −1.54 us, −38.59 us
   * - minimum width of CLK high and low (Liberty)
     - 713.8 ns, 1736.6 ns
     - 80.33 us, 191.8 us
   * - greatest CLK to Q over its table, CLK at both minimum widths and D at its setup or hold, every slew pair (minwidth_dfc2_1, limit 1.1)
     - 1.0839
     - 1.0907
   * - capacitance of CLK and D
     - 2.85 fF, 2.65 fF
     - 2.73 fF, 2.52 fF
   * - setup of the thesis, D at 80 % to X at 80 %, D rising and falling (flop_dfc2_1)
     - 124.0 ns, 737.7 ns
     - 7.29 us, 85.8 us
   * - CLK at 80 % to Q at 80 %, Q rising and falling (flop_dfc2_1)
     - 1268 ns, 923 ns
     - 127.4 us, 100.0 us
   * - static power, DL CL, DL CH, DH CL, DH CH (flop_dfc2_1)
     - 0.902, 0.902, 0.990, 0.990 pW
     - 1.52e-4, 1.52e-4, 1.44e-4, 1.43e-4 pW

The two setup figures measure different things. The thesis figure is the delay of the master latch, from D at 80 % until X has moved 80 % of the way to its new level, with CLK far away. The Liberty setup is how late D (at 50 %) may arrive before CLK (at 50 %) in a clock at both minimum widths while CLK to Q stays within 8 % of its table. It is 1.61 times the thesis figure for a rising D and 1.32 times for a falling D at tt, and 2.01 and 1.29 times at ss. The falling D is the slow case in both, because X then rises through the stacked pMOS of the master clocked inverter.

With Q equal to D, static power does not depend on CLK. Each clocked inverter of a latch has a twin with the same input (the master and its keeper both read a low when D is low, and so do the slave and its keeper), and CLK only swaps which twin is enabled, while the clock inverter and the clock buffer swap their output levels. The bench's static power agrees with the Liberty leakage of the same state within 0.01 % at tt (0.902423 against 0.902426 pW for DL CL) and 0.2 % at ss, and tests/test_flop_second.tcl checks all four states at tt. The other four Liberty states, with Q opposite to D, reach 1.12 pW at tt.

The extracted flop is 2.2 to 2.4 times as slow as its schematic, because S, X, XB and the clock lines carry 3.5 to 6.8 fF of wire each (design review R33 and R34).

With the finger enabled, zdg_dcdly_1 rises 14 % faster at this point at tt, while the finger adds 59 % to the pull-up current at Y = VDD/2 (5.05 nA against 8.57 nA, from the simulations of design review R25 to R31). The finger also adds its drains to Y. How much of the difference that explains was not measured. The disable delay is set by the pull resistor of the measurement, so it is a figure of the characterisation set-up more than of the cell.

The A to Y arcs of zdg_clkinv_1 and zdg_dcdly_1 start from the operating point, where the nodes between the data and clock transistors of the clocked inverter have leaked to their long-held levels. When A toggles, these nodes are still away from those levels at the next edge, and the cell is faster than its table. The figures below come from plain transient decks of the extracted cells run on 2026-12-20 (not committed), at the middle point of the tables, each the mean of the edges after the first two and compared with a single edge from the operating point. A ten times finer step moved the tt figures of zdg_clkinv_1 by under 0.002 %. The tables are the slower side, which is safe for maximum delay.

.. list-table::
   :header-rows: 1

   * - cell and state
     - corner, A edges apart
     - Y rise
     - Y fall
   * - zdg_clkinv_1, CLK high
     - tt, 4 us
     - −4.9 %
     - −1.2 %
   * - zdg_clkinv_1, CLK high
     - ss, 400 us
     - −8.5 %
     - −1.1 %
   * - zdg_clkinv_1, CLK high
     - ss, 4 ms
     - −5.9 %
     - −0.7 %
   * - zdg_dcdly_1, E[0] low
     - tt, 4 us
     - +0.2 %
     - 0.0 %
   * - zdg_dcdly_1, E[0] high
     - tt, 4 us
     - −3.3 %
     - −0.5 %

Rise is slower than fall at both corners. The balance at VDD/2 equalises the currents at half swing only, and with the full 0.5 V on the gate the pMOS carries a tenth of the nMOS current (design review R10).

The tie resistance is read from the layout by benches/tie.tcl, because the extracted tap has no node for its wells. It adds the contact, the li1 strap and the mcon with the corner's values from the extract section of the Magic technology file, the typical variant at tt and the high-resistance one (hrhc) at ss. A tie with no contact or no path to its rail reads a sentinel of 1e18 ohm, which fails its row. The tap bench prints both ties and the leakage in every run.

Using the library
-----------------

Rows use the unitzdg site (0.46 by 2.38 um, lef/unitzdg.lef) and may be flipped, so that neighbouring rows share rails. A router needs a technology LEF that holds the site. ``make block`` writes one in build/block/zipdelaygen.tlef, which is the kit's sky130_fd_sc_hd__nom.tlef with the unitzdg site added by block/techlef.tcl. The row height is seven met1 pitches, so the kit's track grid fits the rows when the core origin lies on a multiple of 0.46 um in x and 0.34 um in y. Signal pins are on li1 and are reached through an mcon on the li1 tracks (x pitch 0.46 um, offset 0.23 um), so the router's lowest signal layer is met1.

Every cell has VPWR and VGND rails in met1 across its whole width. The logic cells and zdg_fill_1 also have VPB on nwell and VNB on pwell, which must be connected globally to VPWR and VGND, because only zdg_tap_1 ties the wells to the rails. Place a zdg_tap_1 so that no cell lies more than 15 um from one. Taps every 60 sites (27.6 um) in every row, the first and last included, keep every point within 13.8 um of a tap and leave gaps of 59 sites, which hold the widest cell, zdg_dfc2_1 (55 sites). OpenROAD's tapcell halves its distance in the first and last rows, which leaves gaps there too narrow for zdg_dfc2_1, so block/flow.tcl places the taps itself. Fill every gap with zdg_fill_1, because two nwell bands closer than 1.27 um break nwell.2a.

zdg_dfc2_1 has met2 inside, kept 0.325 um from both rail centres, so power straps must not run on met2 over it, while via stacks to higher straps on the rails clear it (design review R32). The core block puts its met4 straps over the tap columns, where no cell has any wire.

Core block
~~~~~~~~~~

block/core.v (module zdg_core) is a five-stage ring of zdg_dcdly_1, whose last node drives a zdg_clkinv_1 gated by en and a zdg_inv_1 to the output. Its middle node is sampled by zdg_dfc2_1. It uses every central row cell and is the routed block of the sign-off until every cell of the specification is drawn.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - e[4:0]
     - input
     - E[0] of each ring stage, which adds its clocked-inverter finger when high
   * - en
     - input
     - CLK of zdg_clkinv_1, which drives the output node while high
   * - clk
     - input
     - clock of zdg_dfc2_1
   * - out
     - output
     - ring node after zdg_clkinv_1 and zdg_inv_1, driven by that one zdg_inv_1 and meant for a few gate inputs. With a load near the top of zdg_inv_1's Liberty range, out does not reach the rails at the ring's frequency.
   * - q
     - output
     - ring node 2, sampled on the rising edge of clk
   * - VPWR, VGND
     - supply
     - met4 straps over the tap columns

block/flow.tcl runs in OpenROAD on the cells' LEF in build/lef. It makes three rows of 121 sites with a margin of 10 sites and two rows around the core, places zdg_tap_1 at sites 0, 60 and 120 of every row, and stops when a cell is wider than the 59 sites between taps or a row does not end on a tap. The supply has met1 rails on the rows and one met4 strap (0.46 um) over each tap column, VGND at sites 0 and 120 and VPWR at site 60, joined to the rails by via stacks. Then come the pins on met2 and met3, global and detailed placement, global and detailed routing on met1 to met4, and zdg_fill_1 in every gap. The flow stops when the router leaves any violation. It writes zdg_core.odb, .def and .v in build/block/, and block/stream.tcl streams the routed DEF over the cells' own GDS with Magic into build/block/zdg_core.gds, with every cell read as it was drawn.

The results below are from ``make block`` on 2026-12-20 with the cells of commit 0f32c95. Two runs wrote the same DEF, and the run times are from two more runs of each step on a machine otherwise idle.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die
     - 64.86 by 16.66 um (1080.6 um²)
   * - core
     - 55.66 by 7.14 um (397.4 um²), three rows of 121 sites
   * - instances
     - 8 logic cells, 9 taps, 191 fill
   * - cell area, taps included
     - 188.3 um² (172 sites), utilisation 47.4 %
   * - signal wire
     - 220.1 um (met1 122.3, met2 95.3, met3 2.5 um), 15 nets
   * - run time, one core
     - 3.8 to 3.9 s for placement and routing, 0.6 to 0.9 s for the GDS

The cell area is 172 sites of 0.46 by 2.38 um, and the 191 fill cells take exactly the other 191 sites of the 363 in the core. The wire length is OpenROAD's. The centre lines of the routed segments in the DEF, summed separately, give 221.0 um. The sign-off's routed check found every cell as now drawn, 144 devices matched in LVS and no violation in Magic or KLayout DRC. It does not check the block's timing, antennas or density, and CI runs no simulation of the routed block.
