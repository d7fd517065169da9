# finassist

finassist is a 16-word by 16-bit 6T SRAM macro in SKY130 with a negative-bitline write assist. It is
the register file and scratch memory of a low-voltage microcontroller core, and it writes and reads
from 1.4 to 1.95 V and -40 to 85 C at the corners of its sign-off. At sf, 1.4 V and -40 C it fails
at 50 MHz when the sequencer's kit cells are simulated with their layout parasitics. Every device
is a 1.8 V device (nfet_01v8, pfet_01v8). On a write the low bitline is kicked below ground by a
cap_mim_m3_1 flying capacitor, with the kick ratio set MIM against MIM so that it holds between
-0.15 and -0.40 V over the capacitor corners.

```
 CLK RST_N CEN WEN ASSIST A[3:0] D[15:0]
   |
 +---------------------------+   PRE_B WE BOOST DL[15:0]
 | sequencer (SystemVerilog, |---------------------------------------+
 | sky130_fd_sc_hd cells)    |                                       |
 +---------------------------+                                       |
   | WLEN AL[3:0]   | RDEN                                           |
 +-------------+  +------------+  ISO SAE                            |
 | row_decoder |  | read_timer |---------------------+               |
 | NAND-NOR,   |<-| replica    |  RBL (kill)         |               |
 | WL drivers, |  | bitline    |                     |               |
 | replica row |->|            |                     |               |
 +-------------+  +------------+                     |               |
   | WL[15:0]                                        |               |
 +-------------+-----+-------------+-------------------+
 | column 0    | ... | column 14   | column 15 (drawn) |
 | schematic   |     | schematic   | 16 bitcells       |
 |             |     |             | precharge, ISO    |
 |             |     |             | write_driver+MIMs |
 |             |     |             | sense_amp         |
 +-------------+-----+-------------+-------------------+
       Q[0]              Q[14]          Q[15]
```

A word is one row and a bit is one column, so every column is written on every write. One access
takes one CLK period. The sequencer registers the address, mode and data at the rising edge, opens
the wordline one delay cell later, and kicks the bitline two cells after that on an assisted write.
On a read, the replica row opens with the addressed row and stays on until CLK falls, and sixteen
replica cells discharge a replica bitline. The replica bitline is the second input of the decoder's
wordline enable gate, so when it falls the addressed wordline closes. From the same trip the read
timer raises ISO, which cuts each sense amplifier's input quad off its bitlines, and then SAE. ISO
stays high until the precharge returns in the low half of the clock, so the quad's gates, which
the decision pulls down, never share their charge with a bitline that is not being restored.

Bit 15, farthest from the decoder and the sequencer, is drawn (scripts/column_layout.py) and every
macro bench simulates it as Magic's extracted netlist. Bits 0 to 14 are the same devices as a
schematic, with the wiring that the extraction of the drawn column gives.

![The drawn column, cut into four strips from the bottom (left) to the top (right)](doc/column_layout.png)

## Blocks

| Block | File | Design |
|---|---|---|
| bitcell | cells/bitcell.sp | 6T, pull-down 0.84/0.15, pass gate and pull-up 0.42/0.15 |
| precharge | cells/precharge.sp | two precharge PMOS and an equaliser |
| write_driver | cells/write_driver.sp | pull-downs to NBL, PMOS holds on the high bitline, clamp, kick inverter, Cb 18.7 fF and Cg 25.4 fF |
| sense_amp | cells/sense_amp.sp | PMOS isolation pair (2/0.15) on ISO, StrongARM latch with a common-centroid input quad, SR latch holding Q |
| row_decoder | cells/row_decoder.sp | two 2-to-4 NAND predecoders, a wordline enable gate (WLEN and the replica bitline), NOR per row, wordline drivers, half-size replica row held by RDEN |
| read_timer | cells/read_timer.sp | replica bitline with sixteen replica cells, trip inverter, ISO from the trip held until the precharge, SAE after ISO and gated by RDEN |
| column | cells/column.sp | sixteen bitcells with their periphery (column_core), drawn; cells/column_pair.sp is two columns side by side |
| sequencer | rtl/sequencer.sv | clock gates, three kit delay cells and one gate per control; WE rises from a delayed write clock, after DL |
| macro | cells/sram16x16.sp, cells/periphery.sp | sequencer, decoder and read timer; bits 0 to 14 as column_load, bit 15 as column |
| error model | model/ | write margin of one cell in both write directions by bisection, quadratic fits, a several-start failure-point search and mixture importance sampling, with delvto sigmas read back from the kit's mismatch (doc/error_model.rst) |

