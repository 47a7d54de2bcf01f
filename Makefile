# melclk build and test
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all build netlist models layout lock test unit signoff clean osc bias lockwin pfdcp ripple divider buffer plots bank

all: build flow lock

build: netlist models layout

netlist: $(NETLISTS) build/kitcells.spice

# Draw the band bank in Magic and extract it for the benches run outside signoff
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/vco_bank.gds build/extracted/vco_bank.spice

build/layout/vco_bank.gds: layout/vco_bank.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null > vco_bank.log 2>&1 \
	  || { tail -20 vco_bank.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/layout/vco_bank.log; exit 1; }

build/extracted/vco_bank.spice: build/layout/vco_bank.gds build/xschem/vco_bank.spice signoff/bank.toml
	signoff extract signoff/bank.toml vco_bank

# Copy the kit cells that the benches instantiate
build/kitcells.spice: benches/kitcells.py
	$(PYTHON) benches/kitcells.py $@

models: $(MODELS)

# Compile one Verilog-A model for ngspice
build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

# Netlist one leaf cell as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# Run the typical lock transient through signoff
lock: build
	signoff sim signoff/melclk.toml loop --corner tt

# Run the unit tests and the whole sign-off
test: build unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Sign off the drawn bank on its own, then the whole IP, and fail if either fails
# The open items are printed last, because signoff prints the project's own rows only while they
# hold a check open.
signoff: build
	status=0; \
	signoff run signoff/bank.toml || status=1; \
	signoff run signoff/melclk.toml || status=1; \
	echo "open items (signoff/pending):"; cat signoff/pending || status=1; \
	exit $$status

# Run one short bench at tt and record its output
osc bias divider buffer: build
	@mkdir -p runs
	set -o pipefail; $(PYTHON) benches/$@.py 2>&1 | tee runs/$@-tt.txt

# Run the block checks of the detector, pump and filter at tt
pfdcp: build
	@mkdir -p runs
	set -o pipefail; $(PYTHON) benches/pfdcp.py 2>&1 | tee runs/pfdcp-block-tt.txt

# Run the supply ripple bench at tt through signoff
ripple: build
	signoff sim signoff/melclk.toml ripple --corner tt --out build/signoff-ripple -j 1

# Run the bank bench at tt through signoff and record its output
# (BANK_FLAGS=--schematic measures the schematic while the bank has no layout)
bank: netlist
	@mkdir -p runs
	set -o pipefail; signoff sim signoff/bank.toml bank --corner tt --out build/signoff-bank -j 1 $(BANK_FLAGS) 2>&1 | tee runs/bank-tt.txt

lockwin: build
	@mkdir -p runs
	set -o pipefail; $(PYTHON) benches/pfdcp.py win 2>&1 | tee runs/lockwin-tt.txt

# Redraw the plots from the recorded osc output, the last make loop-forms, the last signoff run's model bench
# and the drawn bank
PYTHON_EXE ?= /opt/eda/bin/python3
plots: build/layout/vco_bank.gds
	$(PYTHON) benches/plots.py --loop build/runs/loop --model build/signoff/melclk/spec/model/tt
	$(PYTHON_EXE) layout/plot.py build/layout/vco_bank.gds doc/plots/bank_layout.png --pdk-root $(PDK_ROOT)

clean:
	rm -rf build

# Rewrite the logic testbench's band maps from the recorded osc output
.PHONY: bandmaps logic
bandmaps:
	$(PYTHON) tb/bandmap.py

# Run the logic bench and record its output
logic:
	@mkdir -p runs
	set -o pipefail; $(PYTHON) benches/logic.py 2>&1 | tee runs/logic.txt

# Run both forms of the loop bench once at tt and record them
.PHONY: loop-forms
loop-forms: build
	@mkdir -p runs
	set -o pipefail; MELCLK_CORNER=tt $(PYTHON) benches/loop.py forms 2>&1 | tee runs/loop-forms-tt.txt

