PYTHON ?= python3

.PHONY: all tables sequencer typ test clean

all: sequencer

tables:
	$(PYTHON) scripts/tables.py

sequencer: build/sequencer/sequencer.sp

build/sequencer/sequencer.sp: rtl/sequencer.sv scripts/synth_sequencer.ys scripts/netlist_to_spice.py
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -s scripts/synth_sequencer.ys
	$(PYTHON) scripts/netlist_to_spice.py build/sequencer/sequencer.json sequencer $@

clean:
	rm -rf build
