Design failures
===============

Each failure seen while the first cut was built, with its cause and fix. All runs named here are
schematic runs.

Decoder race between address and WLEN
-------------------------------------

A scratch run of the row decoder at ss_cold, with the address and WLEN moving on the same edge,
pulsed the previously addressed row to 1.44 V and opened 8 wrong rows in 16 accesses. The
predecoder needs about 0.5 ns to follow the address, and WLEN gated the row NOR directly.

Fix: the sequencer raises WLEN one delay cell after the clock, when AL, PRE_B and WE have settled.
The ``sequencer`` bench measures 0.48 ns (tt) and 0.57 ns (ss_cold) from the last AL edge to WLEN,
and the ``array`` bench counts wordline pulses beyond the four that each row's accesses open
(row wordline_pulses).

Delay cells faster than their Liberty at ss_cold
-------------------------------------------------

The plan took the dlygate4sd3_1 delay as 1.8 ns at ss, 1.4 V, -40 C from the Liberty. In ngspice
the cell takes 0.68 ns there (0.45 ns at tt), so every interval of the sequencer is shorter at the
slow corner than planned. The ``access`` bench still sees every bit toggle at ss_cold, so the split
at SAE is enough there. The precharge after a write lasts 5.9 ns at ss_cold.

Fix: none needed for the rows run so far. The intervals are taken from the transistor runs, never
from the Liberty.

Control loads overestimated
---------------------------

The first sequencer sized its line drivers for 120 to 150 fF on PRE_B, WE, SAE and BOOST, and gave
each data bit a buffer. The real loads of sixteen columns are about 46 fF (PRE_B), 59 fF (WE),
56 fF (BOOST) and 220 fF (SAE, which carries every sense amplifier's tail and reset gates). The
oversized drivers took the macro to 0.320 mA in the ``current`` bench at tt.

Fix: clkinv_8 on PRE_B and WLEN, clkinv_4 on WE and BOOST, clkinv_16 on SAE, and no buffer on DL.
The same bench then gave 0.302 mA.

Sense amplifier decision depending on the stored Q
--------------------------------------------------

The first SR latch moved the trip point of the StrongARM by about 30 mV, in a direction set by the
value that Q held. The latch's input NMOS sat at the top of its NAND stack, so its gate capacitance
seen by the StrongARM outputs followed the stored state.

Fix: the input NMOS of each NAND sits at the bottom of the stack and the input PMOS stays at
0.64 um, which leaves about 0.6 mV of state dependence. Each trial of the offset bench is preceded
by a decision of the opposite sign, so this residue is inside the measured sigma.

Supply current over its limit
-----------------------------

SUPPLY_CURRENT_NOTE
