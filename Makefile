RTL_SOURCES = rtl/pirel_seq.sv rtl/pirel_seq_cosim.sv

.PHONY: rtl

rtl: build/rtl/pirel_seq_cosim.vvp

build/rtl/pirel_seq_cosim.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -s pirel_seq_cosim -o $@ $(RTL_SOURCES)

.PHONY: test

test: rtl
	python3 -m pytest -q tests
