SHELL := /bin/bash
CONFIG ?= signoff/fracn.toml
BENCH ?= osc
CORNER ?= tt_0p70v_25c
PYTHON ?= python3

.PHONY: all netlist logic cosim cosim-demo test signoff sim lock-full trim-table wireload crossings clean

all: netlist logic

netlist:
	tclsh scripts/netlist.tcl

logic:
	tclsh scripts/logic.tcl

test: netlist logic
	$(PYTHON) -m pytest -q -n 8 --dist loadfile tests

signoff: netlist logic
	signoff run $(CONFIG)

sim: netlist logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# the logic through the kit's stock OpenROAD flow, outputs under build/flow
.PHONY: flow
flow:
	tclsh scripts/flow.tcl

# the whole loop on transistors from preset codes at typical, CYCLES reference cycles;
# every run is appended to its record, failures too
CYCLES ?= 375
lock-full: netlist logic
	mkdir -p runs
	echo "make lock-full CYCLES=$(CYCLES), $$(date -u '+%Y-%m-%d %H:%M UTC')" >> runs/lock_full.txt
	set -o pipefail; LOCK_FULL_CYCLES=$(CYCLES) signoff sim $(CONFIG) lock_full --corner tt_0p70v_25c 2>&1 \
		| tee -a runs/lock_full.txt

# trim codes of every band from each band's c0 at mid-window; TRIM_BANDS narrows the run.
# Only a run over all 16 bands at typical writes the register defaults; TRIM_CORNER runs the
# same derivation at another corner for the record. Every run goes to its record.
TRIM_BANDS ?=
TRIM_CORNER ?= tt_0p70v_25c
# signoff's summary line leaves figures out, so the bench's own log follows it in the record
TRIM_LOG = build/signoff/fracn.sim.trim_table/spec/trim_table/$(TRIM_CORNER)/command.log
trim-table: netlist logic
	mkdir -p runs
	echo "make trim-table TRIM_CORNER=$(TRIM_CORNER) TRIM_BANDS='$(TRIM_BANDS)' on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with changes'), $$(date -u '+%Y-%m-%d %H:%M UTC')" >> runs/trim_table.txt
	set -o pipefail; TRIM_BANDS="$(TRIM_BANDS)" signoff sim $(CONFIG) trim_table --corner $(TRIM_CORNER) 2>&1 \
		| tee -a runs/trim_table.txt; status=$$?; \
		cat $(TRIM_LOG) >> runs/trim_table.txt; exit $$status

# each block's shortest bench at the crossings of the specification's ranges, from a scratch
# configuration under build/; CROSSINGS and CROSSING_BENCHES narrow the run, and every run
# goes to its record, failures too
CROSSINGS ?=
CROSSING_BENCHES ?=
crossings: netlist logic
	mkdir -p runs
	CROSSINGS="$(CROSSINGS)" CROSSING_BENCHES="$(CROSSING_BENCHES)" tclsh scripts/crossings.tcl

# the whole logic as a d_cosim library (COSIM_SETTINGS: key=value, for example band=5 icp=4),
# and the short ngspice run of it with pulse clocks
COSIM_SETTINGS ?=
cosim: logic
	tclsh scripts/logic.tcl sim=verilator top=fracn_cosim $(COSIM_SETTINGS) out=build/logic/fracn_cosim.so

cosim-demo: cosim
	cd build/logic && ngspice -b ../../benches/cosim/fracn_demo.sp

# every bench with rows at each corner of its rows, with every wire load scaled by
# WIRELOAD_SCALE (default 2); WIRELOAD_BENCHES and WIRELOAD_CORNERS narrow the run.
# Every run goes to its record, failures too.
WIRELOAD_SCALE ?= 2
WIRELOAD_BENCHES ?=
WIRELOAD_CORNERS ?=
wireload: netlist logic
	WIRELOAD_SCALE="$(WIRELOAD_SCALE)" WIRELOAD_BENCHES="$(WIRELOAD_BENCHES)" WIRELOAD_CORNERS="$(WIRELOAD_CORNERS)" \
		tclsh scripts/wireload.tcl $(CONFIG) runs/wireload.txt