The column is 7.2 um wide, 118 um tall and 851 um2 in area, against an aim of 640 um2 (40 um2 a
bit). Only the precharge, the write driver's pull-downs and holds and the isolation pair touch the
bitline, at the two ends of the cells, and the rest of the sense amplifier and write driver lies
beyond them. Each bitline is 15.6 fF (BL) and 15.8 fF (BLB) in the extraction at tt, 9.2 and
9.4 fF of it wire. DIN and Q end inside the column on their own vertical tracks (DIN at the top,
Q at the bottom), and every shared net crosses the full pitch, so columns tile by abutment. The
column and a cell of two columns side by side pass the kit's KLayout DRC deck and Magic's full
rules with no error and match their schematics in LVS (signoff/column.toml).

## Results

Every figure below was made by `signoff run` in `make test`, run by `.ci/run` from a fresh
clone of commit 386db42 (2026-12-25), with the sequencer synthesised to kit cells and simulated
as transistors, bit 15 extracted from the drawn column and bits 0 to 14 schematic, unless the
row says otherwise. The sequencer's kit cells are simulated from the kit's SPICE netlists, which
carry no junction areas and no layout parasitics, so on silicon the edges that the delay cells
time, CLK to Q and the sequencer's share of the supply current come later or higher than given.
That run failed in its planted faults, because one fault's patch no longer applied to the
re-centred write driver. The patch was remade in the next commit, and the CI run of e9792d8 at
its landing passed in 87.9 min (doc/budgets.rst). The full corner table is written to
build/signoff/finassist/spec/table.md.
signoff's table calls the macro rows "met on the schematic", because every block but bit 15 is
schematic there.

