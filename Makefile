# melclk build and test
SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all netlist models test clean

all: netlist models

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

clean:
	rm -rf build
