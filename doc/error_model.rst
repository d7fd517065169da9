Write error model
=================

The write error rate of the macro is far below what a transistor Monte Carlo run can reach, so it
comes from a model of the write margin, fitted to transistor runs at the corner of the run and
sampled around its most probable failure points. The model is the Python package ``model/``
(numpy only), run by ``python3 -m model`` as the ``model`` command bench of
``signoff/finassist.toml``. Every transient of one run goes through one ngspice process, fed
through a pipe, and every figure it prints is from the model except ``mpfp_error_mv`` and
``transistor_check_disagreements``, which compare it with transistor runs.

Circuit
-------

Three simulations make up one run, all at the corner of the run and from the netlists that
signoff hands to the command:

#. The access timing. The sequencer, the row decoder and the read timer, with bit 15 extracted
   and the gate and wire loads of the other fifteen columns (``benches/column_harness.sp``), write
   a 1 and then a 0 into row 15 with assist (``benches/stimulus/model.sp``). The waveforms of
   WL15, PRE_B, WE, BOOST and DL15 over the second write, from 1 ns before its clock edge to the
   next rising edge, are kept as fractions of VDD.
#. The threshold sigmas. The kit's mismatch acts on each device's ``delvto`` alone, and the model
   shifts ``delvto``, so each sigma is the spread of ``delvto`` itself. Eight decks of 500 copies
   of each cell device size, with the kit's mismatch switched on (``MC_MM_SWITCH=1`` after the
   header) and the model's own seeds 101 to 108, print every copy's ``delvto``. A ninth deck with
   mismatch off gives the nominal, which is subtracted. The header's own seed is removed from
   these decks, because ngspice keeps the first seed that it reads, so the sigmas are the same at
   every corner and for any header seed. The sigma of 4000 copies carries a standard error of
   1.1%.
#. The margin circuit. One cell written through the write driver (Cb, Cg and the clamp), with the
   precharge, the sense amplifier's input load, the extracted bitline wiring of the column and
   fifteen unselected cells that hold the value that the kick attacks. The recorded waveforms
   drive it as PWL sources, reduced to the corners that keep them within 1% of VDD, scaled to the
   supply of the cell and write path. Both write directions run in the same deck, chosen by a
   parameter. The write of 0 starts from a cell holding 1 and kicks BL. The write of 1 starts from
   a cell holding 0, kicks BLB and takes DL as the mirror image of the recorded fall, so the other
   side's devices take the failing roles and the column's own BLB wiring is loaded. The fifteen
   unselected cells are nominal and alike, so they are one bitcell whose kit devices carry m=15.
   Eight margins in both directions came out the same as with fifteen separate cells, and moved
   by 10 to 23 mV with m=1, so ngspice honours the multiplier. The deck also sets device bypass,
   which moved none of those margins by more than the 1 mV of the bisection.

The write margin is the largest rise of the write driver's ground (its ``vss`` port alone) for
which the cell ends the access holding the written value (the written node below, the other above
half the supply). It is found by bisection, starting from a guess, and is negative for a cell that
fails. The ground stops where the kicked bitline would pass -0.40 V, the deep end of the kick
window. Below that the drain junctions forward-bias and the write driver's logic sees its 0 V
input as partly high, so the deck would no longer be the macro's circuit. The floor is found once
for each supply, mode and direction on the nominal cell, by secant steps on the bitline's minimum.
A point whose write still fails at the floor has no margin: a design point is then moved halfway
towards the origin, at most twice, and otherwise left out of the fit.

A threshold shift is set with ``alter`` on the device's ``delvto``, in units of the device's sigma.
PMOS shifts are signed as ``delvto``, so a positive shift makes a pull-up stronger.

Fit and search
--------------

Each write direction has its own surface. We fit the margin in the six threshold shifts
(``xpg1``, ``xpd1``, ``xpu1`` on the BL side, ``xpg2``, ``xpd2``, ``xpu2`` on the BLB side) to

.. math::

   m(x) = c + \sum_i b_i x_i + \sum_i a_i x_i^2 + \sum_{(i,j)} c_{ij} x_i x_j

- The first surface of a run (the assisted write of 0) starts from the centre, both ends of every
  axis at 3 sigma and one corner at (3, 3) sigma for every pair, exactly the 28 coefficients of
  the full quadratic, each margin to 1 mV. A cross term is kept if it moves the margin by at least
  3 mV at those corners. The run prints every tested coefficient and the kept pairs. Every pair is
  tested, because a device that barely moves the margin alone can still move it through another
  (at ss_cold, -40 C the BLB-side pass gate has little slope of its own and a kept cross term with
  the BL-side pass gate).