| Row | Limit | Figure | Run |
|---|---|---|---|
| typical_patterns | 0 bit errors | 0 | array, tt 1.8 V |
| patterns_1v4 | 0 bit errors | 0 at every corner | array, every corner at 1.4 V |
| read_access | at most 4.0 ns | 3.01 ns (-40 C), 2.41 ns (85 C), set by bit 15 | access, ss_cold at -40 and 85 C |
| boost_window | -0.40 to -0.15 V | -0.202 V (ss_cold, 1.4 V) to -0.342 V (ff_hot, 1.95 V) | boost (one column with the real periphery), every corner at 1.4 and 1.95 V |
| disturb_free | 0 flips | 0 at ff_hot and sf_hot, lowest high node 1.945 V and 1.947 V | disturb (one column), ff_hot and sf_hot |
| sense_offset | sigma at most 12 mV | 6.24 mV (mean +4.6 mV), with ISO and SAE from the read timer | offset, on the column, tt, 40 mismatch samples |
| supply_current | at most 0.3 mA | 0.370 mA with ASSIST high, not met (sequencer 0.111, decoder and read timer 0.080, columns 0.178); 0.307 mA with ASSIST low; kit cells without layout parasitics, so higher on silicon | current, tt, 100 MHz |
| column_boost_window (column alone) | -0.40 to -0.15 V | -0.205 V (ss_cold, 1.4 V) to -0.351 V (ff_hot, 1.95 V) | column_boost, signoff/column.toml, every corner at 1.4 and 1.95 V |
| read_split (project row) | at least 150 mV | 297 mV (ff_hot) to 805 mV (ss_cold) at 1.4 V, 422 mV (ff_hot) and 529 mV (sf_hot) at 1.95 V | array, every corner at 1.4 V, ff_hot and sf_hot at 1.95 V |
| iso_before_sae (project row) | at least 0 ns | 0.131 ns (ff_hot) to 0.278 ns (ss_cold), ISO at 90% of VDD to SAE at 10% on bit 15 | array, every corner at 1.4 V |
| bitline_droop (project row) | at most 50 mV | 10.6 mV (ss_cold) to 37.4 mV (ff_hot), the high bitline of bit 15 from the SAE rise to PRE_B leaving 90% of VDD | array, every corner at 1.4 V |
| wordline_pulses (project row) | 0 extra pulses | 0 at every corner | array, every corner at 1.4 V |
| patterns_1v95 (project row) | 0 bit errors | 0 at ff_hot and sf_hot | array, ff_hot and sf_hot at 1.95 V |
| patterns_100mhz (project row) | 0 bit errors | 0 at ss_cold and fs_cold | array_100mhz, ss_cold and fs_cold with their supply raised to 1.8 V, 100 MHz |
| precharge_restore (project row) | at most 3.5 ns | 0.57 to 2.03 ns (ss_cold) | restore (the column kicked by its own write driver, the real sequencer on PRE_B), every corner |
| sae_pulses (project row) | 0 extra pulses | 0 at every corner | array, every corner at 1.4 V |
| current_reads (project row) | 0 bit errors | 0 over eleven reads, assisted and unassisted writes | current, tt, 100 MHz |
| boost_release (project row) | at least 0.1 ns | 0.51 ns (ff_hot, 1.95 V) to 1.41 ns (sf_hot, 1.4 V), WL15 below 10% of VDD at bit 15 to the plate's rise | boost, every corner at 1.4 and 1.95 V |
| data_before_write_enable (project row) | at least 0 ns | 0.056 ns (ff_hot, 1.95 V) to 0.150 ns (ss_cold, 1.4 V), DIN settled at bit 15 before WE | boost, every corner at 1.4 and 1.95 V |
| sequencer_order, _pulses, _glitches, _data (project rows) | 0 | 0 at every corner | sequencer, every corner |
| decoder_rows, decoder_pulses (project rows) | 0 | 0 at every corner | decoder, every corner |
| write_ber | at most 1e-9 | below 1e-9 at every run: the nearest failure point over both write directions lies 9.09 sigma out at fs_cold, 85 C (8.90 to 9.30 sigma over the 95% interval of the threshold sigmas) and 10.6 to 13.8 sigma at the other three; an extrapolation of the kit's Gaussian mismatch, from the model | model, ss_cold and fs_cold at -40 and 85 C |
| mpfp_agreement | at most 20 mV | 1.5 to 4.5 mV, model against schematic transistors (14.5 mV at ss_cold, -40 C, 1.3 V) | model, the same four runs |
| mc_is_agreement | 0.5 to 2.0 | 0.977 to 1.020, at a cell supply of 0.92 to 1.03 V, from the model | model, the same four runs |
| write_ber_1v3 (stretch) | at most 1e-9 | below 1e-9: 12.0 sigma (-40 C) and 10.8 sigma (85 C), from the model | model, ss_cold at 1.3 V |
| write_ber_no_assist (stretch) | at most 1e-9 | 8.1e-13 (-40 C, 7.11 sigma) and 1.8e-10 (85 C, 6.36 sigma) at ss_cold, both write directions, from the model; at fs_cold, where it is not judged, 6.6e-7 and 2.6e-5 | model, ss_cold |
| sequencer_bench | 0 failures | 0 of 72,104 checks | logic (Icarus testbench, kit cell models, delay cell 0.45 and 0.68 ns) |
| sequencer_reset | 0 unknown outputs | 0 over twelve release points | reset (Icarus) |
| flow_route | 0 violations | 0 | flow (stock OpenROAD flow, sky130hd) |
| flow_setup_slack | at least 0 ns | 0.119 ns (ff_n40C_1v95 at 10 ns) | flow, ss_n40C_1v40 and ss_100C_1v40 at 20 ns, ff_n40C_1v95 and ff_100C_1v95 at 10 ns, 5% derate |
| flow_hold_slack | at least 0 ns | 0.164 ns (ff_100C_1v95) | flow, the same corners |

