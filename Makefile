# melclk build and test
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all build netlist models lock test unit signoff clean osc bias lockwin pfdcp divider buffer plots

all: build lock

build: netlist models

netlist: $(NETLISTS) build/kitcells.spice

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

signoff: build
	signoff run signoff/melclk.toml

# Run one short bench at tt and record its output
osc bias divider buffer pfdcp: build
	@mkdir -p runs
	set -o pipefail; $(PYTHON) benches/$@.py 2>&1 | tee runs/$@-tt.txt

lockwin: build
	@mkdir -p runs
	set -o pipefail; $(PYTHON) benches/pfdcp.py win 2>&1 | tee runs/lockwin-tt.txt

# Redraw the plots from the recorded osc output and the last loop run
plots:
	$(PYTHON) benches/plots.py

clean:
	rm -rf build
