RTL_SOURCES = rtl/pirel_seq.sv rtl/pirel_seq_cosim.sv

.PHONY: rtl

rtl: build/rtl/pirel_seq_cosim.vvp

build/rtl/pirel_seq_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -s pirel_seq_cosim -o $@ $(RTL_SOURCES)

PYTHON_EXE ?= python3

.PHONY: gds layout plot

# The script takes a second, so it runs every time.
gds:
	$(PYTHON_EXE) layout/ptat_core.py

# the extracted core that the benches simulate, with the schematic's selft=0 restored
layout: gds
	signoff extract -D netlist= signoff/ptat_core.toml ptat_core
	python3 layout/device_params.py ip/ptat_core.spice build/extracted/ptat_core.spice build/layout/ptat_core.spice

plot: gds
	$(PYTHON_EXE) layout/plot.py

.PHONY: plots

# the datasheet's curves from the model bench's block runs of the nominal part at each corner
plots: rtl layout
	for corner in tt slow fast; do \
		signoff sim signoff/pirel.toml model --corner $$corner --samples 0 --out build/plots/$$corner; \
	done
	python3 doc/plots.py build/plots

.PHONY: test

test: rtl
	python3 -m pytest -q tests

.PHONY: convert

# pH 7 on transistors at the typical corner, then its count and mu'
convert: rtl layout
	signoff sim signoff/pirel.toml convert --corner tt --samples 0 --at ph=7 --at mode=0
	grep -h "^count\|^mu\|^code_err" build/signoff/pirel.sim.convert/spec/convert/*/run.log

.PHONY: crossings

# block benches at the crossings of the supply and temperature ranges, and two conversions, into doc/crossings.rst
crossings: rtl layout
	python3 benches/crossings.py

.PHONY: fullscale

# the model bench on 100 seeded parts at the slow corner, where full scale has the least margin
fullscale: rtl layout
	signoff sim signoff/pirel.toml model --corner slow --samples 100 -j 4 --out build/fullscale
	python3 benches/fullscale.py build/fullscale
