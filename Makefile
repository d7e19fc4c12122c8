CELLS := zdg_inv_1 zdg_clkinv_1 zdg_dcdly_1 zdg_dfc2_1 zdg_tap_1 zdg_fill_1
CORNERS := tt_027C_0v50 ss_n40C_0v50
JOBS ?= 2
CONFIG := signoff/zipdelaygen.toml
LIMITS := signoff/zipdelaygen.limits.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LEAVES := $(wildcard leaf/*.mag leaf/*.spice) leaf/sizes.tcl
GEN := tech/template.tcl gen/recipes.tcl gen/build.tcl
CHAR := $(wildcard char/*.tcl)
KITLEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

.PHONY: all views netlists extract lib verilog block update cell enables test unit signoff balance convergence clean

all: lib verilog

views: build/views.stamp
netlists: $(CELLS:%=build/cells/%.spice)
extract: build/extracted.stamp
lib: build/lib.stamp
verilog: $(CELLS:%=build/verilog/%.v)
block: build/block/zdg_core.gds

build/views.stamp: $(GEN) $(LEAVES)
	@mkdir -p build
	CELLS="$(CELLS)" magic -dnull -noconsole -rcfile $(MAGICRC) gen/build.tcl > build/views.log 2>&1 \
		|| { tail -20 build/views.log; exit 1; }
	@touch $@

build/cells/%.spice: gen/netlist.tcl gen/leaf.tcl gen/recipes.tcl $(LEAVES)
	tclsh gen/netlist.tcl $*

# signoff extract matches the layout against the committed schematic
build/extracted.stamp: build/views.stamp $(CELLS:%=cells/%.spice) $(CONFIG)
	signoff extract $(CONFIG) $(CELLS)
	@touch $@

# the core block, placed and routed on the cells as now drawn
build/block/zipdelaygen.tlef: block/techlef.tcl build/views.stamp
	tclsh block/techlef.tcl $(KITLEF) build/lef/unitzdg.lef $@

build/block/zdg_core.odb: build/block/zipdelaygen.tlef block/flow.tcl block/taps.tcl block/core.v
	CELLS="$(CELLS)" openroad -exit -no_init block/flow.tcl > build/block/flow.log 2>&1 \
		|| { tail -20 build/block/flow.log; exit 1; }

build/block/zdg_core.gds: build/block/zdg_core.odb block/stream.tcl
	CELLS="$(CELLS)" magic -dnull -noconsole -rcfile $(MAGICRC) block/stream.tcl > build/block/stream.log 2>&1 \
		|| { tail -20 build/block/stream.log; exit 1; }
	@test -s $@ || { echo "block/stream.tcl wrote no $@"; exit 1; }

# one ngspice process for each cell and corner, JOBS at a time
build/lib.stamp: build/extracted.stamp $(CHAR) $(CONFIG) $(LIMITS)
	tclsh char/char.tcl --netlists build/extracted --config $(CONFIG) --limits $(LIMITS) \
		--jobs $(JOBS) --out build/lib --lef build/lef $(CELLS)
	@touch $@

build/verilog/%.v: build/lib.stamp char/specify.tcl
	tclsh char/specify.tcl --lib build/lib/zipdelaygen__ss_n40C_0v50.lib --out build/verilog $*

# the committed views; CI never runs this, so rebuilt compares against them
update: all netlists
	mkdir -p cells lef lib verilog
	cp $(CELLS:%=build/cells/%.spice) cells/
	cp $(CELLS:%=build/lef/%.lef) build/lef/unitzdg.lef lef/
	cp $(CORNERS:%=build/lib/zipdelaygen__%.lib) lib/
	cp $(CELLS:%=build/verilog/%.v) verilog/

# layout and committed schematic of the CELLS given, for a fault that
# patches a leaf in both
cell: views netlists
	cp $(CELLS:%=build/cells/%.spice) cells/

# every enable must enter its finger at exactly one poly contact
enables: views
	tclsh gen/enables.tcl $(CELLS)

# some tests simulate the extracted cells, which are never committed
unit: extract
	tclsh tests/run.tcl
	tclsh gen/bands.tcl leaf/*.mag
	tclsh gen/widths.tcl leaf/*.spice

signoff: all netlists block
	signoff run $(CONFIG)

test: unit
	$(MAKE) enables
	$(MAKE) signoff

balance:
	tclsh leaf/balance.tcl

# flop searches at the middle point against a tenth of their step and the
# capture boundary, written to doc/convergence.rst, never in CI
convergence: extract
	tclsh char/convergence.tcl --netlists build/extracted --config $(CONFIG) --limits $(LIMITS) \
		--lib lib --out doc/convergence.rst --jobs $(JOBS)

clean:
	rm -rf build
