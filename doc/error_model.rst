Write error model
=================

The write error rate of the macro is far below what a transistor Monte Carlo run can reach, so it
comes from a model of the write margin, fitted to transistor runs at the corner of the run and
sampled around its most probable failure point. The model is the Python package ``model/``
(numpy only), run by ``python3 -m model`` as the ``model`` command bench of
``signoff/finassist.toml``. Every transient of one run goes through one ngspice process, fed
through a pipe, and every figure it prints is from the model except ``mpfp_error_mv``, which
compares the model with a transistor run.

Circuit
-------

Three simulations make up one run, all at the corner of the run and from the netlists that
signoff hands to the command:

#. The access timing. The sequencer, the row decoder and the read timer, with bit 15 extracted
   and the gate and wire loads of the other fifteen columns (``benches/column_harness.sp``), write
   a 1 and then a 0 into row 15 with assist (``benches/stimulus/model.sp``). The waveforms of
   WL15, PRE_B, WE, BOOST and DL15 over the second write, from 1 ns before its clock edge to the
   next rising edge, are kept as fractions of VDD.
#. The threshold sigmas. 400 diode-connected copies of each cell device size, at 100 nA per
   square, with the kit's mismatch switched on (``MC_MM_SWITCH=1`` after the header, fixed seed).
   The standard deviation of the gate voltage is the threshold sigma of that W and L.
#. The margin circuit. One cell written from 1 to 0 through the write driver (Cb, Cg and the
   clamp), with the precharge, the sense amplifier's input load, the extracted bitline wiring of
   the column and fifteen unselected cells that hold 1 on BL, the side that the kick attacks. The
   recorded waveforms drive it as PWL sources, reduced to the corners that keep them within 0.3%
   of VDD, scaled to the supply of the cell and write path.

The write margin is the largest rise of the write driver's ground (its ``vss`` port alone) for
which the cell ends the access with q below and qb above half the supply. It is found by
bisection to 1 mV, starting from a guess, and is negative for a cell that fails. A threshold shift
is set with ``alter`` on the device's ``delvto`` (the kit's mismatch acts on ``delvto`` alone), in
units of the device's sigma, and PMOS shifts are signed as ``delvto``, so a positive shift makes a
pull-up stronger.

Fit, search and sampling
------------------------

We fit the margin in the six threshold shifts (``xpg1``, ``xpd1``, ``xpu1`` on the written side,
``xpg2``, ``xpd2``, ``xpu2`` on the other) to

.. math::

   m(x) = c + \sum_i b_i x_i + \sum_i a_i x_i^2 + \sum_{(i,j)} c_{ij} x_i x_j

- The first design is the centre, both ends of every axis at 3 sigma and one corner at (3, 3)
  sigma for every pair, exactly the 28 coefficients of the full quadratic. A cross term is kept if
  it moves the margin by at least 3 mV at those corners. The run prints every tested coefficient
  and the kept pairs, and the later fits of the run use the kept pairs.
- The most probable failure point is found on the fit by the variable-radius search of the
  importance-sampling study of assist techniques (Section III.B): 4000 points uniform in a ball of
  5 sigma, widened by half until one fails, then balls around the closest failure, halved each
  time that they hold no closer one. The point is then moved onto the failure edge and polished
  by the Hasofer-Lind iteration. A run in which no failure lies within 40 sigma exits non-zero.
- The fit is refined with one transistor margin a sigma inwards along every axis around the
  point, and refitted with weights (1 + (d/2)^2)^-2 on the distance d from the point. Search and
  refit repeat until the point moves by less than 0.1 sigma, at most eight times, or the run exits
  non-zero.
- The transistors are then run at that final point, which no fit has seen, and the absolute
  difference of their margin from the model's is ``mpfp_error_mv``. The model's margin there is
  zero, so this is the transistor margin at the point, to the 1 mV of the bisection.
- The error rate is importance sampling with 200,000 points drawn from a unit normal centred on
  the point, weighted by phi(x)/phi(x - c), with its relative error.

The same flow with BOOST held low gives ``write_ber_unassisted``, and both distances are printed.
For the Monte Carlo check the model lowers the supply of the cell and write path, with the access
timing of the corner kept, until the distance to the failure edge along the assisted failure
direction is within 0.3 of 3.09 sigma (a rate of 1e-3). The edge is taken from a parabola through
the margins at 0, 3 and 6 sigma. It refits there and compares 1,000,000 plain Monte Carlo samples
of the fit (fixed seed) with importance sampling: ``mc_is_ratio``. The supply used is printed as
``mc_supply_v``.

Results
-------

RESULTS_TABLE

CPU
---

RUN_TIMES
