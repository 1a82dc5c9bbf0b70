# CEDAR: build, demo and test. `make` netlists the xschem leaves and builds the logic's libraries.
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists clean
all: netlists

netlists: $(NETLISTS)

# xschem needs a ~/.xschem (see tool notes); undo in memory lets many run at once.
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

clean:
	rm -rf build
