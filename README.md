# finassist

finassist is a 16-word by 16-bit 6T SRAM macro in SKY130 with a negative-bitline write assist. It is
the register file and scratch memory of a low-voltage microcontroller core, and it writes and reads
from 1.4 to 1.95 V and -40 to 85 C. Every device is a 1.8 V device (nfet_01v8, pfet_01v8). On a write
the low bitline is kicked below ground by a cap_mim_m3_1 flying capacitor, with the kick ratio set
MIM against MIM so that it holds between -0.15 and -0.40 V over the capacitor corners.

```
 CLK RST_N CEN WEN ASSIST A[3:0] D[15:0]
   |
 +---------------------------+   PRE_B WE BOOST SAE DL[15:0]
 | sequencer (SystemVerilog, |-----------------------------------+
 | sky130_fd_sc_hd cells)    |                                   |
 +---------------------------+                                   |
   | WLEN AL[3:0]                                                |
 +-------------+  WL[15:0]  +-------------+-----+-------------+-------------+
 | row_decoder |----------->| column 0    | ... | column 14   | column 15   |
 | NAND-NOR,   |            | 16 bitcells |     |             | (to be      |
 | WL drivers  |            | precharge   |     |             |  drawn)     |
 +-------------+            | write_driver|     |             |             |
                            |  + 2 MIMs   |     |             |             |
                            | sense_amp   |     |             |             |
                            +-------------+-----+-------------+-------------+
                                  Q[0]              Q[14]         Q[15]
```

A word is one row and a bit is one column, so every column is written on every write. One access
takes one CLK period. The sequencer registers the address, mode and data at the rising edge, opens
the wordline one delay cell later, kicks the bitline two cells after that on an assisted write, and
fires the sense amplifiers one cell after the wordline on a read. The precharge returns in the low
half of the clock.

## Blocks

| Block | File | Design |
|---|---|---|
| bitcell | cells/bitcell.sp | 6T, pull-down 0.84/0.15, pass gate and pull-up 0.42/0.15 |
| precharge | cells/precharge.sp | two precharge PMOS and an equaliser |
| write_driver | cells/write_driver.sp | pull-downs to NBL, PMOS holds on the high bitline, clamp, kick inverter, Cb 19 fF and Cg 60 fF |
| sense_amp | cells/sense_amp.sp | StrongARM latch with a common-centroid input quad, SR latch holding Q |
| row_decoder | cells/row_decoder.sp | two 2-to-4 NAND predecoders, NOR per row gated by WLEN, wordline drivers |
| column | cells/column.sp | sixteen bitcells with their periphery (column_core) and wire loads |
| sequencer | rtl/sequencer.sv | clock gates, three kit delay cells and one gate per control |
| macro | cells/sram16x16.sp | bits 0 to 14 as column_load, bit 15 as column |

## Results

Every figure below is from the schematic (no layout is drawn yet), with the sequencer synthesised to
kit cells and simulated as transistors. Each was made by `signoff run` in `make test` from a fresh
clone (the bench and corners are named in the last column). The full corner table of a sign-off
run is written to build/signoff/finassist/spec/table.md.

| Row | Limit | Figure | Run |
|---|---|---|---|
| typical_patterns | 0 bit errors | 0 | array, tt 1.8 V |
| patterns_1v4 | 0 bit errors | 0 at every corner | array, every corner at 1.4 V |
| read_access | at most 4.0 ns | 1.18 ns (-40 C), 1.13 ns (85 C) | access, ss_cold at -40 and 85 C |
| boost_window | -0.40 to -0.15 V | -0.166 V (fs_cold, 1.4 V) to -0.267 V (sf_hot, 1.95 V) | boost, every corner at 1.4 and 1.95 V |
| disturb_free | 0 flips | 0, lowest high node 1.950 V | disturb, ff_hot and sf_hot |
| sense_offset | sigma at most 12 mV | 9.35 mV (mean -0.61 mV) | offset, tt, 40 mismatch samples |
| supply_current | at most 0.3 mA | 0.304 mA, not met (sequencer 0.099, decoder 0.021, columns 0.184) | current, tt, 100 MHz |
| wordline_pulses (project row) | 0 extra pulses | 0 at every corner | array, every corner at 1.4 V |
| patterns_1v95 (project row) | 0 bit errors | 0 | array, ff_hot and sf_hot at 1.95 V |
| write_ber, mpfp_agreement, mc_is_agreement | | not built | the error model is still to come |

Rows that are not met, and parts that are not built, are listed in signoff/pending.

## Tools and commands

The project needs the machine's `signoff` command, ngspice, Yosys (with read_slang), Icarus
Verilog, Python 3 with numpy and pytest, and the SKY130 kit under `$PDK_ROOT`. `signoff` is the
project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make typ` | synthesises the sequencer, then writes and reads both patterns on the transistor macro at typical and prints the bit errors |
| `make test` | the test command: the Python tests, `signoff run -j 6` on each configuration in signoff/, and the pending list |
| `make tables` | gm/ID and delay tables of the five corners in tables/ |
| `make sequencer` | the sequencer netlist in build/sequencer/ |

`.ci/run` installs what the tests use and calls `make test`.

The macro stimulus in benches/stimulus/ is generated by `python3 scripts/make_stimulus.py
benches/stimulus`, and a test checks that the committed files are current.
