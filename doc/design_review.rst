Design review findings
======================

The plan was reviewed before any cell was drawn, and again by reading cases against the plan and the specification. Each finding is kept here with the failing case, its severity, the fix or the reason for none, and the test, run or issue that covers it. Findings R1 to R15 are those of the plan review. R16 was found when the first cells met the abutment check, and R17 is the first case of the second reading.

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
     - tests/test_threshold.tcl (flat line, three crossings, a curve just short of the level); vm_buf_2 waits for zdg_buf_2.
   * - R2
     - Halving each data-pMOS finger of zdg_clkinv_1 goes under the 0.42 um model minimum and crashes ngspice.
     - high
     - The fault draws one finger of 0.75 um, half the total width.
     - issue 3, with zdg_clkinv_1.
   * - R3
     - Dropping a finger of zdg_dcdly_4 also drops E[3], and the bench stops on a port count.
     - high
     - The ports of a dcdly cell follow its drive name.
     - the issue that draws zdg_dcdly_4.
   * - R4
     - The full block needs cells not drawn yet, and without fill a gap breaks nwell.2a.
     - high
     - block/core.v from the central cells is the routed block until every cell exists; zdg_fill_1 is drawn now.
     - zdg_fill_1 passes drc, abutment and leak_fill_1 here; the block is issue 5.
   * - R5
     - The ngspice default gmin of 1e-12 S swamps sub-pA leakage.
     - medium
     - gmin = 1e-18 S in the [spice] options of the sign-off configuration, which char/ reads.
     - zdg_inv_1 extracted at ss −40 °C: leakage 7.98e-5 pA (A low) and 2.26e-5 pA (A high) at 1e-18 S, unchanged and 2.43e-5 pA at 1e-20 S (under 10 %), against 0.50 and 1.50 pA at 1e-12 S.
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
     - zdg_inv_1 is 5.474 um² against 3.754 um² for sky130_fd_sc_hd__inv_1 (1.46 times); make compare is pending.
   * - R10
     - Rise and fall slews can't be balanced at 0.5 V.
     - medium
     - Equal slews are no sizing target.
     - the Liberty tables of zdg_inv_1; the clock-pMOS study is issue 3.
   * - R11
     - A build that writes the committed views in place compares each file with itself.
     - high
     - Every generated file goes under build/, and only make update copies views into cells/, lef/, lib/ and verilog/.
     - char/ refuses an output folder outside build/ (tests/test_char_*.tcl); rebuilt in the sign-off run.
   * - R12
     - A coarse time step fakes the DCO step.
     - medium
     - A hundredth of the period a step, and one code repeated at half the step.
     - the issue that builds the dco bench.
   * - R13
     - Wide cells against the tap pattern of tapcell.
     - medium
     - Tap gaps at least as wide as the widest cell in every row.
     - issue 5.
   * - R14
     - Hand-drawn leaves drift from the template.
     - low
     - The generator draws rails, wells and implants from tech/template.tcl, and a unit check fails where a leaf's diffusion or contact leaves its band.
     - tests/test_leaf_bands.tcl, with a case 5 nm past each band; lvs.
   * - R15
     - The tap's leakage bench catches a short but not an open tie, and the disable arc of zdg_clkinv_1 is not re-simulated.
     - low
     - The tap bench prints the resistance of each well tie.
     - leak_tap_1 (see R17); the disable arc is issue 3.
   * - R16
     - Select implants drawn to the row edges touch only at a corner where a tap meets two other cells across flipped rows (KLayout nsdm.1, nsdm.2, psdm.1 and psdm.2 in the abutment array).
     - medium
     - NSDM and PSDM keep 0.19 um from both row edges, so flipped rows sit 0.38 um apart. The bands moved up by 0.08 um (n-diffusion 0.315 to 0.765 um, p-diffusion from 1.36 um, nwell from 1.18 um), and the tap splits its implants at 0.855 um. LVTN is drawn in every cell so that it merges along and across rows.
     - signoff abutment.
   * - R17
     - With the contact between the substrate tap and VGND removed, zdg_tap_1 still extracts to no DC path and reads 0 pA, inside the 1 pA row. Its extracted netlist has no well node, so no other check sees the open.
     - high
     - The leak_tap_1 bench reads both well ties from the layout and fails, printing no leakage, when a tie is missing or over 1000 ohm.
     - fault tap_open_tie in the sign-off configuration; tests/test_tie.tcl.