The model rows come from the model bench's runs in the same CI run, with fixed seeds, and are
listed in doc/error_model.rst with their exact rates and assumptions. Each model run simulates
both write directions and sums their rates, and prints the failure distance with its interval
over the sampling error of the threshold sigmas (4000 copies of each device). The rates lie 9 to
14 sigma out, far beyond the range over which the kit's mismatch was fitted, so the table gives
the distance rather than the rate. The datasheet is doc/datasheet.md.

Rows that are not met are listed in signoff/pending. The supply current misses its limit after
six recorded attempts and is out of reach for this architecture (doc/design_failures.rst, Supply
current over its limit). The energy ledger of a write and a read, block by block and net by net,
with each lever of the sixth attempt measured on its own, is doc/energy_ledger.rst. The pending
list also holds the column's bitline capacitance (17.1 and 17.4 fF against 16 fF) and area
(851 um2 against the 640 um2 goal).

Outside sign-off:

- A cell whose pass gate and pull-down on the discharging side were both shifted to 3.5 sigma of
  low read current (threshold sigma 58.4 mV and 23.8 mV, from the gate-voltage method that the error
  model used before; the kit's ``delvto`` sigmas are 55.9 and 24.1 mV, so the shifts are 3.7 and
  3.5 sigma of those) read correctly at 1.4 V on the present read path, with a split at SAE of
  361 mV at ss_cold, 205 mV at fs_cold and 217 mV at ff_hot, and 353, 184 and 197 mV on the quad's
  gates when ISO cuts them off (`signoff sim signoff/finassist.toml weak_read --schematic --corner
  C --at vdd=1.4`, one run at each corner on commit c307848, 2026-12-25). The shifts are set on the
  schematic column's device names, so bit 15 is the schematic column there, with the drawn
  column's extracted wiring (column_wires) connected to its nets; the drawn devices' own
  parasitics are not in that run. The weak cell's quad split is about 30 sigma of the sense
  amplifier's offset (6.24 mV).
- The block benches at the crossings of the supply and temperature ranges are in doc/crossings.rst.

## Tools and commands

The project needs the machine's `signoff` command, ngspice, Yosys (with read_slang), Icarus
Verilog, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD with the stock
flow under `$FLOW_HOME`, Python 3 with numpy and pytest (matplotlib for the plots), and the SKY130
kit under `$PDK_ROOT`. `signoff` is the project's sign-off: only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

| Command | What it does |
|---|---|
| `make typ` | synthesises the sequencer, draws the column, then writes and reads both patterns on the transistor macro at typical and prints the bit errors |
| `make test` | the test command: the Python tests, `signoff run -j 6` on each configuration in signoff/, and the pending list |
| `make layout` | draws the column and the cell of two columns into build/layout/ |
| `make tables` | gm/ID and delay tables of the five corners in tables/ |
| `make sequencer` | the sequencer netlist in build/sequencer/ |
| `make crossings` | the block benches at the crossing corners of sweeps/crossings.toml, outside sign-off |
| `make logic-bench`, `make reset-test` | the sequencer testbench and reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, with slack at the slow and fast corners |
| `make ledger` | the energy ledger of a write and a read at tt (about 10 minutes), printed as the table of doc/energy_ledger.rst |
| `make plots` | the write and read waveforms of the datasheet (needs matplotlib) |
| `make ber-curve` | the model's error rate against supply, with and without assist (about 15 minutes, needs matplotlib) |
| `make assist-range` | the model's unassisted error rate at 1.6 V at ss_cold and fs_cold, for the supply above which ASSIST low is recommended (about 3 minutes on four cores) |

`.ci/run` installs what the tests use and calls `make test`.

The macro stimulus in benches/stimulus/ is generated by `python3 scripts/make_stimulus.py
benches/stimulus`, and a test checks that the committed files are current.
