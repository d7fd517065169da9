# finassist datasheet

finassist is a 16-word by 16-bit 6T SRAM macro in SKY130 (1.8 V devices only) for the register
file and scratch memory of a low-voltage microcontroller core. A word is one row and a bit is one
column, so every column is written on every write and there is no column multiplexer. Writes are
helped by a negative-bitline assist: a cap_mim_m3_1 flying capacitor kicks the low bitline below
ground by 0.15 to 0.40 V. One access takes one CLK period.

Bit 15, farthest from the decoder and the sequencer, is drawn and is simulated from its extracted
netlist in every macro bench. Bits 0 to 14 are the same devices as a schematic, with the wiring
that the extraction of bit 15 gives.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Access clock, 50% duty. Inputs are registered at the rising edge, and the bitlines are precharged in the low phase. |
| RST_N | input | Asynchronous reset, active low. Clears the sequencer's registers and stops any access at once, even with CLK high. It must be held low across at least one rising edge of CLK. |
| CEN | input | Chip enable, active low. With CEN high no access starts and the macro stays precharged. |
| WEN | input | Write enable, active low. Low for a write, high for a read. |
| ASSIST | input | Negative-bitline kick on writes when high. Ignored on reads. |
| A[3:0] | input | Word (row) address. |
| D[15:0] | input | Write data, registered on writes only. |
| Q[15:0] | output | Read data. Each bit is held by its own latch from the sense decision until the next read, so a write leaves Q unchanged. |
| VDD_SEQ | supply | Sequencer. |
| VDD_DEC | supply | Row decoder, wordline drivers and read timer. |
| VDD_COL | supply | The sixteen columns (cells, precharge, write drivers, sense amplifiers). |
| VSS | ground | Common ground. |

The three supplies are separate so that the benches can measure each block's current. They must
be tied to one voltage, because no other arrangement has been simulated.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply (VDD_SEQ, VDD_DEC, VDD_COL) | 1.4 | 1.8 | 1.95 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency at 1.4 V | | | 50 | MHz |
| CLK frequency at 1.8 V | | | 100 | MHz |
| CLK duty cycle | | 50 | | % |

The supply and temperature range is signed off at five corners (tt, ss_cold, fs_cold, ff_hot and
sf_hot), each at its own process, supply and temperature.
At sf, 1.4 V and -40 C, writes and reads fail at 50 MHz when the sequencer's kit cells are
simulated with their layout parasitics, because the delay chain holds the precharge off until the
end of the low phase.

In the macro and column benches the inputs are driven by kit buffers (sky130_fd_sc_hd__buf_2), they change a
quarter of the period before the rising edge of CLK, and each Q drives one kit inverter and 10 fF.
Shorter setup and hold times have not been characterised. The patterns are written and read at
50 MHz at every corner. At 100 MHz and 1.8 V both patterns are written and read over the whole
array at ss_cold and fs_cold (their supply raised to 1.8 V, project row patterns_100mhz), and the
supply current bench checks every read it makes at tt. 100 MHz has not been run below 1.8 V.

## Device voltages during writes

The kick puts VDD plus its depth across some devices of the column, above the 1.95 V to which
the kit documents its 1.8 V devices. The ``boost`` bench prints the largest voltages over every
device of the extracted column, from WE's rise to the next write, at every corner (figures of
the sign-off run):

| Supply | Assisted Vgs | Assisted Vgd | Assisted forward Vbs | Unassisted Vgs | Unassisted forward Vbs |
|---|---|---|---|---|---|
| 1.4 V | 1.63 to 1.69 V | 1.60 to 1.64 V | 0.25 to 0.30 V | 1.53 to 1.56 V | 0.12 to 0.16 V |
| 1.95 V | 2.29 to 2.36 V | 2.24 to 2.30 V | 0.36 to 0.43 V | 2.12 to 2.14 V | 0.17 to 0.19 V |