# Build the control logic as a d_cosim library for the behavioural loop
models: build/model/melclk_cosim.so

build/model/melclk_cosim.so: model/melclk_cosim.v $(wildcard rtl/*.sv)
	@rm -rf build/model/cosim && mkdir -p build/model/cosim
	cd build/model/cosim && ngspice vlnggen -- -Wno-fatal -Wno-lint -Wno-style --top-module melclk_cosim $(abspath $^)
	mv build/model/cosim/melclk_cosim.so $@

# Warm the locked model from -40 to 125 C on the ff map at 1.71 V and record it
.PHONY: drift
drift: build
	@mkdir -p runs
	set -o pipefail; $(PYTHON) benches/model.py drift 2>&1 | tee runs/model-drift.txt

# Run the pump bench and the lock window at ss and ff and record them
.PHONY: pfdcp-corners
pfdcp-corners: build
	@mkdir -p runs
	set -o pipefail; for corner in ss ff; do \
	  MELCLK_CORNER=$$corner $(PYTHON) benches/pfdcp.py cp servo win lpf 2>&1 | tee runs/pfdcp-block-$$corner.txt && \
	  MELCLK_CORNER=$$corner $(PYTHON) benches/pfdcp.py win 2>&1 | tee runs/lockwin-$$corner.txt || exit 1; done

# Run the osc bench with the bank's schematic in place of its extraction at tt, ss and ff, to show
# what the drawn wiring moves (records runs/osc-schematic-*.txt)
.PHONY: osc-schematic
osc-schematic: build
	@mkdir -p runs
	pids=; for corner in tt ss ff; do \
	  { echo "$$ signoff sim signoff/melclk.toml osc --corner $$corner --schematic --out build/signoff-osc-schematic-$$corner -j 1"; \
	    signoff sim signoff/melclk.toml osc --corner $$corner --schematic --out build/signoff-osc-schematic-$$corner -j 1 2>&1; } \
	  > build/osc-schematic-$$corner.log & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in tt ss ff; do \
	  { head -1 build/osc-schematic-$$corner.log; cat build/signoff-osc-schematic-$$corner/spec/osc/$$corner/command.log; \
	    tail -n +2 build/osc-schematic-$$corner.log; } > runs/osc-schematic-$$corner.txt || status=1; done; \
	exit $$status

# Run the osc, divider and model benches once at the eight range ends, outside CI, four at a time
# (records runs/crossings-*.txt, summary runs/crossings-ranges.txt)
CROSSINGS_JOBS ?= 4
.PHONY: crossings crossings-passives
crossings: build
	@mkdir -p runs
	$(PYTHON) benches/crossings.py -j $(CROSSINGS_JOBS)

# Run every block bench at the two crossings with the passives at the other end
crossings-passives: build
	@mkdir -p runs
	$(PYTHON) benches/crossings.py --set passives -j $(CROSSINGS_JOBS)

# Generate doc/datasheet.md from a sign-off run; RECORD=runs/ci-COMMIT.txt names the run's commit,
# otherwise the checkout's own commit is named
DATASHEET_RUN ?= build/signoff/melclk
DATASHEET_BANK ?= build/signoff/bank
DATASHEET_FLAGS ?=
.PHONY: datasheet
datasheet: netlist
	$(PYTHON) doc/datasheet.py $(DATASHEET_RUN) --bank $(DATASHEET_BANK) $(DATASHEET_FLAGS) \
	  $(if $(RECORD),--record $(RECORD),--commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes')")

# Run the control logic through the OpenROAD flow (build/flow)
.PHONY: flow flow-record
flow:
	flow/run.sh

# Run the flow bench and record its output
flow-record:
	@mkdir -p runs
	set -o pipefail; { echo '$$ python3 benches/flow.py'; $(PYTHON) benches/flow.py 2>&1; } | tee runs/flow.txt
