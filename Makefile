RTL_SOURCES = rtl/pirel_seq.sv rtl/pirel_seq_cosim.sv

.PHONY: rtl

rtl: build/rtl/pirel_seq_cosim.vvp

build/rtl/pirel_seq_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -s pirel_seq_cosim -o $@ $(RTL_SOURCES)

.PHONY: test

test: rtl
	python3 -m pytest -q tests

.PHONY: convert

# pH 7 on transistors at the typical corner, then its count and mu'
convert: rtl
	signoff sim signoff/pirel.toml convert --corner tt --samples 0 --at ph=7 --at mode=0
	grep -h "^count\|^mu\|^code_err" build/signoff/pirel.sim.convert/spec/convert/*/run.log

.PHONY: crossings

# block benches at the crossings of the supply and temperature ranges, and two conversions, into doc/crossings.rst
crossings: rtl
	python3 benches/crossings.py
