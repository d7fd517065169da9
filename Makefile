PYTHON ?= python3
PYTHON_EXE ?= python3
JOBS ?= 6
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all tables sequencer stimulus layout typ test crossings flow clean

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

layout:
	mkdir -p build/layout
	$(PYTHON_EXE) scripts/column_layout.py build/layout/column.gds

typ: sequencer layout
	signoff sim signoff/finassist.toml array --corner tt --at vdd=1.8

test: sequencer layout
	$(PYTHON) -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config -j $(JOBS) || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

# Block benches at the crossings of the specification's ranges, outside sign-off.
CROSSINGS = ss_hot_1v4,ff_cold_1v95,ff_hot_1v4,sf_cold_1v4,fs_hot_1v95,ss_cold_cap_high,ff_hot_cap_low
CROSSING_BENCHES = restore offset_latch decoder sequencer boost

crossings: sequencer layout
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS)

flow:
	$(PYTHON) scripts/flow.py

clean:
	rm -rf build
