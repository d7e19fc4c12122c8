Device sizing
=============

Every logic device of the library has a length of 0.225 um. The nMOS is one finger of 0.45 um, and the pMOS is split into fingers of one width, because the pfet_01v8 model at this length carries no more current in one wider finger. The finger widths and counts are set by a sizing run, ``tclsh leaf/balance.tcl``, which writes them to leaf/sizes.tcl together with the figures that led to them. gen/netlist.tcl fills the leaf schematics from that file. leaf/sizes.tcl is never edited by hand, and a change of sizes is made by changing the run and running it again.

The sizing run simulates at schematic level, with no junction areas on any device, at tt_027C_0v50 and ss_n40C_0v50 with the models and options of the sign-off. Every ngspice process goes through the project's runner, at most two at a time. The whole run takes under 30 s.

.. list-table::
   :header-rows: 1

   * - entry of leaf/sizes.tcl
     - value
     - meaning
   * - sizes(length)
     - 0.225
     - length of every logic device, in um
   * - sizes(nmos_width)
     - 0.45
     - width of every logic nMOS, in um
   * - sizes(pmos_fingers)
     - 3
     - pMOS fingers of the inverter
   * - sizes(pmos_width)
     - 0.515
     - pMOS finger width of the inverter, in um
   * - sizes(cinv_pmos_width)
     - 0.55
     - width of every pMOS finger of the clocked inverter, in um
   * - sizes(cinv_clock_fingers)
     - 3
     - clock pMOS fingers of the clocked inverter

Balance
-------

A leaf is balanced when its switching threshold, the input voltage at which the output passes VDD/2, lies at VDD/2 at the typical corner (the reference thesis, section 6.1). The input is swept from 0 to 0.5 V in 0.5 mV steps, and the pMOS finger width from 0.42 to 0.55 um in 5 nm steps. Every width is an instance of its own on the common input, so one DC sweep covers a whole table. The width whose threshold lies nearest VDD/2 is picked. A pick at either end of the sweep is reported on the standard error, because the balance may then lie outside the sweep.

The inverter, with its nMOS of 0.45 um and three pMOS fingers, balances at 0.515 um (0.249994 V, −0.003 % of VDD/2).

Clocked inverter
----------------

The clocked inverter (leaf cinv) has its data devices next to the rails and its clock devices next to the output (the reference thesis, section 4.2.4).

.. list-table::
   :header-rows: 1

   * - device
     - gate
     - between
     - size
   * - data nMOS
     - A
     - VGND and XN
     - 0.45 um
   * - clock nMOS
     - CLK
     - XN and Y
     - 0.45 um
   * - data pMOS
     - A
     - VPWR and X
     - 3 fingers
   * - clock pMOS
     - CLKN
     - X and Y
     - k fingers

Every pMOS finger, data and clock, has the same width, because all of them lie on one p-diffusion strip. The strip holds 3 + k gates and 4 + k contacts, since the data and clock fingers share the contact on X. Its length is 0.285 um for each of the two end contact regions, 0.28 um for each further contact and 0.225 um for each gate. The leaf takes the strip plus 0.135 um to each cell edge, rounded up to whole sites of 0.46 um. zdg_clkinv_1 is the leaf and the five-site enable inverter, and its area is its sites times 0.46 by 2.38 um.

The study is run for k = 1, 2 and 3 clock fingers with the clock on (CLK at VDD, CLKN at 0 V). The common finger width is balanced as above at tt_027C_0v50, and the threshold at the picked width is then taken again at ss_n40C_0v50. For the delay, the clocked inverter is driven by a balanced inverter from a straight ramp and loaded by four balanced inverters. The delay is the mean of the rise and fall delays from A to Y, both taken at 50 %. The ramp takes 20 ns and each edge has a window of 5 us in 2500 fixed steps at tt. At ss the ramp, window and step are 100 times longer. The output must lie within 2 % of VDD of its rail at the end of each window, and a run in which an output has not settled or a measurement fails stops without writing leaf/sizes.tcl.

The figures below come from the run ``tclsh leaf/balance.tcl`` of 2026-12-19, as recorded in leaf/sizes.tcl.

.. list-table::
   :header-rows: 1

   * - k
     - finger width
     - threshold, tt
     - threshold, ss −40 °C
     - delay at tt (rise, fall, mean)
     - delay at ss (rise, fall, mean)
     - sites (leaf + enable)
     - area
     - delay × area, tt
     - delay × area, ss
   * - 1
     - 0.55 um
     - 0.249206 V
     - 0.226464 V
     - 874.8, 120.8, 497.8 ns
     - 89.98, 9.70, 49.84 us
     - 6 + 5
     - 12.043 um²
     - 5995 ns·um²
     - 600.2 us·um²
   * - 2
     - 0.55 um
     - 0.249741 V
     - 0.228409 V
     - 560.9, 122.9, 341.9 ns
     - 58.07, 9.77, 33.92 us
     - 7 + 5
     - 13.138 um²
     - 4492 ns·um²
     - 445.7 us·um²
   * - 3
     - 0.55 um
     - 0.249971 V
     - 0.230245 V
     - 469.9, 124.9, 297.4 ns
     - 48.70, 9.83, 29.26 us
     - 8 + 5
     - 14.232 um²
     - 4233 ns·um²
     - 416.5 us·um²

The number of clock fingers is the one with the smallest product of delay and area. Both corners must choose the same k, and the run fails rather than pick one if they do not. Three clock fingers win at both corners, so the leaf has three clock fingers and every pMOS finger is 0.55 um wide. zdg_clkinv_1 is then 13 sites (5.98 um) wide.

Limits of the study
-------------------

Every clocked-inverter pick lies at the end of the sweep, and the run reports it. The threshold rises with the finger width and stays below VDD/2 throughout, at −0.32 %, −0.10 % and −0.012 % of VDD/2 at 0.55 um for k = 1, 2 and 3. Wider fingers are left out, because the pfet_01v8 model at this length carries less current in a wider finger. These offsets lie far inside the ±5 % that the sign-off allows for the threshold of zdg_clkinv_1.

The study runs at schematic level without junction areas, so its delays are lower than those of the extracted cell and serve only to rank k. Its thresholds at ss_n40C_0v50 are schematic figures too. The extracted zdg_clkinv_1 reads 0.22535 V (−9.86 %) there, and zdg_dcdly_1 with E[0] on reads 0.22575 V (−9.70 %), because the junctions leak at −40 °C (``signoff sim signoff/zipdelaygen.toml vm_clkinv_1 --corner ss_n40C_0v50`` and the same for vm_dcdly_1, 2026-12-19). The specification holds the threshold at the typical corner only. Equal rise and fall delays are not a sizing target (design review R10). Rise is 3.8 to 7.2 times fall at tt and 5.0 to 9.3 times at ss, and the choice weighs only their mean.
