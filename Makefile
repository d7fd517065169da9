PYTHON ?= python3
PYTHON_EXE ?= python3
JOBS ?= 6
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all tables sequencer stimulus layout typ test crossings logic-bench reset-test plots ber-curve assist-range ledger flow clean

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
	$(PYTHON_EXE) scripts/column_layout.py build/layout/column.gds --pair build/layout/column_pair.gds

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

# Icarus testbenches of the sequencer RTL, always recompiled (under a second).
# The bench-side delay-cell model must come ahead of the kit's Verilog, whose copy of that cell it replaces.
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_SOURCES = benches/delay_cell_model.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v rtl/sequencer.sv
IVERILOG = iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=

logic-bench:
	mkdir -p build/logic
	$(IVERILOG) -s sequencer_tb -o build/logic/sequencer_tb.vvp $(LOGIC_SOURCES) benches/sequencer_tb.sv
	timeout 300 vvp -n build/logic/sequencer_tb.vvp

reset-test:
	mkdir -p build/logic
	$(IVERILOG) -s sequencer_reset_tb -o build/logic/sequencer_reset_tb.vvp $(LOGIC_SOURCES) benches/sequencer_reset_tb.sv
	timeout 300 vvp -n build/logic/sequencer_reset_tb.vvp

# Waveforms of bit 15 for the datasheet, outside sign-off.
PLOT_CORNER = ss_cold
PLOT_RUNS = build/plots/$(PLOT_CORNER)/spec

plots: sequencer layout
	signoff sim sweeps/plots.toml plot_write plot_read --corner $(PLOT_CORNER) --out build/plots/$(PLOT_CORNER) -j 1
	$(PYTHON) scripts/plot_waveforms.py write $(PLOT_RUNS)/plot_write/$(PLOT_CORNER) doc/write_kick.png
	$(PYTHON) scripts/plot_waveforms.py read $(PLOT_RUNS)/plot_read/$(PLOT_CORNER) doc/read_split.png

# The model's error rate against supply, with and without assist, at the hardest write corner.
CURVE_CORNER = fs_cold

ber-curve: sequencer layout
	signoff sim sweeps/plots.toml ber_curve --corner $(CURVE_CORNER) --out build/plots/curve -j 1
	$(PYTHON) scripts/plot_error_rate.py build/plots/curve/spec/ber_curve/$(CURVE_CORNER)/command.log doc/write_error_rate.png \
		--title "error model, $(CURVE_CORNER) at -40 C, access timing of 1.4 V"

# The model's unassisted error rate at a raised supply, at the slow and hardest write corners.
ASSIST_SUPPLY = 1.6

assist-range: sequencer layout
	signoff sim sweeps/plots.toml assist_range --corner ss_cold,fs_cold --at vdd=$(ASSIST_SUPPLY) --at temp=-40,85 \
		--out build/plots/assist_range -j 4

# The energy ledger of a write and a read at tt, outside sign-off.
ledger: sequencer layout
	signoff sim sweeps/plots.toml ledger --corner tt --out build/ledger -j 1
	$(PYTHON) scripts/ledger.py build/ledger/spec/ledger/tt

flow:
	$(PYTHON) scripts/flow.py

clean:
	rm -rf build
