MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LEAF := $(wildcard layout/leaf/*.tcl layout/tiler/*.tcl) layout/rules.tcl layout/make_cell.tcl layout/variants.tcl
NETLISTS := $(wildcard netlist/*.spice)

.PHONY: all layout netlist test signoff sweep sizing gmid levers mc clean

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

# the cutoff spread over 300 mismatch samples at tt, outside CI (about 3
# minutes on 4 cores), and its report doc/mc_report.rst; the report is
# written once every sample has its figure, and the target still fails
# where signoff failed a run or the row
MC_SAMPLES := 300
MC_CORES ?= 4

mc: all
	signoff sim signoff/biquad.toml mc --samples $(MC_SAMPLES) -j $(MC_CORES); \
	status=$$?; \
	tclsh bench/mc_report.tcl signoff/biquad.toml build/signoff/biquad.sim.mc $(MC_SAMPLES) doc/mc_report.rst && exit $$status

clean:
	rm -rf build