- Every later surface starts from an earlier one: the write of 1 from the mirror image of the
  write of 0 (the cell's sides exchanged), the unassisted writes from the assisted ones, and the
  reduced supply from the 1.4 V surface. Only the centre, both ends of the axes that carry at least
  a tenth of the earlier failure point's largest shift, and the kept corners between them are
  measured, to 2 mV. The earlier surface's slope is scaled to those ends by least squares and lends
  its margins to the other design points at a tenth of the weight, so they only shape the fit
  where no measured point does.
- The failure points are found on the fit by the variable-radius search of the importance-sampling
  study of assist techniques (Section III.B), started from several directions. Uniform samples in
  a ball of 5 sigma, widened by half until some fail, and one ball wider, are grouped by direction
  within 45 degrees. From the nearest failing sample of each group, balls around the closest
  failure are halved each time that they hold no closer one, and the point is moved onto the
  failure edge and polished by the Hasofer-Lind iteration. Every local point within 1 sigma of the
  nearest is kept. A run in which no failure lies within 40 sigma exits non-zero.
- The fit is refined with one transistor margin a sigma inwards from each kept point along every
  axis on which the fitted margin moves by at least a tenth of its steepest slope, and refitted
  with weights (1 + (d/2)^2)^-2 on the distance d from the nearest kept point. Search and refit
  repeat until the nearest point moves by less than 0.1 sigma, or, from the second refit on, its
  distance changes by less than 0.05 sigma, at most twelve times, or the run exits non-zero. The
  second rule ends a search that slides along a flat valley of the failure edge where two
  mechanisms are about equally likely, and where the distance that sets the rate no longer moves.
  At 9 sigma, 0.05 sigma of distance is a factor of 1.6 in the rate.
- The transistors are then run at the nearest final point, which no fit has seen, and the
  absolute difference of their margin (to 1 mV) from the model's is ``mpfp_error_mv``, the larger
  of the two assisted directions.

Sampling
--------

Each direction's error rate is importance sampling with 200,000 points drawn from an equal
mixture of unit normals centred on its kept failure points, each failing point weighted by
phi(x) over the mixture's density. ``write_ber`` is the sum of the two directions' rates, and
``write_ber_unassisted`` the same with BOOST held low. Each direction's distance is printed
(``failure_distance_write0_sigma`` and ``failure_distance_write1_sigma``), and
``failure_distance_sigma`` is the nearer.

The sigmas' sampling error is carried into an interval. The fitted surface is sampled again with
every sigma at the ends of its 95% interval (1 plus or minus 1.96 times the standard error), which
scales every failure point by the inverse factor. Larger sigmas bring the point nearer and raise
the rate. The run prints ``write_ber_low`` and ``write_ber_high``, and
``failure_distance_sigma_near`` and ``_far``, for the assisted and the unassisted rate. Taking
every sigma at the same end is the conservative choice, because the three device sizes are drawn
independently.

Checks
------

Three checks compare what the model does with something that it does not assume:

- **Plain Monte Carlo near 1e-3 (mc_is_agreement).** The model lowers the supply of the cell and
  write path, with the access timing of the corner kept, until the transistor margin at 3.09 sigma
  (a rate of 1e-3) along the nearer direction's failure point is within 4 mV of zero, about
  0.3 sigma. The supply first steps 0.2 V down and then takes secant steps on that margin, which
  is smooth in the supply. A supply at which the write fails beyond the knob is taken as too low.
  The model refits there, starting from the 1.4 V surface, and compares 1,000,000 plain Monte
  Carlo samples of the fit (fixed seed) with importance sampling: ``mc_is_ratio``, at
  ``mc_supply_v``. This tests the weights near 3 sigma on another surface.
- **Scaled sigmas on the 1.4 V surfaces.** Every sigma is multiplied by ``scaled_sigma_factor``,
  chosen so that the nearer assisted failure point lies 2.5 sigma out. On both fitted 1.4 V
  surfaces in those units, 1,000,000 plain Monte Carlo samples each are compared with the
  several-start search and mixture importance sampling run afresh: ``scaled_mc_is_ratio``. This
  tests the search and the sampling on the surfaces that give ``write_ber``, including failure
  regions that the search could miss.
- **Importance samples as transistors.** Ten points of each assisted direction are drawn as
  importance sampling draws them (a unit normal around a kept failure point) and simulated as
  transistors at the nominal ground. ``transistor_check_disagreements`` counts those whose pass or
  fail differs from the model's, out of ``transistor_check_samples``. Each disagreement is printed
  with the model's margin there. The points lie near the failure edge, so this tests the fit where
  the rate comes from.

The two added checks are printed and are not rows of the specification.

Results
-------

The figures below are from ``signoff sim signoff/finassist.toml model`` at each point, with seven
model runs at once on the 8-core machine, at commit 2729be3 (2026-12-25). Every seed is fixed,
so the figures repeat exactly, and the fresh-clone CI run of a3d4ad8 gave the same. Those runs
are of the write path before the column was redrawn and Cb and Cg re-centred. The fresh-clone CI
run of 386db42, on the redrawn column, gives the figures that the README lists (nearest failure
point 9.09 sigma at fs_cold, 85 C, against 8.96 sigma here), and the tables below were not
remade from it. The
error rates are the model's, summed over both write directions, and each bracket is the interval
over the threshold sigmas' sampling error. The distance is that of the nearer direction.

.. list-table::
   :header-rows: 1

   * - Point
     - write_ber (interval)
     - Distance, write of 0 and of 1 (sigma)
     - write_ber_unassisted (distance)
     - mpfp_error_mv
     - Monte Carlo check: supply, plain, IS, ratio
     - Scaled check ratio, transistor disagreements
   * - ss_cold, -40 C
     - 1.4e-43 (1.9e-45 to 8.2e-42)
     - 13.78, 13.84 (13.48 to 14.09)
     - 1.0e-12 (7.02)
     - 2.5
     - 1.046 V, 4.71e-3, 4.75e-3, 0.990
     - 0.991, 0 of 20
   * - ss_cold, 85 C
     - 4.1e-31 (1.9e-32 to 7.1e-30)
     - 11.56, 11.66 (11.31 to 11.82)
     - 1.5e-10 (6.36)
     - 2.5
     - 0.963 V, 2.34e-3, 2.41e-3, 0.970
     - 0.989, 0 of 20
   * - fs_cold, -40 C
     - 2.5e-24 (2.4e-25 to 2.3e-23)
     - 10.16, 10.19 (9.94 to 10.39)
     - 7.8e-7 (4.93)
     - 3.5
     - 1.017 V, 9.01e-4, 9.25e-4, 0.974
     - 1.006, 0 of 20
   * - fs_cold, 85 C
     - 2.1e-19 (3.3e-20 to 1.2e-18)
     - 8.96, 9.02 (8.77 to 9.16)
     - 2.3e-5 (4.20)
     - 0.5
     - 0.987 V, 2.59e-3, 2.61e-3, 0.991
     - 1.004, 1 of 20 (model margin -1.1 mV)
   * - ss_cold, -40 C, 1.3 V (stretch)
     - 2.5e-35 (8.0e-37 to 6.7e-34)
     - 12.33, 12.56 (12.06 to 12.60)
     - 1.1e-9 (6.09)
     - 1.5
     - 1.014 V, 9.50e-4, 9.78e-4, 0.972
     - 0.982, 1 of 20 (model margin -0.6 mV)
   * - ss_cold, 85 C, 1.3 V (stretch)
     - 2.8e-26 (2.1e-27 to 3.1e-25)
     - 10.56, 10.66 (10.34 to 10.80)
     - 4.3e-8 (5.46)
     - 5.5
     - 0.941 V, 6.51e-4, 6.91e-4, 0.942
     - 0.995, 2 of 20 (model margins +16.6 and -7.3 mV)

- Every assisted rate is below 1e-9 by many decades, at both ends of the sigma interval. fs_cold
  at 85 C is the hardest point, 8.96 sigma out. The two write directions lie within 0.25 sigma
  of each other everywhere, so summing them raises the rate by a factor of 1.1 to 2.1 over the
  nearer direction alone.
- The assist gains 4.8 to 6.8 sigma of failure distance at 1.4 V. Without assist the rate is over
  1e-9 at fs_cold, and below it at ss_cold (the stretch row write_ber_no_assist, 1.5e-10 at
  85 C, with 3.6e-10 at the far end of the interval).
- Against the earlier single-direction model with gate-voltage sigmas (commit 5e0e0f1), every
  distance moved out, by 0.25 to 0.41 sigma. The review of that model expected them to move in,
  from a pass-gate sigma of 52.9 mV, but the gate-voltage sigma depends on the corner, and at
  fs_cold, 85 C it was 58.0 mV against the 55.9 mV of ``delvto`` now used.
- At the failure point the written side's pass gate carries most of the shift (at fs_cold,
  85 C, write of 0: +7.9 sigma, +441 mV, with the other pass gate at +3.6 sigma and the written
  side's pull-up at +1.5 sigma; at ss_cold, -40 C: +13.2 sigma, +737 mV).
- The scaled-sigma check agrees within 2% at every point. The transistor check disagrees on
  at most one of twenty samples at the four sign-off points, each time where the model's margin
  is within 1.1 mV of zero. At ss_cold, 85 C, 1.3 V two samples disagree, one where the model
  says +16.6 mV, so the fit there is off by more than its final check (5.5 mV) shows about a sigma
  from the failure point. That point is a stretch row, 10.6 sigma out.

The error rate against supply (``make ber-curve``, fs_cold, -40 C, access timing of 1.4 V, the
cell and write path on the lowered supply, both directions summed) is plotted in
doc/write_error_rate.png:

============  =========================  ==========================
Supply (V)    Assisted (distance)        Unassisted (distance)
============  =========================  ==========================
1.0           1.2e-1 (1.41)              4.4e-1 (0.78)
1.1           7.9e-8 (5.32)              5.7e-2 (1.86)
1.2           2.2e-12 (7.03)             2.9e-3 (2.92)
1.3           3.7e-18 (8.65)             6.3e-5 (3.94)
1.4           5.6e-24 (10.04)            5.6e-7 (4.93)
============  =========================  ==========================

The curve run and the sign-off run at 1.4 V differ (10.04 against 10.16 sigma) because the
curve's surfaces at 1.4 V start from those at 1.3 V, and its cross terms are tested at 1.0 V.

Without assist at a raised supply (``make assist-range``, the ``assist_range`` bench of
sweeps/plots.toml, which runs ``python3 -m model --unassisted``: both unassisted directions, the
first from a full design of its own), at the corner's access timing of that supply:

================  ==============================  ==============================
Point             1.6 V (distance, interval)      1.7 V (distance, interval)
================  ==============================  ==============================
ss_cold, -40 C    3.1e-19 (8.91, to 1.7e-18)      not run
ss_cold, 85 C     1.0e-14 (7.70, to 3.7e-14)      2.0e-17 (8.46, to 9.1e-17)
fs_cold, -40 C    1.1e-11 (6.78, to 3.1e-11)      not run
fs_cold, 85 C     9.2e-9 (5.73, to 1.9e-8)        2.4e-10 (6.32, to 5.8e-10)
================  ==============================  ==============================

The whole model at fs_cold, 85 C and 1.6 V, whose unassisted surfaces start from the assisted
ones, gave 6.9e-9 (5.73 sigma). At ss_cold, -40 C and 1.6 V the whole model stopped: the
assisted write of 1 lies near 15 sigma out, and its failure point still moved by 9 sigma after
twelve refits, so that run has no assisted figure. The datasheet takes from this table the
supply above which ASSIST low is recommended.

Assumptions
-----------

The failure points lie 9 to 14 sigma out at 1.4 V, where the written side's pass gate carries a
shift of 0.44 to 0.74 V, far outside the range over which the kit's mismatch was fitted. Every
rate in this note is therefore an extrapolation of the kit's Gaussian mismatch on ``delvto``, and
so is its interval, which covers only the sampling error of the sigmas. The datasheet gives the
assisted rate as below the limit, with the failure distance in sigma and its interval. The rates
cover both write directions of one cell, with the fifteen unselected cells of its column holding
the attacked value. They assume that the six devices of the cell vary independently and only in
``delvto``, that the periphery is nominal, and that the access timing is the corner's nominal
timing.

CPU
---

One model run took 268 to 325 s at the six sign-off points, with seven model runs at once on the
8-core machine (615 to 833 transients, 115 to 152 margins), against the 10 minutes allowed on
one core. The access timing takes about 40 s, the nine sigma decks 65 to 75 s under that load
(about 35 s alone), and a margin transient about 0.2 s. One process peaks at 1.2 GB, in a sigma
deck of 1500 copies. The curve (twenty flows) took 11 minutes. The first cut of this model took
741 s alone at one point (Design failures, Error model: both directions over the CPU budget).
