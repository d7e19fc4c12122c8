# zipdelaygen

A SKY130 standard-cell library for a 0.5 V supply, in rows of 2.38 um on the unitzdg site. Leaf tiles are drawn in Magic, a Magic Tcl generator tiles them into cells and writes every layout view, and Liberty comes from the project's own ngspice runs on the extracted cells. The library is described in doc/library.rst.

## Set-up

A machine needs the sky130A PDK under `$PDK_ROOT`, Magic, Netgen, ngspice, KLayout, OpenROAD, OpenSTA, Yosys, tclsh and the sign-off command `signoff`, which the project needs and does not provide. Then:

    make          # layout views, schematics, extraction, Liberty and Verilog, all under build/
    make block    # the core block, placed and routed by OpenROAD, and its GDS, under build/block/
    make test     # unit tests, the enable-contact check, then `signoff run signoff/zipdelaygen.toml` on a fresh build

Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every failing item is on signoff/pending, which lists what is not built or not met yet.

`make update` copies the built views into the committed cells/, lef/, lib/ and verilog/. CI never runs it, so the sign-off compares a fresh build with what was committed. `make balance` repeats the pMOS balance sweep and the clocked-inverter study (doc/sizing.rst) and rewrites leaf/sizes.tcl. `make cell CELLS=NAME` rebuilds one cell's layout and copies its schematic into cells/, which the fault builds use. `make convergence` reruns the flop's middle-point searches at a tenth of their time step, searches the capture boundary beside the push-out, and writes doc/convergence.rst. CI never runs it.

## Layout

| folder | holds |
|---|---|
| tech/ | the row template |
| leaf/ | hand-placed leaf tiles, their schematics, sizes.tcl and the balance sweep |
| gen/ | recipes, the Magic generator, the netlister, the leaf band and width checks, the tracer and the enable-contact check |
| char/ | the characteriser and the Verilog writer |
| benches/ | the project's benches |
| block/ | the core block's netlist, the OpenROAD flow, the GDS writer and the technology LEF writer |
| cells/, lef/, lib/, verilog/ | committed views |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests, cases/, fixtures/ and faults/ |
| doc/ | reference manual, review findings and the CI time budget |
