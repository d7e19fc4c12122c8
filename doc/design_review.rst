Design review findings
======================

The plan was reviewed before any cell was drawn, and again by reading cases against the plan and the specification. Each finding is kept here with the failing case, its severity, the fix or the reason for none, and the test, run or issue that covers it. Findings R1 to R15 are those of the plan review. R16 was found when the first cells met the abutment check, and R17 is the first case of the second reading. R18 to R24 come from a review of the landed code, which included an independent simulation of zdg_inv_1 and faults planted in copies. R25 to R31 come from a review of the clocked-inverter leaf, zdg_clkinv_1 and zdg_dcdly_1 before they landed, with simulations of the extracted cells, Magic and KLayout runs on rows of them, and the planted fault built in a copy. R32 to R36 come from a review of zdg_dfc2_1 before it landed, with transient runs of the extracted cell at both corners, Magic runs on the tile and on abutted copies, and OpenROAD placement, power straps and routing of eight copies. R37 to R42 come from two runs of the extracted zdg_dfc2_1 after it landed, R43 from the second simulation of the constraints that replaced them, and PC1 to PC4 from the review of the plan changes that followed them. R44 to R47 come from a second review of the landed code, with ten faults planted in copies and an independent simulation of the new cells. The same review found stale figures in R19 and R36, and found that R29 named a test that does not catch its case. Those rows are restated with the runs that made their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A non-inverting cell crosses VDD/2 three times, so a first-crossing threshold reads −100 % or +100 %.
     - high
     - The threshold is the input voltage where the output passes VDD/2, for every cell, and a sweep with other than one crossing fails.
     - tests/test_threshold.tcl (flat line, three crossings, a curve just short of the level). vm_buf_2 waits for zdg_buf_2.
   * - R2
     - Halving each data-pMOS finger of zdg_clkinv_1 goes under the 0.42 um model minimum and crashes ngspice.
     - high
     - The fault draws the data pMOS as one finger of half the total balanced width. The clocked inverter balances with three fingers of 0.55 um, so the finger is 0.825 um.
     - fault clkinv_1_halved_pmos, caught by spec:vm_clkinv_1. A trial build of the patched cell read −16.7 % with no ngspice error. See R25.
   * - R3
     - Dropping a finger of zdg_dcdly_4 also drops E[3], and the bench stops on a port count.
     - high
     - The ports of a dcdly cell follow its drive name.
     - the issue that draws zdg_dcdly_4.
   * - R4
     - The full block needs cells not drawn yet, and without fill a gap breaks nwell.2a.
     - high
     - block/core.v from the central cells is the routed block until every cell exists. zdg_fill_1 is drawn now.
     - zdg_fill_1 passes drc, abutment and leak_fill_1. block/core.v is routed by block/flow.tcl with zdg_fill_1 in every gap, and its GDS passes the sign-off's routed check.
   * - R5
     - The ngspice default gmin of 1e-12 S swamps sub-pA leakage.
     - medium
     - gmin = 1e-18 S in the [spice] options of the sign-off configuration, which char/ reads.
     - The characterisation deck of zdg_inv_1 extracted at ss_n40C_0v50, run on 2026-12-19 with only its gmin changed: leakage 3.30e-5 pW (A low) and 1.09e-5 pW (A high) at 1e-18 S, 3.28e-5 and 1.02e-5 pW at 1e-20 S (under 10 %), against 0.25 and 0.75 pW at 1e-12 S.
   * - R6
     - A STOP window sized for tt spans less than one tap at ss, so every code is 00000000 and bubble-free.
     - medium
     - The tdc bench measures the first and last tap crossings in the same run.
     - the issue that builds the tdc bench.
   * - R7
     - Rebuilding everything for each fault adds 43 to 53 minutes to CI.
     - medium
     - Each fault rebuilds only what its patch touches.
     - tap_open_tie rebuilds the layout views alone (doc/budget.rst).
   * - R8
     - No room for a gate contact between the bands, licon.14.
     - medium
     - The bands leave 0.19 um from n-diffusion and 0.235 um from p-diffusion to the poly contact.
     - signoff drc and abutment pass on zdg_inv_1 with its contact between the bands.
   * - R9
     - Three pMOS fingers make the cells larger than the kit's.
     - medium
     - None under the specification's device rules.
     - zdg_inv_1 is 5.474 um² against 3.754 um² for sky130_fd_sc_hd__inv_1 (1.46 times). make compare is pending.
   * - R10
     - Rise and fall slews can't be balanced at 0.5 V.
     - medium
     - Equal slews are no sizing target.
     - the Liberty tables of zdg_inv_1 and zdg_clkinv_1. The clock-pMOS study in doc/sizing.rst chooses three fingers by delay times area at both corners and records the ss threshold of each choice.
   * - R11
     - A build that writes the committed views in place compares each file with itself.
     - high
     - Every generated file goes under build/, and only make update copies views into cells/, lef/, lib/ and verilog/.
     - char/char.tcl and char/specify.tcl refuse an output or work folder outside the project's build/ (tests/test_char_limits.tcl). Rebuilt in the sign-off run.
   * - R12
     - A coarse time step fakes the DCO step.
     - medium
     - A hundredth of the period a step, and one code repeated at half the step.
     - the issue that builds the dco bench.
   * - R13
     - Wide cells against the tap pattern of tapcell.
     - medium
     - Tap gaps at least as wide as the widest cell in every row.
     - block/flow.tcl stops when a cell is wider than the gap between taps (tests/test_block.tcl, a cell one site too wide).
   * - R14
     - Hand-drawn leaves drift from the template.
     - low
     - The generator draws rails, wells and implants from tech/template.tcl, and a unit check fails where a leaf's diffusion or contact leaves its band.
     - tests/test_leaf_bands.tcl, with a case 5 nm past each band edge (see R22), and lvs.
   * - R15
     - The tap's leakage bench catches a short but not an open tie, and the disable arc of zdg_clkinv_1 is not re-simulated.
     - low
     - The tap bench prints the resistance of each well tie. The disable arc of zdg_clkinv_1 is compared at one point with a plain transient deck of the project's own, and the capacitance of Y with CLK low with small-signal runs.
     - leak_tap_1 and the rows tie_vgnd_tap_1 and tie_vpwr_tap_1 (see R17 and R23). tests/test_char_tristate.tcl, at tt with an 18 ns slew and 2 fF: disable from low 228.09 ns against 228.07 ns, from high 830.3 ns against 829.9 ns, Y capacitance 1.8313 fF against 1.831 fF, each within 2 %.
   * - R16
     - Select implants drawn to the row edges touch only at a corner where a tap meets two other cells across flipped rows (KLayout nsdm.1, nsdm.2, psdm.1 and psdm.2 in the abutment array).
     - medium
     - NSDM and PSDM keep 0.19 um from both row edges, so flipped rows sit 0.38 um apart. The bands moved up by 0.08 um (n-diffusion 0.315 to 0.765 um, p-diffusion from 1.36 um, nwell from 1.18 um), and the tap splits its implants at 0.855 um. LVTN is drawn in every cell so that it merges along and across rows.
     - signoff abutment.
   * - R17
     - With the contact between the substrate tap and VGND removed, zdg_tap_1 still extracts to no DC path and reads 0 pA, inside the 1 pA row. Its extracted netlist has no well node, so no other check sees the open.
     - high
     - The leak_tap_1 bench reads both well ties from the layout, and the rows tie_vgnd_tap_1 and tie_vpwr_tap_1 hold each to 1000 ohm. An open tie reads a sentinel of 1e18 ohm.
     - fault tap_open_tie in the sign-off configuration. tests/test_tie.tcl.
   * - R18
     - The tie figures at ss_n40C_0v50 used the typical resistances, because the tap bench read only the typical extract variant of the Magic technology file. With the high-resistance values the VGND tie of zdg_tap_1 is 915 ohm, not 633 ohm, against the 1000 ohm row.
     - high
     - The tie bench takes the corner's res and cap from SIGNOFF_RES and SIGNOFF_CAP and reads the matching extract variant (hrhc at ss). An unknown pair fails.
     - tests/test_tie.tcl gives tie_good.mag 658.3 ohm at typical and 948 ohm at high by hand calculation, so the ratio is 1.44. leak_tap_1 prints 915 ohm and 384.5 ohm at ss in the sign-off run.
   * - R19
     - The sense of vm_inv_1 was never tested. A copy of benches/vm.tcl that reports VDD − Vm passed every test, because the inverter sits at −0.004 % and the flipped figure is +0.004 %.
     - high
     - tests/test_vm.tcl runs the bench on behavioural stand-in cells whose thresholds are 0.20 V (inverting) and 0.32 V (non-inverting), with a held enable, and on a missing ``SIGNOFF_`` variable, a garbled PORT=level word and unknown ports, each of which must fail.
     - tests/test_vm.tcl. A copy of the bench at c72fd39 that reports VDD − Vm fails 7 of its 35 checks (run on 2026-12-20).
   * - R20
     - ngspice 45 runs two solver threads whatever OMP_NUM_THREADS says, and only char/ wrote the .spiceinit that holds it to one. The benches, the balance sweep and the unit tests ran on two threads.
     - medium
     - One runner in char/ngspice.tcl writes the one-thread .spiceinit into the folder of every deck and checks the exit status and the log. char/, the benches, the balance sweep and the tests use it, and one reader gives the ports of a subcircuit.
     - tests/test_vm.tcl and tests/test_char_deck.tcl read the .spiceinit of their run folders.
   * - R21
     - leaf/balance.tcl, a product script, read its model header from tests/fixtures/, and the fixtures and two tests held a literal path to the PDK.
     - medium
     - The balance sweep writes its header with the writer that char/ uses, from the locked corner and PDK_ROOT. The fixtures hold the path as $PDK_ROOT.
     - tests/test_char_ngspice.tcl compares the writer with the fixtures line for line. ``make balance`` picks 0.515 um again.
   * - R22
     - The band check returned nothing for a truncated .mag, read a file without magscale at half its size, skipped use lines and unknown layers, and exited 0 when given no files.
     - medium
     - One strict reader in gen/mag.tcl serves the band check and the tie bench. It fails, with file and line, on a cut file, a use line, an unknown layer or section and a bad rect or magscale line, and reads a file without magscale at 0.01 um a unit. ``make test`` checks every ``leaf/*.mag``.
     - tests/test_leaf_bands.tcl, with a case 5 nm past and one just inside each of the six band edges.
   * - R23
     - The fault tap_open_tie failed leak_tap_1 only because the bench printed no leakage figure, not on the tie figure that its patch named.
     - medium
     - The tap bench prints both tie figures and the leakage in every run, and the fault names tie_vgnd_tap_1.
     - fault tap_open_tie, caught by spec:tie_vgnd_tap_1 with 1e18 ohm. tests/test_leak.tcl.
   * - R24
     - The Liberty leakage at ss_n40C_0v50 included about 2.8e-17 A (2^-55 A) on VPB that no device carries. VPB reaches the pMOS wells through the models' 50 ohm body resistors, so its source current is the small difference of large terms and keeps the solver's rounding. The leakage states read 1.4 and 2.2 times the device currents.
     - medium
     - The deck takes the power from the sources at 0 V, which by KCL is the same power. At ss the states are now 3.30e-5 pW (A low) and 1.09e-5 pW (A high), and at tt they move by under 0.02 %.
     - tests/test_char_leakage.tcl, against a run with VPWR and VPB moved to 0 V. The sign-off's own leakage deck still reads the 0.5 V sources, so its two ss items stand on signoff/pending as a tool row.
   * - R25
     - vm_clkinv_1 is blind to a halving of the data pMOS drawn as two fingers of 0.42 um, which reads −4.0 % at tt. The planted fault is caught only because one finger of 0.825 um carries 15.1 pA against 3 × 46.8 pA for the three fingers (tt, \|VGS\| = \|VDS\| = 0.25 V). Halving the current exactly reads −5.7 %.
     - medium
     - No fix within the specification's ±5 % row. The two-finger case is planted too, and its miss is kept.
     - fault clkinv_1_two_narrow_fingers, on signoff/pending as a miss. The patch of clkinv_1_halved_pmos says what its catch rests on.
   * - R26
     - With the only enable contact of a finger removed, a transient started with uic lets the floating net rise to 0.24 to 0.31 V through the enable inverter's own gate coupling, so the finger is about half on. Started from 0 V held by a switch, the net stays within −27 and +4 mV.
     - medium
     - The code still adds 0 %, because E no longer reaches the finger. The dco bench must start that net from a consistent state and expect E to have no effect.
     - the issue that builds the dco bench and the enable-contact fault.
   * - R27
     - A 13-site finger makes zdg_dcdly_2 31 sites (14.26 um) and zdg_dcdly_4 57 sites (26.22 um). Taps at 13.8 um in the first and last rows leave 29 sites between them.
     - medium
     - Tap every row, the first and last included, at 60 sites (27.6 um). Three rows of 57-site stand-ins between taps 60 sites apart gave no error in Magic's full rules, LU.2 and LU.3 included.
     - block/flow.tcl places the taps at 60 sites in every row, and the routed check passes. Fault block_tap_pitch taps at 90 sites, and Magic's LU.2 and LU.3 fail the routed check.
   * - R28
     - The patched leaf of clkinv_1_halved_pmos adds a poly.7 error beside the wide finger.
     - low
     - A fault run judges only vm_clkinv_1, and the patch names the error.
     - fault clkinv_1_halved_pmos.
   * - R29
     - The wires of zdg_dcdly_1 shifted by one finger put the A wire on li1 over the next finger's E pad and CLKN strap, which shorts A to E[1].
     - low
     - dcdly_recipe in gen/recipes.tcl draws the wires of each finger relative to it. With more than one finger, A reaches every finger but the last through a stack to met2, and Y runs on met1 at y = 0.51 um.
     - Not covered yet. tests/test_recipes.tcl counts only the met2 wires, and a copy of dcdly_recipe whose A wire on li1 starts at 4.305 um again, which draws it across the E and CLKN contacts of finger 1 in zdg_dcdly_2, passed it on 2026-12-20. The sign-off's LVS of zdg_dcdly_2 will cover it once that cell is in the library (issue 17). A trial build of zdg_dcdly_2 and zdg_dcdly_4 from the recipe passed the sign-off's drc, lvs, lef and abutment checks on 2026-12-19, and a DC run of the extracted cells gave finger-current ratios of 2.000 (dcdly_2 to dcdly_1 and dcdly_4 to dcdly_2, pull-up and pull-down, both corners).
   * - R30
     - Magic saves the MASKHINTS properties empty in build/mag, so a cell read back from there has no NSDM, PSDM or LVTN bands, and a row assembled from build/mag breaks nsdm.2.
     - low
     - Rows, blocks and the abutment check take the GDS written by the build (build/gds), which holds the bands.
     - the block flow of issue 5.
   * - R31
     - The ss threshold of the sizing study comes from the schematic (0.2302 V). The extracted zdg_clkinv_1 reads 0.22535 V (−9.86 %), because the junctions leak at ss −40 °C. zdg_clkinv_1 is 2.27 times the area of sky130_fd_sc_hd__einvp_1, beyond the 1.5 to 2.1 times that the plan expected.
     - low
     - doc/sizing.rst marks its figures as schematic-level and gives the extracted ss threshold. doc/library.rst gives the area ratio. The ss threshold is not gated.
     - ``signoff sim signoff/zipdelaygen.toml vm_clkinv_1 --corner ss_n40C_0v50``.
   * - R32
     - zdg_dfc2_1 carries S, X and XB on met2 inside the cell. Power straps drawn on met2 across it short VPWR to S (eight copies, straps at a 25 um pitch), and a met2 pad of a met1-to-met4 via stack on the VPWR rail came 0.095 um from the S wire where it rose to y = 2.10 um over the Q pin. The router reported no violation in either case.
     - high
     - Every met2 shape of the cell now keeps 0.325 um from both rail centres (the piece over the Q pin runs at y 1.83 to 2.055 um), so a via stack on a rail clears it. A block must not draw met2 straps over zdg_dfc2_1, and doc/library.rst says so.
     - The core block's straps are on met4 over the tap columns, and its routed check passes with zdg_dfc2_1 placed.
   * - R33
     - CKP runs 19.3 um on met1 next to the VGND rail and CKN, 6.76 fF of wire on one balanced inverter. It is the slowest edge in the cell (414 ns rise at tt, 46.4 us at ss), and without those two capacitances the rising CLK to Q falls from 1161 to 837 ns at tt and from 115.3 to 80.6 us at ss.
     - medium
     - Not fixed in this release. A tile order that keeps the clocked inverters together, or CKP further from the rail, is the fix.
     - flop_dfc2_1 and the CLK to Q tables report the delay as drawn.
   * - R34
     - S, X and XB return across the cell (4.12, 3.45 and 4.06 fF of wire), so the extracted flop is 2.2 to 2.4 times as slow as its schematic (922 and 1161 ns against 405 and 520 ns at tt). Without the wire on S alone the falling CLK to Q drops from 922 to 564 ns.
     - medium
     - Not fixed in this release. Mirroring the slave clocked inverter and keeper so that their outputs face the output inverter, and the same around XB, shortens the wires and would take met2 out of the cell.
     - flop_dfc2_1 and the CLK to Q tables report the delay as drawn.
   * - R35
     - zdg_dfc2_1 is 55 sites (25.3 um, 60.2 um²), 3.0 times sky130_fd_sc_hd__dfxtp_1, against the plan's 30 to 40 sites. Between taps 13.8 um apart in the first and last rows it does not fit.
     - low
     - Taps at 60 sites in every row (R27) leave 59 sites between them. doc/library.rst gives the width, the ratio and its cause.
     - zdg_dfc2_1 is placed between taps in the core block, and its routed check passes.
   * - R36
     - The thesis setup time (D at 80 % to X at 80 %) is no setup that a user can time with. Against the capture boundary it is 1.06 times for D rising and 1.61 times for D falling at tt (124.0 against 117.3 ns, 737.7 against 459.6 ns), and 0.97 and 1.32 times at ss (7.29 against 7.53 us, 85.8 against 64.96 us). The thesis figures are those of flop_dfc2_1 in the sign-off report of 9255f08, and the boundaries those of the search decks run on 2026-12-20 that doc/library.rst gives.
     - low
     - The Liberty setup follows the push-out rule since R37. The flop bench prints the thesis figure as the specification asks, and doc/library.rst relates the two.
     - setup items of the sign-off's arcs check; flop_dfc2_1.
   * - R37
     - Setup and hold were the capture boundary, while CLK to Q kept its settled value. At tt with 55 ns slews and 4 fF, D rising 117.06 ns before CLK (the table's setup) gave a CLK to Q of 3383 ns against the table's 1160 ns, so a timing run that trusted both tables was optimistic by up to 2.2 us.
     - high
     - Setup and hold follow the push-out rule. The constraint is where CLK to Q has grown 10 % over its settled value, and the tables keep the settled value (tt middle point, setup of D rising 185.8 ns).
     - tests/test_char_seq_pushout.tcl, second simulation at the middle point of both corners. The old committed values fail it at both corners.
   * - R38
     - The bisection step and the time step followed the settle time. At the ss middle point the time step was 547 ns and setup of D rising was 4.19 us, while the same deck at a 40 times smaller step gave 7.47 us.
     - high
     - Brackets from the slower settled CLK to Q plus the whole D ramp, a count of halvings fixed before each search that brings the last bracket under 1 % of CLK to Q, and a time step of a tenth of the last bracket. The capture boundary rerun this way at the ss middle point is 7.53 us.
     - ``make convergence`` (doc/convergence.rst), the ss middle point against a rerun at a tenth of the step. tests/test_char_seq_pushout.tcl, stand-ins with known curves at tt-like and ss-like time scales. tests/test_char_seq_search.tcl.
   * - R39
     - Where the narrowest pulse tried (1.01 times the ramp) passed, that bound was written as the minimum width (2525 ns at tt and 252.5 us at ss at the slowest CLK slew), and the stand-in test expected every pulse at the bound.
     - medium
     - Pulses narrower than the ramp are tried, down to no pulse, each the sum of two ramps of the table's slew. A search whose narrowest pulse passes stops the run, so no width is a bound.
     - tests/test_char_seq_figures.tcl, pulse passing at zero width. At the slowest CLK slew the widths are now 1989 and 2499 ns at tt.
   * - R40
     - The Verilog model wrote negative limits in ``$hold``, which IEEE 1364 allows only in ``$setuphold`` and ``$recrem``.
     - medium
     - One ``$setuphold`` for each D edge, with the Liberty's setup and hold.
     - tests/test_verilog_models.tcl (see PC4).
   * - R41
     - The flop rows were stretch rows, so a flop bench that crashed (for example by measuring CLK to Q at X) left the sign-off OPEN with exit 0.
     - medium
     - Every flop row is bound, one row for each corner, from the locked limits. The rows of zdg_dfppc_1 stand on signoff/pending until that cell is drawn.
     - the sign-off's spec items of flop_dfc2_1 at both corners. A copy whose flop bench measured CLK to Q at X ended SIGNOFF FAIL with every flop row in error (``signoff run --only spec``, 2026-12-20).
   * - R42
     - The arcs of the clocked-inverter cells are taken from a DC start, where the node between the data and clock pMOS sits at its long-held level. With A toggling every 4 us at tt the cell is up to 4.9 % faster than the table, and 8.5 % faster at ss.
     - low
     - None. The tables are the slower side, which is safe for maximum delay, and doc/library.rst gives the history effect with the run that measured it.
     - plain transient decks of the extracted cells with A toggling, run on 2026-12-20 and given in doc/library.rst.
   * - R43
     - Trials that start from the operating point alone leave the node between the stacked pMOS of each disabled clocked inverter at its leakage level (0.475 V in the master keeper at tt), where a clocked flop holds it near 0.32 V from its last enabled phase. With D falling 865 ns before CLK at the tt middle point, CLK to Q was 961 ns from the operating point and 1006 ns after a clock pulse, so the first push-out Liberty failed the second simulation for setup of D falling and both holds at both corners.
     - high
     - Each search deck takes the flop once through a context (Q held, a clock pulse 1.5 times the longest CLK to Q wide, CLK low for 2.5 times it), and every trial starts from the operating point with each node of the cell held at its level at the end of it. The tt middle point moved from 865.4 to 889.8 ns for setup of D falling and from −293.4 to −244.5 ns for hold of D falling.
     - tests/test_char_seq_pushout.tcl, second simulation in a plain deck that presets each flop with a clock pulse at both corners.
   * - PC1
     - Declaring the push-out rule under [models] differs would switch off the sign-off's re-simulation of every setup and hold.
     - high
     - Nothing is declared under differs, so the arcs check re-simulates the constraints at one grid point.
     - the sign-off's setup and hold items of zdg_dfc2_1 at both corners.
   * - PC2
     - A hold test that moves D by 0.9 times a negative limit steps to the passing side, so a correct library fails it.
     - high
     - The violating step is the larger of 10 % of the limit's size and 5 % of CLK to Q, taken toward the violating side for setup and hold alike.
     - tests/test_char_seq_pushout.tcl, second simulation at both corners.
   * - PC3
     - The last bracket is not the accuracy. The ss error was about six time steps, and a bracket sized from CLK to Q alone misses setup of D falling at 164 us and hold of D falling at −145 us at a 150 us D slew.
     - medium
     - Brackets from CLK to Q plus the whole D ramp (the slower CLK to Q, see R38), a fixed count of halvings to under 1 % of CLK to Q, and a time step of at most a tenth of the last bracket. Reruns are compared within one last bracket plus 1 % of CLK to Q.
     - ``make convergence`` (doc/convergence.rst), the finer-step rerun at ss.
   * - PC4
     - An Icarus test of ``$setuphold`` cannot pass, because Icarus 13 does not run timing checks.
     - medium
     - The test reads the model. Both D edges are present, each limit equals its Liberty entry, and setup plus hold is above zero.
     - tests/test_verilog_models.tcl, with cases of a missing edge, a limit off the Liberty, a sum of exactly zero and a garbled line.
   * - R44
     - vm_dfc2_1 is blind to a halving of the master data pMOS drawn as two fingers of 0.42 um, which reads −4.0 % at tt. The planted fault dfc2_1_halved_master_pmos is caught only because one finger of 0.825 um carries far less than half the current of the three, as in R25.
     - medium
     - No fix within the specification's ±5 % row. The two-finger case is planted too, and its miss is kept.
     - fault dfc2_1_two_narrow_fingers, on signoff/pending as a miss. Its fault run on 2026-12-20 read −3.983 % and matched in LVS.
   * - R45
     - The enable-contact check traced no met2. via1 was only in the metal1 plane and metal2 in none, so two poly contacts of one finger joined only through met2 counted as one contact and passed.
     - medium
     - One tracer in gen/trace.tcl serves the enable-contact check and the tie bench. It traces met2 through via1 and every other layer that gen/mag.tcl reads, and fails on paint of a layer that it does not model.
     - tests/test_enables.tcl, with tests/cases/enables_met2.mag (two contacts, which the old tracer counted as one) and a layout with a layer that the tracer does not model.
   * - R46
     - A weaker flop passed everything. With the slave-latch nMOS drawn at 0.42 um in leaf/dfc2.spice and leaf/dfc2.mag, every unit test and every sign-off item was unchanged in that review. A literal width in the schematic matches the same width drawn in the leaf, so LVS cannot see it.
     - medium
     - Every w and l of a leaf schematic must be an entry of leaf/sizes.tcl, a width a width entry and a length a length entry. gen/widths.tcl checks every leaf in ``make unit`` and fails on a literal, an unknown entry, a missing w or l, another parameter or a line that it cannot read.
     - tests/test_widths.tcl, which applies tests/cases/widths_dfc2_slave_nmos.patch to a copy of the leaf and expects XS_NC and XS_NA to be named.
   * - R47
     - The listed miss of the garbled-waveform case named the wrong cause. The test's own waveform reader passed the value 0.5x to ngspice unchecked, and ngspice read it as 0.5, because it ignores letters after a number that are no scale factor. The product reads no waveform text, and its log reader refuses a garbled number.
     - low
     - The test's reader refuses a value that is not a number, a level other than 0 or 1 and an odd count of numbers.
     - tests/test_char_seq_capture.tcl, whose garbled-waveform case now stops in the reader and is no longer a miss.
   * - R48
     - A clock at both Liberty minimum widths lost D at its setup time, as the widths were searched with D settled.
     - high
     - Widths first, then setup and hold in a clock at both.
     - bench minwidth_dfc2_1.
   * - R49
     - No load was given for out, which one zdg_inv_1 drives at the ring's rate. Near the top of its Liberty range, out misses the rails.
     - low
     - The port table names the load out is meant for.
     - no bench.
   * - R50
     - The documents said the project's runs used the sign-off's models. They read them in ngspice's default mode, the sign-off in hsa mode, which bin the 0.55 um pMOS apart at ss_n40C_0v50.
     - low
     - Characterisation names the mode.
     - no bench.