The largest assisted gate-source voltage is the write driver's pull-down on the kicked bitline
(gate at VDD, source on NBL), and the largest forward body-source voltage is the NBL clamp, since
NBL goes 0.1 V below the bitline. With ASSIST low the largest voltage is about 0.19 V above the
supply, across the hold PMOS whose gate is the write driver's inverted data node, which coupling
takes below ground on the redrawn column (0.1 V before it was redrawn). ASSIST low therefore keeps
every device inside 1.95 V only for supplies up to about 1.77 V. Reliability under these voltages
has not been evaluated. The forward current of the junctions on the kicked bitline and NBL is
0.037 uA per column at ff_hot and 0.035 uA at sf_hot (``disturb`` bench, at the deepest kick),
against the plan's 1 uA.

## Write error rate and the assist

The assisted write bit error rate at 1.4 V is below the specification's 1e-9 at ss_cold and
fs_cold, at -40 and 85 C. It comes from the error model (doc/error_model.rst), fitted to
schematic transistor runs of one cell and its write path in both write directions, with the
access timing of the corner. The table gives the distance of the nearest failure point in sigma
of the six threshold shifts, and its range when every threshold sigma is taken at either end of
its 95% interval (4000 mismatch copies of each device):

| Corner at 1.4 V | With assist | Without assist |
|---|---|---|
| ss_cold, -40 C | 13.8 sigma (13.5 to 14.1) | 7.1 sigma (7.0 to 7.3) |
| ss_cold, 85 C | 11.6 sigma (11.4 to 11.9) | 6.4 sigma (6.2 to 6.5) |
| fs_cold, -40 C | 10.6 sigma (10.4 to 10.8) | 5.0 sigma (4.8 to 5.1) |
| fs_cold, 85 C | 9.1 sigma (8.9 to 9.3) | 4.2 sigma (4.1 to 4.3) |

A distance of 6.0 sigma corresponds to 1e-9 for a single linear failure region. At 9 to 14 sigma
the written side's pass gate is shifted by 0.44 to 0.74 V, far outside the range over which the
kit's mismatch model was fitted, so the assisted rate is an extrapolation of the kit's Gaussian
mismatch and is given here only as below the limit. It covers the write of 0 and the write of 1,
summed. The exact rates and their assumptions are in the error model note.

Without assist the rate at 1.4 V is over 1e-9 at fs_cold (2.6e-5 at 85 C) and below it at
ss_cold (1.8e-10 at 85 C). Raising the supply helps the unassisted write: at fs_cold, 85 C, its
hardest point, the model gives 9.2e-9 at 1.6 V and 2.4e-10 at 1.7 V (``make assist-range``,
both directions, run before the column was redrawn). An assisted write, on the other hand, puts more than 1.95 V across some devices
from about 1.6 V (interpolated between the 1.4 and 1.95 V figures above), while ASSIST low keeps
them within 1.95 V up to about 1.77 V. ASSIST low is therefore recommended for supplies from
1.7 V up, where its error rate is below 1e-9 at both slow corners (run at 85 C at 1.7 V; at
-40 C it is below 1e-9 already at 1.6 V). Between 1.6 and 1.7 V neither mode meets both aims,
and above 1.77 V neither keeps every device within 1.95 V.

## Operation

The sequencer registers A, WEN, CEN and ASSIST at the rising edge of CLK, and D as well on a
write. It times every control from the two CLK edges and a chain of three kit delay cells.
PRE_B high turns the precharge off.

On a write, WE turns on the write drivers, which pull one bitline low for the written value and
hold the other at VDD. The wordline opens one delay cell after the clock, and BOOST kicks the
low bitline below ground two cells after that if ASSIST was registered high. A nominal cell has
already flipped before the kick, so the kick acts on the slow cells of the tail. The wordline
closes after CLK falls, then BOOST, WE and PRE_B follow in that order, so the kick is never
released under an open wordline and the precharge never fights the write driver.

On a read, the addressed row and a replica row open together. Sixteen replica cells discharge a
replica bitline, and when it falls through the trip point of the wordline enable gate, the
addressed wordline closes. The replica row is held on by RDEN until CLK falls, so the replica
always trips. Two long-channel inverters after the trip give the sense amplifier's input gates
time to settle on the frozen bitlines through the isolation pair, and then the read timer raises
ISO, which cuts the input quad off the bitlines, and SAE one buffer later. The split at that
moment is all that the sense amplifier gets. SAE falls with RDEN at the clock's fall, and ISO
stays high until the precharge is on. In the runs below, Q changed within the high phase of CLK.

