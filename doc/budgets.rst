Run time and memory
===================

We measured each bench in a whole ``.ci/run`` from a fresh clone (``signoff run -j 6`` on 8 cores),
with ngspice on one thread, KLU and Gear integration, and bit 15 extracted. Time is that of one
ngspice run, and memory the peak resident size of one run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time of one run
     - Memory of one run
     - Budget
   * - array (1.3 us, 64 accesses, 1 ns maximum step)
     - 8 (tt at 1.8 V, every corner at 1.4 V, ff_hot and sf_hot at 1.95 V)
     - 22.6 to 27.6 min
     - 2.9 GB
     - 25 min and 3 GB, missed by three of the eight runs
   * - array_100mhz (0.65 us, 64 accesses at 100 MHz)
     - 2 (ss_cold and fs_cold at 1.8 V)
     - ARRAY100 min
     - 2.9 GB
     - 25 min and 3 GB
   * - access
     - 2
     - 3.7 to 3.9 min
     - 2.9 GB
     - 5 min, met
   * - boost (one column, five writes and every net of the column saved)
     - 10, and 10 more for the planted fault
     - 1.4 to 1.9 min
     - 1.0 GB
     - 5 min, met
   * - disturb (one column, 23 accesses)
     - 2
     - 5.1 and 6.0 min
     - 1.0 GB
     - 5 min, missed
   * - current (22 accesses, ASSIST high then low)
     - 1
     - CURRENT min
     - 2.9 GB
     - 5 min, met
   * - offset (on the column, SAE fired by the read timer)
     - 40 samples
     - 1.2 to 2.0 min a sample
     - 0.2 GB
     - 5 min a sample, met
   * - sequencer, decoder, restore
     - 5 each
     - sequencer 1.2 to 2.3 min, decoder 0.7 to 1.0 min, restore 1 s
     - under 1 GB
     - 5 min, met
   * - model (python3 -m model)
     - 6 (ss_cold and fs_cold at -40 and 85 C, ss_cold at 1.3 V), and 4 more for the planted fault
     - 0.9 to 6.4 min in the CI run
     - 1.5 GB
     - 10 min, met
   * - logic, reset (Icarus)
     - 1 each
     - under 2 s
     - 0.1 GB
     -
   * - flow (OpenROAD, sky130hd, two cores)
     - 1
     - 53 to 57 s
     - 0.6 GB
     -
   * - column configuration (DRC, LVS, extraction, column_boost at 10 points, planted LVS fault)
     - 1
     - 30 s for the whole configuration
     - under 0.5 GB
     -

The spec check took 42.9 min, the planted faults 1.4 min more, and the whole ``.ci/run``
44.8 min, against 60 min. Memory figures are from single runs of each bench while designing
(``/usr/bin/time``), not from the CI run.

The array runs set the floor: eight of them on six slots take two waves. A 1 ns maximum step in
the array bench gave the same counts and a read split within 3 mV of a 100 ps step at ss_cold
1.4 V, in 18 minutes against 21. Boost and disturb run on one column with the real periphery and
the other columns' gate and wire loads, which brought disturb from 9 minutes to 3.

Notes on the sign-off runs
--------------------------

- ``signoff run --only faults`` first runs the whole specification clean, array runs included,
  so a fault is checked most cheaply inside a whole run.
- Inner nodes of the drawn column are mapped from their schematic names only where the deck
  instantiates the column itself and names the node literally. The array bench, where the column
  sits inside the macro, probes bit 15's cells by their extracted names.
- signoff's table calls the macro rows "met on the schematic", although the run's netlist
  holds bit 15 as Magic's extraction (its cells.spice says so), because every other block of
  the macro is schematic.
- Every macro bench logs three warnings of a subcircuit defined twice, each with two equal
  copies: ``sky130_fd_sc_hd__inv_1`` and ``precharge`` appear twice in the cell netlist that
  signoff assembles (once for the bench or the read timer that uses them, once in their own
  place), and ``replica_cell``, which lives in the read timer's file, comes once from that
  netlist and once from the deck's own include of the periphery. The column's shared core is
  included once since the macro netlist was changed to do so.
