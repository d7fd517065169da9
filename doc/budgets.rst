Run time and memory
===================

We measured each bench in a whole ``make test`` run from a fresh clone (``signoff run -j 6`` on 8
cores), with ngspice on one thread, KLU and Gear integration. Wall time is that of one ngspice run,
taken from the run's files, and memory is the peak resident size of one run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time of one run
     - Memory of one run
     - Budget
   * - array (1.3 us, 64 accesses)
     - 8 (tt at 1.8 V, every corner at 1.4 V, ff_hot and sf_hot at 1.95 V)
     - 18 to 21.4 min
     - 2.8 GB
     - 25 min and 3 GB, met
   * - access
     - 2
     - 2.5 min
     - 2.8 GB
     - 5 min, met
   * - boost
     - 10
     - 1.6 to 1.9 min
     - 2.8 GB
     - 5 min, met
   * - disturb (23 accesses)
     - 2
     - 8.8 to 9.1 min
     - 2.8 GB
     - 5 min, missed
   * - current
     - 1
     - 4.5 min
     - 2.8 GB
     - 5 min, met
   * - offset
     - 40 samples
     - 7 s
     - 0.11 GB
     - 5 min, met
   * - planted fault (boost at every corner)
     - 10
     - 3.4 min for all
     - 2.8 GB
     -

The spec check took 45.5 min and the whole ``.ci/run`` 49 min, against 60 min. The macro holds
about 3,300 transistors and takes about 17 ms a Newton iteration with KLU, against 35 ms with the
default solver. A 72 ns boost run took 105 s with KLU and 196 s without it.

The disturb bench fills fifteen rows before its eight boosted writes, at 10 ns an access, and so
misses its 5 minute budget. Filling the rows from a shorter bench of one column with the real
decoder and sequencer is the next step.