ASSIST is registered with the address, so a change of mode applies from the next access. With
ASSIST low a write is unassisted.

```
write    -5 ns     0         5         10        15
CLK      __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
A D WEN  X=======================================X=========
PRE_B    ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________
WE       ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________
WLEN     ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________
WL       ________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________
BOOST    _________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________

read     -5 ns     0         5         10        15
CLK      __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________
A WEN    X=======================================X=========
PRE_B    ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________
RDEN     ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________
WLEN     ______________/‾‾‾\_______________________________
WL       ________________/\________________________________
ISO      __________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________
SAE      ___________________/‾‾‾‾‾‾‾‾‾‾‾‾‾\________________
Q        ======================X===========================
```

The diagram is drawn to scale (0.5 ns a character) from the edges in the table below, at
ss_cold and 50 MHz. WLEN and RDEN are internal nets from the sequencer to the row decoder and
the read timer, and ISO runs from the read timer to the sense amplifiers. WL is the addressed wordline.

| Edge | ss_cold, 1.4 V, -40 C (ns) | tt, 1.8 V, 27 C (ns) |
|---|---|---|
| CLK rise to PRE_B high | 1.33 | 0.49 |
| CLK rise to WE high (write) | 1.80 | 0.60 |
| CLK rise to WL high | 3.03 (write), 3.06 (read) | 1.33 (write), 1.34 (read) |
| CLK rise to q of the written cell crossing VDD/2 (write of 0) | 3.43 | 1.48 |
| CLK rise to BOOST high (write) | 3.73 | 1.97 |
| CLK rise to WL low (read) | 3.56 | 1.50 |
| CLK rise to ISO high (read) | 4.22 | 1.71 |
| CLK rise to SAE high (read) | 4.72 | 1.93 |
| CLK rise to Q (read) | 6.08 | 2.47 |
| CLK fall to WL low (write) | 1.85 | 0.66 |
| CLK fall to BOOST low (write) | 2.17 | 1.03 |
| CLK fall to SAE low (read) | 1.83 | 0.74 |
| CLK fall to WE low (write) | 3.26 | 1.57 |
| CLK fall to PRE_B low | 3.84 (write), 3.83 (read) | 1.99 (write), 1.98 (read) |
| CLK fall to ISO low (read) | 4.41 | 2.24 |

Every time is between 50% crossings, from CLK at the macro pin. They come from the plot_write and
plot_read runs of sweeps/plots.toml (`make plots`, and the same benches with `--corner tt`): one
column with the real sequencer, row decoder and read timer as transistors, bit 15 extracted, and
bits 0 to 14 as gate loads with their extracted wiring. The sequencer's kit cells are simulated
from the kit's SPICE netlists, without junction areas or layout parasitics, so on silicon the edges
that the delay cells time and CLK to Q come later than given.
They are characterisation figures and are not judged by sign-off.

## Results

