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
