Run time and memory
===================

We measured each bench in a whole ``.ci/run`` from a fresh clone of commit 5e0e0f1 (``signoff run
-j 6`` on 8 cores, 2026-12-25),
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
     - 15.8 to 19.4 min
     - 2.9 GB
     - 25 min and 3 GB, met
   * - array_100mhz (0.65 us, 64 accesses at 100 MHz)
     - 2 (ss_cold and fs_cold at 1.8 V)
     - 17.7 and 17.9 min
     - 2.9 GB
     - 25 min and 3 GB, met
   * - access
     - 2
     - 2.4 and 2.7 min
     - 2.9 GB
     - 5 min, met
   * - boost (one column, five writes and every net of the column saved)
     - 10, and 10 more for the planted fault
     - 0.9 to 1.3 min
     - 1.0 GB
     - 5 min, met
   * - disturb (one column, 23 accesses)
     - 2
     - 3.4 and 3.6 min
     - 1.0 GB
     - 5 min, met
   * - current (22 accesses, ASSIST high then low)
     - 1
     - 7.3 min
     - 2.9 GB
     - 5 min, missed
   * - offset (on the column, SAE fired by the read timer)
     - 40 samples
     - 0.85 to 1.46 min a sample
     - 0.2 GB
     - 5 min a sample, met
   * - sequencer, decoder, restore
     - 5 each
     - sequencer 0.9 to 2.5 min, decoder 0.6 to 0.9 min, restore 1.1 to 1.2 min
     - under 1 GB
     - 5 min, met
   * - model (python3 -m model, both write directions)
     - 6 (ss_cold and fs_cold at -40 and 85 C, ss_cold at 1.3 V), and 4 more for the planted fault
     - 4.5 to 6.3 min (267 to 378 s) in the CI run of a3d4ad8, and 3.8 to 5.1 min with the planted fault
     - 1.2 GB (a sigma deck)
     - 10 min, met
   * - logic, reset (Icarus)
     - 1 each
     - under 2 s
     - 0.1 GB
     -
   * - flow (OpenROAD, sky130hd, two cores)
     - 1
     - 1.4 min
     - 0.6 GB
     -
   * - column configuration (DRC, LVS, extraction, column_boost at 10 points, planted LVS fault)
     - 1
     - 30 s for the whole configuration
     - under 0.5 GB
     -

The spec check took 54.3 min, the planted faults 10.3 min more, and the whole ``.ci/run``
65.1 min, which is over the 60 min budget by 5 min. Memory figures are from single runs of each
bench while designing (``/usr/bin/time``), not from the CI run; one array run at ss_cold, 1.4 V,
peaked at 2.88 GB.

A second fresh-clone ``.ci/run``, of commit bed607b (2026-12-25, on a machine just started, with no
other simulation running), which differs from 5e0e0f1 in documents only and gave the same row figures,
took 57.8 min: the spec check 47.7 min and the planted faults 9.7 min. Its runs were 10 to 15%
shorter than the same runs above: array 14.0 to 16.6 min, array_100mhz 16.0 and 16.1 min, current
6.3 min, model 4.7 to 7.0 min, offset 0.77 to 1.22 min a sample (times from each run folder's
files). We did not find the cause of the difference. The 2.2 min left under the budget is smaller
than the spread between the two runs, so the budget is not held with margin, and the pending list
keeps the CI time.

