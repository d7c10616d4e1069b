SHELL := /bin/bash
CONFIG ?= signoff/fracn.toml
BENCH ?= osc
CORNER ?= tt_0p70v_25c
PYTHON ?= python3
TEST_WORKERS ?= 8

# every configuration but the locked limits, unless CONFIG names one
ifeq ($(origin CONFIG),file)
SIGNOFF_CONFIGS ?= $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
else
SIGNOFF_CONFIGS ?= $(CONFIG)
endif

.PHONY: all setup netlist logic cosim cosim-demo test signoff sim lock-full trim-table corner-table wireload crossings run-name tables plots clean

all: netlist logic

# tcl comes from apt where it is missing; the rest is checked, and the pinned python
# packages are installed, by the script
setup:
	@command -v tclsh >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q tcl8.6; }
	@tclsh scripts/setup.tcl $(PYTHON)

netlist: setup
	tclsh scripts/netlist.tcl

logic: setup
	tclsh scripts/logic.tcl

test: setup netlist logic
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) --dist loadfile tests

signoff: setup netlist logic
	@test -n "$(strip $(SIGNOFF_CONFIGS))" || { echo "signoff: no configuration in signoff/"; exit 1; }
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

sim: netlist logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# the logic through the kit's stock OpenROAD flow into build/flow: the layout is made again
# when the RTL or the flow's own files change, and the timing script runs every time
FLOW_WORK ?= build/flow
FLOW_INPUTS := $(wildcard rtl/*.sv rtl/*.svh) flow/config.mk flow/constraint.sdc scripts/flow.tcl
.PHONY: flow
$(FLOW_WORK)/layout.done: $(FLOW_INPUTS)
	tclsh scripts/flow.tcl layout work=$(FLOW_WORK)

flow: setup $(FLOW_WORK)/layout.done
	tclsh scripts/flow.tcl timing work=$(FLOW_WORK)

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

# the model bench with the trim table of TABLE_CORNER's last complete make trim-table run
TABLE_CORNER ?= ss_0p665v_125c
corner-table: netlist logic
	tclsh scripts/corner_table.tcl $(CONFIG) $(TABLE_CORNER) runs/trim_table.txt runs/corner_table.txt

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

# the datasheet's tables and plots from a sign-off run's folder, each naming RUN_NAME;
# FLOW_DIR, the flow's folder of the same run, adds the routed logic's picture
RUN_DIR ?= build/signoff/fracn/spec
RUN_NAME ?=
PLOT_DIR ?= doc/plots
FLOW_DIR ?=
run-name:
	@test -n "$(RUN_NAME)" || { echo "RUN_NAME must name the run, for example RUN_NAME='CI run 14, bash .ci/run on a clean clone of abc1234'"; exit 1; }

tables: setup run-name
	mkdir -p build
	tclsh scripts/results_table.tcl $(RUN_DIR)/values.csv "$(RUN_NAME)" > build/results.rst
	tclsh scripts/results_table.tcl -margin $(RUN_DIR)/values.csv "$(RUN_NAME)" > build/results_margin.rst
	tclsh scripts/bench_times.tcl $(RUN_DIR) "$(RUN_NAME)" > build/bench_times.rst
	mv build/results.rst build/results_margin.rst build/bench_times.rst doc/

plots: setup run-name
	mkdir -p $(PLOT_DIR)
	$(PYTHON) scripts/plot_tuning.py $(RUN_DIR) $(PLOT_DIR)/tuning_curves.png --run "$(RUN_NAME)"
	$(PYTHON) scripts/plot_lock.py $(RUN_DIR) $(PLOT_DIR)/lock_transient_tt.png --corner tt_0p70v_25c --run "$(RUN_NAME)"
	$(PYTHON) scripts/plot_phase_noise.py $(RUN_DIR) $(PLOT_DIR)/phase_noise_ss.png --corner ss_0p665v_125c --run "$(RUN_NAME)"
	$(if $(FLOW_DIR),tclsh scripts/routed_logic.tcl $(FLOW_DIR) $(PLOT_DIR)/routed_logic.png)
	@large=$$(find $(PLOT_DIR) -name '*.png' -size +150k); test -z "$$large" || { echo "plots: over 150 kB: $$large"; exit 1; }
