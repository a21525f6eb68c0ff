MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LEAF := $(wildcard layout/leaf/*.tcl layout/tiler/*.tcl) layout/rules.tcl layout/make_cell.tcl layout/variants.tcl
NETLISTS := $(wildcard netlist/*.spice)

.PHONY: all layout netlist test signoff sweep sizing gmid levers clean

all: layout netlist

layout: build/mag/.built

build/mag/.built: $(LEAF)
	rm -rf build/mag && mkdir -p build
	KAKTIL_SET="ci sweep" KAKTIL_OUT=build/mag $(MAGIC) layout/make_cell.tcl </dev/null >build/make_cell.out 2>&1 \
		|| { cat build/make_cell.out; exit 1; }
	touch $@

netlist: build/netlist/.built

build/netlist/.built: $(NETLISTS)
	mkdir -p build/netlist
	cp $(NETLISTS) build/netlist/
	touch $@

test: all
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/primitives.toml

sweep: all
	signoff run signoff/primitives_sweep.toml

# gm/ID tables (minutes), then the sizing, the code table and its report
gmid:
	tclsh sizing/gmid.tcl

sizing: gmid
	tclsh sizing/size.tcl

# the sizing re-run with each rejected lever, for its report (minutes)
levers:
	tclsh sizing/levers.tcl

clean:
	rm -rf build