A third fresh-clone ``.ci/run``, of commit a3d4ad8 (2026-12-25), after the error model's repair
(both write directions, delvto sigmas, the unselected cells as one cell of m=15 devices), took
96.5 min: the spec check 86.2 min and the planted faults 9.0 min, with 516 CPU minutes in all.
Every figure that does not come from the model was the same as in the two runs above, and every
bench ran about 1.6 times slower than in them: array 23.0 to 28.9 min, array_100mhz 27.9 and
28.5 min, current 11.0 min, offset 1.6 to 3.0 min a sample, boost 1.6 to 2.0 min, disturb 5.8
and 6.1 min (times from each run folder's files). The error model's six runs took 4.5 to 6.3 min,
against 4.7 to 8.3 min before its repair, so the model is not what grew. The four array runs
of the project rows at 1.95 V and 100 MHz start after every locked row, so the last 35 minutes of
the spec check ran with four slots busy or fewer. The machine was the same kind (8 cores, AMD
EPYC with 8 MiB of L3 cache); we did not find why it ran slower, and the pending list keeps the
CI time with this run's figure.

A fourth fresh-clone ``.ci/run``, of commit 386db42 (2026-12-25), after the sixth supply current
attempt (the redrawn column, the isolated sense amplifier, the new read timer), took 85.1 min:
the spec check 76.9 min and the planted faults 7.1 min. It ended in failure, because the patch of
the planted fault kick_plate_wrong_tap no longer applied to the write driver whose MIM lines had
changed; every row but supply_current was met, and the other two macro faults and the column's
fault were caught. The patch was remade against the new write driver in the next commit, and the
fault was checked by running the model bench on a patched copy, where write_ber is missed at
three of its four points (see the design failure notes, Planted fault patch out of date). The CI run of e9792d8 at its
landing (the remade patch, the replica bitline's extracted wire and documents) passed in 87.9 min,
and a fresh-clone run of a79c0bb (2026-12-26, documents only since) passed in 84.6 min, with
the spec check 75.9 min and the planted faults 7.8 min.
The runs of 386db42 took,
from each run folder's files: array 22.3 to 28.7 min, array_100mhz 23.6 and 23.9 min, offset
1.7 to 2.4 min a sample (80 CPU minutes for 40 samples, against 45 before the isolation pair),
model 3.6 to 4.6 min, current 9.1 min, boost 1.4 to 1.9 min, disturb 4.5 and 5.0 min, sequencer
1.7 to 3.4 min, decoder 1.2 to 1.4 min, restore 1.3 to 1.4 min, about 430 CPU minutes in all for
the spec check.

The array runs set the floor: ten of them (eight at 50 MHz, two at 100 MHz) take 178 of the spec
check's 313 CPU minutes, and the spec check ran within 2 min of that total over six slots. The
planted faults run after it, one at a time, and the model fault's four runs (up to 6.5 min) set
their length. The run went over its budget when the 100 MHz array runs (36 CPU minutes), the read
timer in the offset bench and the saved nets of the boost bench came in. A 1 ns maximum step in
the array bench gave the same counts and a read split within 3 mV of a 100 ps step at ss_cold
1.4 V. Boost and disturb run on one column with the real periphery and the other columns' gate
and wire loads.

Where an array run's time goes, from the array deck at ss_cold, 1.4 V run alone with ngspice's
``rusage`` (2026-12-24):

- 11,579 time points, of which 2,661 (23%) were rejected, and 61,758 Newton iterations, 5.3 a
  time point, on 20,449 equations.
- 979 s of analysis, of which 755 s load the devices, 110 s factor the matrix and 26 s solve it.
- The same deck with the iteration limit of a time point (itl4) raised from 10 to 30 gave the
  same counts, so no time point reaches that limit and every rejection is the truncation-error
  test's. Only a looser tolerance would cut those, which moves the figures, so none was taken.
- Each transistor holds a model card of its own (the kit's FETs carry their .model lines inside
  the subcircuit, and ngspice keeps one copy of the matching bin per instance), about 0.78 MB
  each in a 200-transistor test deck. We think that the device loads therefore stream memory,
  so that array runs slow each other down: the same array run took 16.3 min in ``signoff sim``
  beside smaller runs, and 18.0 min in CI beside five other array runs. This was not tested
  further.

A 50 ps maximum step in the offset bench's bisection (against 10 ps) took 36 s against 59 s a
sample, but moved the offsets of four samples by 0.16 to 0.78 mV, each away from zero, so the
10 ps step stays.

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
