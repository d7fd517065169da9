PYTHON ?= python3
JOBS ?= 6
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all tables sequencer stimulus typ test clean

all: sequencer

tables:
	$(PYTHON) scripts/tables.py

sequencer: build/sequencer/sequencer.sp

# The subcircuit's ports, in the order of the RTL (yosys-slang does not keep it in the JSON).
SEQUENCER_PORTS = clk rst_n cen wen assist a d pre_b wlen we boost rden al dl

build/sequencer/sequencer.sp: rtl/sequencer.sv scripts/synth_sequencer.ys scripts/netlist_to_spice.py
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -s scripts/synth_sequencer.ys
	$(PYTHON) scripts/netlist_to_spice.py build/sequencer/sequencer.json sequencer $@ --ports "$(SEQUENCER_PORTS)"

stimulus:
	$(PYTHON) scripts/make_stimulus.py benches/stimulus

typ: sequencer
	signoff sim signoff/finassist.toml array --corner tt --at vdd=1.8

test: sequencer
	$(PYTHON) -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config -j $(JOBS) || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
