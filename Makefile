# lambent-idac

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := ibias array drivers mirror_core vcgen sink
NETLISTS := $(CELLS:%=build/netlist/%.spice)
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CORNER ?= tt
BENCH ?= function
JOBS ?= 2
SPEC ?= build/signoff/idac/spec
RUN ?= `signoff run signoff/idac.toml` at commit $(shell git rev-parse --short HEAD)

.PHONY: all netlist layout layout-png model test sim check crossings spectrum linearity-yield plots mt-short clean

all: netlist model test

netlist: $(NETLISTS) benches/stepped_sine.inc benches/glitch_codes.inc benches/linearity_codes.inc

xschem/drivers.sch: tools/gen_drivers.py
	$(PYTHON) tools/gen_drivers.py

xschem/mirror_core.sch: tools/gen_mirror_core.py tools/gen_drivers.py
	$(PYTHON) tools/gen_mirror_core.py

xschem/array.sch: tools/gen_array.py tools/gen_drivers.py
	$(PYTHON) tools/gen_array.py

xschem/sink.sch: tools/gen_sink.py tools/gen_drivers.py
	$(PYTHON) tools/gen_sink.py

# xschem exits 0 even when a symbol is missing, so the netlist is checked for its subcircuit line
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "netlist of $* has no subcircuit"; exit 1; }
	@! grep -qi 'error\|not found' build/netlist/$*.log || { cat build/netlist/$*.log; exit 1; }

layout: build/gds/mirror_core.gds build/gds/array.gds build/gds/sink.gds build/gds/drivers.gds build/gds/ibias.gds build/gds/vcgen.gds

# Each script reads its sizes (and the placement of matched units) from the leaf's netlist, so the
# netlist is made first. Magic exits 0 after a Tcl error in the script, so the GDS is removed first
# and must come back.
build/gds/%.gds: layout/%.tcl layout/netlist.tcl layout/draw.tcl build/netlist/%.spice
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { cat build/gds/$*.log; echo "magic wrote no $@"; exit 1; }


layout-png: doc/mirror_core_layout.png doc/array_layout.png doc/sink_layout.png doc/drivers_layout.png doc/ibias_layout.png doc/vcgen_layout.png

doc/%_layout.png: build/gds/%.gds tools/draw_layout.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) tools/draw_layout.py $< $@

# the Verilog-A model, compiled for ngspice by OpenVAF
model: build/model/idac6_model.osdi

model/idac6_model.va: tools/gen_model.py
	$(PYTHON) tools/gen_model.py

build/model/idac6_model.osdi: model/idac6_model.va
	@mkdir -p build/model
	openvaf $< -o $@

benches/stepped_sine.inc benches/glitch_codes.inc benches/linearity_codes.inc &: benches/code_sources.py python/lambent_idac/measure.py
	$(PYTHON) benches/code_sources.py

test:
	$(PYTHON) -c 'import pytest' 2> /dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	$(PYTHON) -m pytest -q tests

sim: netlist layout model
	signoff sim signoff/idac.toml $(BENCH) --corner $(CORNER)

check: netlist layout model
	signoff run signoff/mirror_core.toml
	signoff run signoff/array.toml
	signoff run signoff/drivers.toml
	signoff run signoff/ibias.toml
	signoff run signoff/sink.toml
	signoff run signoff/vcgen.toml
	signoff run signoff/idac.toml

# outside CI: the short benches at the crossings of tools/crossings.toml, into doc/crossings.rst
crossings: netlist layout
	$(PYTHON) tools/crossings.py

# outside CI: harmonics of the stepped sine through the Verilog-A model, into doc/spectrum.rst
spectrum: netlist layout model
	$(PYTHON) tools/spectrum.py

# outside CI: DNL and INL yield of 10,000 DACs drawn from the tt mismatch samples, into doc/linearity_yield.rst
linearity-yield: netlist layout model
	$(PYTHON) tools/linearity_yield.py --run -j $(JOBS)

# the datasheet's figures in doc/plots, from the spec folder of a whole run and the copy that make mt-short leaves
plots:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	test -f build/mt_short/source.txt || $(MAKE) mt-short
	$(PYTHON) tools/plots.py $(SPEC) --run '$(RUN)'

# a copy of the tree under build/mt_short with MT shorted, simulated by the ac bench at tt; no product file changes
mt-short:
	$(PYTHON) tools/mt_short.py

clean:
	rm -rf build