The figures are from `signoff run` on signoff/finassist.toml (and signoff/column.toml for the
column row) in `make test`, in a fresh-clone `.ci/run` of commit 386db42 (2026-12-25). The macro
benches simulate the synthesised sequencer as kit-cell transistors, bit 15 from its extracted
netlist and bits 0 to 14 as schematic. The kit cells come from the kit's SPICE netlists, without
junction areas or layout parasitics, so on silicon the edges that the delay cells time, CLK to Q
and the sequencer's share of the supply current come later or higher than given. signoff's own table
calls these rows met on the schematic, because every block but bit 15 is schematic there. The
column benches (boost, disturb) hold one column with the real sequencer and row driver, and
the other fifteen columns' gate loads on the control nets. The model rows come from the error
model (doc/error_model.rst), fitted to schematic transistor runs of one cell and its write path,
with the access timing taken from the sequencer, decoder and extracted bit 15 at the same corner.
The logic and flow figures are from the Icarus testbenches and the OpenROAD flow script.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| typical_patterns | 0 bit errors | 0 | array, tt 1.8 V | bit 15 extracted |
| patterns_1v4 | 0 bit errors | 0 at every corner | array, every corner at 1.4 V | bit 15 extracted |
| read_access | at most 4.0 ns | 3.01 ns (-40 C), 2.41 ns (85 C), set by bit 15 | access, ss_cold at -40 and 85 C | bit 15 extracted |
| boost_window | -0.40 to -0.15 V | -0.202 V (ss_cold, 1.4 V) to -0.342 V (ff_hot, 1.95 V) | boost, every corner at 1.4 and 1.95 V | extracted column |
| disturb_free | 0 flips | 0 at ff_hot and sf_hot, lowest high node 1.945 V and 1.947 V | disturb, ff_hot and sf_hot | extracted column |
| sense_offset | sigma at most 12 mV | 6.24 mV (mean +4.6 mV), ISO and SAE from the read timer | offset, tt, 40 mismatch samples | extracted column |
| write_ber | at most 1e-9 | below 1e-9; nearest failure point 9.09 sigma out at fs_cold, 85 C (8.90 to 9.30 sigma), 10.6 to 13.8 sigma elsewhere, both write directions | model, ss_cold and fs_cold at -40 and 85 C | model |
| supply_current | at most 0.3 mA | 0.370 mA with ASSIST high, not met; 0.307 mA with ASSIST low; higher on silicon, as the kit cells carry no layout parasitics here | current, tt 1.8 V, 100 MHz | bit 15 extracted |
| mpfp_agreement | at most 20 mV | 1.5 to 4.5 mV | model, ss_cold and fs_cold at -40 and 85 C | model against schematic transistors |
| mc_is_agreement | ratio 0.5 to 2.0 | 0.977 to 1.020, at 0.92 to 1.03 V | model, ss_cold and fs_cold at -40 and 85 C | model |
| sequencer_bench | 0 failures | 0 of 72,104 checks | logic, the sequencer testbench in Icarus, delay cell 0.45 and 0.68 ns | RTL with the kit's cell models |
| sequencer_reset | 0 unknown outputs | 0, twelve release points | reset, the reset test in Icarus | RTL with the kit's cell models |
| flow_route | 0 violations | 0 | flow, the stock OpenROAD flow on sky130hd | routed sequencer |
| flow_setup_slack | at least 0 ns | 0.119 ns (ff_n40C_1v95, 10 ns), 0.810 ns at the slow corners (20 ns) | flow, ss_n40C_1v40, ss_100C_1v40, ff_n40C_1v95, ff_100C_1v95, 5% derate | routed sequencer, extracted parasitics |
| flow_hold_slack | at least 0 ns | 0.164 ns (ff_100C_1v95) | flow, the same four corners, 5% derate | routed sequencer, extracted parasitics |
| write_ber_1v3 (stretch) | at most 1e-9 | below 1e-9; 12.0 sigma (-40 C), 10.8 sigma (85 C) | model, ss_cold at 1.3 V, -40 and 85 C | model |
| write_ber_no_assist (stretch) | at most 1e-9 | 8.1e-13 (-40 C), 1.8e-10 (85 C); 6.6e-7 and 2.6e-5 at fs_cold, not judged | model, ss_cold with the boost off, -40 and 85 C | model |
| patterns_1v95 (project) | 0 bit errors | 0 at ff_hot and sf_hot | array, ff_hot and sf_hot at 1.95 V | bit 15 extracted |
| patterns_100mhz (project) | 0 bit errors | 0 at ss_cold and fs_cold | array_100mhz, ss_cold and fs_cold at 1.8 V, 100 MHz | bit 15 extracted |
| wordline_pulses (project) | 0 extra pulses | 0 at every corner | array, every corner at 1.4 V | bit 15 extracted |
| read_split (project) | at least 150 mV | 297 mV (ff_hot) to 805 mV (ss_cold) | array, every corner at 1.4 V | bit 15 extracted |
| read_split_1v95 (project) | at least 150 mV | 422 mV (ff_hot) and 529 mV (sf_hot) | array, ff_hot and sf_hot at 1.95 V | bit 15 extracted |
| precharge_restore (project) | at most 3.5 ns | 0.57 to 2.03 ns (ss_cold) | restore, every corner | extracted column |
| sae_pulses (project) | 0 extra pulses | 0 at every corner | array, every corner at 1.4 V | bit 15 extracted |
| current_reads (project) | 0 bit errors | 0 | current, tt 1.8 V, 100 MHz | bit 15 extracted |
| boost_release (project) | at least 0.1 ns | 0.51 ns (ff_hot, 1.95 V) to 1.41 ns (sf_hot, 1.4 V) | boost, every corner at 1.4 and 1.95 V | extracted column |
| data_before_write_enable (project) | at least 0 ns | 0.056 to 0.150 ns | boost, every corner at 1.4 and 1.95 V | extracted column |
| sequencer_order, _pulses, _glitches, _data (project) | 0 | 0 at every corner | sequencer, every corner | schematic (kit cells) |
| decoder_rows, decoder_pulses (project) | 0 | 0 at every corner | decoder, every corner | schematic |
| column_boost_window (project) | -0.40 to -0.15 V | -0.205 V (ss_cold, 1.4 V) to -0.351 V (ff_hot, 1.95 V) | column_boost, every corner at 1.4 and 1.95 V | extracted column alone |
| iso_before_sae (project) | at least 0 ns | 0.131 ns (ff_hot) to 0.278 ns (ss_cold) | array, every corner at 1.4 V | bit 15 extracted |
| bitline_droop (project) | at most 50 mV | 10.6 mV (ss_cold) to 37.4 mV (ff_hot) | array, every corner at 1.4 V | bit 15 extracted |

