MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LEAF := $(wildcard layout/leaf/*.tcl layout/tiler/*.tcl) layout/rules.tcl layout/make_cell.tcl layout/variants.tcl
NETLISTS := $(wildcard netlist/*.spice)

.PHONY: all layout netlist test signoff sweep sizing gmid levers mc cmfloor clean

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

# the cutoff spread over 300 mismatch samples at tt, outside CI (about 4
# minutes on 4 cores), and its report doc/mc_report.rst; the report is
# written once every sample has its figure, and the target still fails
# where signoff failed a run or the row
MC_SAMPLES := 300
MC_CORES ?= 4

mc: all
	signoff sim signoff/biquad.toml mc --samples $(MC_SAMPLES) -j $(MC_CORES); \
	status=$$?; \
	tclsh bench/mc_report.tcl signoff/biquad.toml build/signoff/biquad.sim.mc $(MC_SAMPLES) doc/mc_report.rst && exit $$status

# the least G of each R code that the common-mode loop holds (bench/cm_floor.inc)
# and the G below it, at tt, slow and fast and at the crossings ss at -40 C
# and ff at 85 C and 1.08 V, outside CI, and its report doc/cm_floor_report.rst.
# signoff sim exits 1 where a row misses, and cm_floor_below misses by design
# away from the crossing that sets the floors, so the report's reading of
# every printed figure is the verdict: it fails where a floor overshoots 20%,
# a code below stays under 20% everywhere, or a run printed no figures
CMFLOOR_CONFIG ?= signoff/biquad.toml
CMFLOOR_CORES ?= 4

cmfloor:
	mkdir -p build
	: >build/cmfloor.out
	for run in "tt 27 1.2" "slow 85 1.08" "fast -40 1.32" "slow -40 1.08" "fast 85 1.08"; do \
		set -- $$run; \
		signoff sim $(CMFLOOR_CONFIG) cmfloor --corner $$1 --at temp=$$2 --at vdd=$$3 --at code_r=0,1,2,3 -j $(CMFLOOR_CORES) >>build/cmfloor.out 2>&1; \
	done; \
	cat build/cmfloor.out
	tclsh bench/cm_floor_report.tcl $(CMFLOOR_CONFIG) build/cmfloor.out doc/cm_floor_report.rst

clean:
	rm -rf build
