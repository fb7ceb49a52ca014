# lambent-idac

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ibias array drivers mirror_core vcgen sink
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
CORNER ?= tt
BENCH ?= function

.PHONY: all netlist test sim check crossings clean

all: netlist test

netlist: $(NETLISTS) benches/stepped_sine.inc

xschem/drivers.sch: tools/gen_drivers.py
	$(PYTHON) tools/gen_drivers.py

# xschem exits 0 even when a symbol is missing, so the netlist is checked for its subcircuit line
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "netlist of $* has no subcircuit"; exit 1; }
	@! grep -qi 'error\|not found' build/netlist/$*.log || { cat build/netlist/$*.log; exit 1; }

benches/stepped_sine.inc: benches/stepped_sine.py python/lambent_idac/measure.py
	$(PYTHON) benches/stepped_sine.py

test:
	$(PYTHON) -c 'import pytest' 2> /dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

sim: netlist
	signoff sim signoff/idac.toml $(BENCH) --corner $(CORNER)

check: netlist
	signoff run signoff/idac.toml

# outside CI: the short benches at the crossings of tools/crossings.toml, into doc/crossings.rst
crossings: netlist
	$(PYTHON) tools/crossings.py

clean:
	rm -rf build