The supply current misses its limit after six recorded attempts and is out of reach for this
architecture (Design failures, Supply current over its limit). The macro's current is 0.111 mA in
the sequencer, 0.080 mA in the decoder and read timer, and 0.178 mA in the columns; the Energy
ledger note splits a write and a read net by net.

## Waveforms

![Assisted writes into row 15 at ss_cold](write_kick.png)

Assisted writes of 0 and then 1 into row 15 of bit 15. Generated by scripts/plot_waveforms.py
(`make plots`) from the plot_write bench of sweeps/plots.toml at ss_cold (1.4 V, -40 C). Bit 15
is the extracted column, driven by the sequencer, row decoder and read timer as transistors, with
bits 0 to 14 as gate loads and extracted wiring. Each kick takes its bitline to -0.201 V (BL,
write of 0) and -0.200 V (BLB, write of 1), inside the shaded window. In both writes the cell
has flipped before BOOST rises (by 0.42 ns and 0.30 ns).

![Read of row 0 at ss_cold](read_split.png)

Read of row 0 of bit 15, which holds 1, after a read of row 15, which holds 0. Generated by
scripts/plot_waveforms.py (`make plots`) from the plot_read bench of sweeps/plots.toml at ss_cold
(1.4 V, -40 C), with bit 15 extracted as above. The wordline closes 0.50 ns after it opens, and
the quad's gates (dotted) settle through the isolation pair before ISO rises 0.66 ns later. They
hold 441 mV of the bitlines' 768 mV, because the pair cannot pull a gate much below its own
threshold. ISO's rise lifts both by about 60 mV, and SAE follows. The decision pulls the floating
gates down while the bitlines stay put. Q rises 3.02 ns after the wordline.

![Write error rate against supply from the error model](write_error_rate.png)

The write bit error rate from the error model at fs_cold, -40 C, against the supply of the cell
and write path, with and without assist, with the access timing of 1.4 V, both write directions
summed. Generated by scripts/plot_error_rate.py (`make ber-curve`) from the ber_curve bench of
sweeps/plots.toml, which fits the model to schematic transistor runs at each point. The assist
moves the 1e-9 point from above 1.4 V to about 1.13 V. Rates far below 1e-9 extrapolate the
kit's Gaussian mismatch, as above.

## Layout

![The drawn column, cut into four strips from the bottom (left) to the top (right)](column_layout.png)

The drawn column (bit 15), cut into four strips from the bottom (left) to the top (right).
Generated by scripts/column_layout.py with its `--picture` option. The column is 7.2 um wide,
118 um tall and 851 um2 in area. Only the precharge, the write driver's pull-downs and holds and
the isolation pair touch the bitline, at the two ends of the cells. DIN leaves at the top edge and
Q at the bottom on their own tracks, and every shared net crosses the full pitch, so columns tile
by abutment. The column and a cell of two columns pass the kit's KLayout DRC deck and Magic's full
rules with no error and match their schematics in LVS (signoff/column.toml).
