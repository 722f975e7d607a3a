SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
SIGNOFF ?= signoff
PYTHON ?= python3
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/azune.toml
CROSSINGS := benches/crossings.toml
JOBS ?= 2
RUNS ?= build/datasheet
CROSSING_CORNERS := ss_cold ss_hot ff_cold ff_hot sf fs ss_rc_low ff_rc_high tt_rc_high tt_rc_low
CROSSING_BENCHES := tonic sweep jitter startup power rest model shifter synapse overload sequence

.PHONY: all typical shifter sweep-tt model layout layout-plot plots mismatch crossings test signoff pytest pending clean

all: typical

# MAIN JOB
typical:
	$(SIGNOFF) sim $(MAIN) tonic --corner tt --samples 0 --at vdd=0.40
	$(SIGNOFF) sim $(MAIN) power --corner tt --at vdd=0.40

shifter:
	$(SIGNOFF) sim $(MAIN) shifter --corner tt

sweep-tt:
	$(SIGNOFF) sim $(MAIN) sweep --corner tt --at vdd=0.40

model:
	$(SIGNOFF) sim $(MAIN) model --corner tt

# LAYOUT
# Magic reads the script from its command line; stdin is closed so that an
# error in the script ends the run instead of waiting at the prompt.
layout:
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/azune_core.tcl </dev/null
	test -s build/layout/azune_core.gds

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/azune_core.gds doc/layout.png

# DATASHEET
# RUNS holds the sweep and synapse runs of signoff sim, each under a folder of its own.
plots:
	$(PYTHON) doc/plots.py $(RUNS)

# LOGIC
# The transmitter's Icarus benches, outside sign-off. The reset test of the gate
# netlist reads build/aer/azune_aer.synth.v (make aer) or AER_NETLIST, and fails
# while neither exists.
LOGIC_SEED ?= 1

.PHONY: logic

logic:
	bash benches/logic/run.sh aer $(LOGIC_SEED)
	bash benches/logic/run.sh reset $(LOGIC_SEED)
	bash benches/logic/run.sh reset_netlist $(LOGIC_SEED)

# OUTSIDE CI
mismatch: layout
	$(SIGNOFF) sim $(MAIN) tonic --corner tt --samples 300 --at vdd=0.40 -j $(JOBS) --out build/mismatch | tee build/mismatch.log

crossings: $(CROSSING_CORNERS:%=build/crossings/%/spec/table.md)
	$(PYTHON) doc/crossings.py build/crossings doc/crossings_table.rst

# One run folder a crossing, so that each crossing gets verdicts of its own.
# make -j runs several crossings at once, each on JOBS cores. A missed row
# makes signoff sim exit 1 and is recorded in the crossing's table, so only a
# run that leaves no table stops make.
build/crossings/%/spec/table.md: layout
	@mkdir -p build/crossings
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $* --samples 0 --at vdd=0.36,0.44 \
		-j $(JOBS) --out build/crossings/$* > build/crossings/$*.log || test -s $@

# CI
test: signoff pending pytest

signoff: layout aer cosim
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# FLOW
# make aer runs the stock flow afresh whenever the RTL or a flow file changes.
AER_SOURCES := rtl/azune_aer.sv flow/run.sh flow/config.mk flow/constraint.sdc flow/keep_buffers.tcl flow/release_buffers.tcl

.PHONY: aer

aer: build/aer/azune_aer.odb

build/aer/azune_aer.odb: $(AER_SOURCES)
	flow/run.sh

# ARRAY
# AER_NETLIST may name a stand-in netlist until the flow has written its own.
AER_NETLIST ?= build/aer/azune_aer.synth.v
CELL_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: cosim

cosim: build/aer/array_cosim.vvp

# The flow writes the netlist along with its database.
build/aer/azune_aer.synth.v: build/aer/azune_aer.odb
	test -s $@

build/aer/array_cosim.vvp: benches/array_cosim.v $(AER_NETLIST)
	@mkdir -p build/aer
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s array_cosim -o $@ $^ \
		$(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v
