SHELL := /bin/bash
CONFIG ?= signoff/fracn.toml
BENCH ?= osc
CORNER ?= tt_0p70v_25c
PYTHON ?= python3

.PHONY: all netlist logic test signoff sim lock-full clean

all: netlist logic

netlist:
	tclsh scripts/netlist.tcl

logic:
	tclsh scripts/logic.tcl

test: netlist logic
	$(PYTHON) -m pytest -q tests

signoff: netlist logic
	signoff run $(CONFIG)

sim: netlist logic
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# the whole loop on transistors from preset codes at typical, CYCLES reference cycles;
# every run is appended to its record, failures too
CYCLES ?= 375
lock-full: netlist logic
	mkdir -p runs
	echo "make lock-full CYCLES=$(CYCLES), $$(date -u '+%Y-%m-%d %H:%M UTC')" >> runs/lock_full.txt
	set -o pipefail; LOCK_FULL_CYCLES=$(CYCLES) signoff sim $(CONFIG) lock_full --corner tt_0p70v_25c 2>&1 \
		| tee -a runs/lock_full.txt
