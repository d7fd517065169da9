Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Each finding below was checked against the kit's files, and the
plan was changed without easing any limit. A second reading of the plan added cases 11 to 14.
The status column names the run that covers a finding, or says that the run is still to come.
Every run named here has the sequencer as kit cells. Runs made before the column was drawn are
schematic, and the later ones simulate bit 15 extracted, as each status says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 1
     - Supply current near 0.55 mA with a clock at four times the access rate and full-swing
       reads.
     - Blocks supply_current
     - CLK is the access clock, short intervals come from kit delay cells, D is registered
       through a clock gate on writes only, and the read wordline closes one delay cell after
       SAE.
     - ``current`` bench at tt with one supply source per block. Run: 0.370 mA against 0.3 mA with bit 15 extracted (sequencer 0.111, decoder and read timer 0.080, columns 0.178) after the sixth attempt, not met and pending, out of reach for this architecture (first cut on the schematic: 0.3036 mA). The causes are in the design failure notes.
   * - 2
     - Posedge-to-negedge transfers and weak output drive of the sequencer overlap PRE_B and
       WE at ss_cold.
     - Blocks flow_setup_slack, risks patterns_1v4
     - One access clock, each output one gate on registered or delayed-clock inputs, and a
       kit buffer sized for each control net.
     - ``sequencer`` bench at every corner (edge order counted), project rows sequencer_order, _pulses, _glitches and _data. Run: no misordered, missing or glitching edge at any corner. In the schematic each control net is one node with a load for each column, so the far column sees the same edge as the near one. At ss_cold PRE_B falls 0.50 ns after WE falls, so the two never overlap. With the drawn column's wiring the edges at ss_cold are 0.32 ns on PRE_B, 0.69 ns on WE and 0.53 ns on BOOST, over the plan's 0.3 ns (design failure note Control edges slow with the extracted wiring). The OpenROAD flow
       is built: flow_route 0 violations, setup slack 0.119 ns and hold slack 0.164 ns, met (fresh-clone CI run of bed607b).
   * - 3
     - A kick that follows VDD times one MIM cannot hold the boost window over the cap
       corners.
     - Blocks boost_window
     - The kick ratio is set MIM against MIM (Cb against Cg on NBL), ratio near 0.17.
     - ``boost`` bench at every corner at 1.4 and 1.95 V. Run, met with bit 15 extracted and Cg re-centred: -0.199 V (ss_cold, 1.4 V) to -0.346 V (ff_hot, 1.95 V), 49 and 54 mV inside the window.
   * - 4
     - Skew corners reversed, so neither the hardest write nor the weakest hold was run.
     - Degrades margin
     - The corners are tt, ss_cold, ff_hot, fs_cold (hardest write) and sf_hot (weakest hold).
     - ``make tables`` (tables/isat.csv) at 1.8 V and 27 C: sf gives 1.16 times the tt NMOS
       current and 0.76 times the PMOS, fs gives 0.85 and 1.25. Run once, confirmed.
   * - 5
     - A write margin taken at the wordline fall has no slope for the error model.
     - Blocks write_ber, mpfp_agreement, mc_is_agreement
     - The margin is the largest rise of the write driver's ground for which the cell still
       holds the written value at the end of the access, found by bisection.
     - ``model`` bench at ss_cold and fs_cold, -40 and 85 C (doc/error_model.rst). Run, met:
       write_ber, mpfp_agreement (0.5 to 3.5 mV) and mc_is_agreement (0.970 to 0.991), both
       write directions.
   * - 6
     - Outputs unknown after reset, and an unregistered ASSIST can release a kick under an open
       wordline.
     - Blocks sequencer_reset
     - Every output register resets to its idle value, and ASSIST is registered with the
       address.
     - ``reset`` (Icarus, no unknown output over twelve release points) and ``logic`` (the
       testbench moves ASSIST through every point of an access). Run, met: 0 unknown outputs
       and 0 failed checks.
   * - 7
     - Array runs near signoff's 30 minute time-out, and CI over its time.
     - Degrades margin
     - The array bench sets minutes = 60, faults aim at short rows, CI uses ``-j 6``.
     - Timed runs in the run time notes. Run: every array run took 15 to 21.2 min at a 1 ns maximum step, the disturb bench 3.3 min on one column, and the whole CI run 45 min.
   * - 8
     - The offset budget left out the latch devices.
     - Risks sense_offset
     - The budget covers the input pair, latch and reset devices, with 9.5 mV as the aim.
     - ``offset`` at 40 samples at tt. Run, met: on the schematic sense amplifier alone, sigma
       9.35 mV about -0.61 mV (``offset_latch``, input pair mismatch removed: 6.40 mV); on the
       extracted column, sigma 6.12 mV about -1.65 mV.
   * - 9
     - The access bench could read a metastable latch, and the drawn column was the fastest.
     - Minor
     - A word and its inverse are written to rows 0 and 15 and both are read, so every Q
       toggles. Bit 15 is the drawn column.
     - ``access`` bench at ss_cold, -40 and 85 C, printing each bit's time. Run, met: 1.96 ns at -40 C and 1.66 ns at 85 C with bit 15 extracted, the slowest bit (1.18 and 1.13 ns on the schematic).
   * - 10
     - A floating high bitline is read down by a slow cell before the kick.
     - Blocks write_ber
     - The write driver holds the non-written bitline at VDD with a PMOS while WE is on, and
       the clamp opens before the kick edge.
     - ``boost`` bench at every corner, and the ``model`` bench, which prints the failure
       point's distance with and without assist. Run: 8.7 to 13.3 sigma with assist against
       4.1 to 7.0 sigma without, at 1.4 V.
   * - 11
     - The address and WLEN change on the same clock edge, so the previously decoded row can
       pulse during a write.
     - Blocks patterns_1v4
     - WLEN rises one delay cell after the clock, when AL, PRE_B and WE have settled. A
       scratch decoder run at ss_cold with both edges together opened 8 wrong rows, and none
       with the address 0.6 ns ahead.
     - ``array`` bench counts wordline pulses beyond the four that each row's accesses open
       (project row wordline_pulses). Run, met: no extra pulse at any corner at 1.4 V.
   * - 12
     - The macro is never written and read at 1.95 V.
     - Degrades margin
     - A project row runs the array bench at ff_hot and sf_hot at their own 1.95 V.
     - Project row patterns_1v95. Run, met: 0 bit errors at ff_hot and sf_hot.
   * - 13
     - The model agreement is checked at a point the model was refitted to, not at its final
       failure point.
     - Blocks mpfp_agreement
     - The search and refit repeat until the failure point stops moving, and the transistors
       are then run at that final point, which is left out of the fit.
     - ``model`` bench. Run, met: mpfp_agreement 0.5 to 1.5 mV at the final point, which the
       fit did not hold.
   * - 14
     - One minimum over both writes hides a shallow kick on one bitline.
     - Blocks boost_window
     - The bench measures each write's driven bitline alone and prints the value farther from
       the window's centre (-0.275 V).
     - benches/boost_worst.py, with tests of unequal values in both orders and of a missing
       or garbled input. Run in every ``boost`` run.

Review of the first cut
-----------------------

The first cut, with every block as schematic transistors and the sequencer as kit cells, was
reviewed by reading its netlists, decks and sign-off report and by transistor runs of the macro
that saved the waveforms of bit 15. Cases 15 to 21 come from that review, and case 22, on the
error model, waits for the model. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 15
     - The read is timed five to ten times slower than the cell, so every read swings a
       bitline fully (split at SAE 1.69 V at tt, 0.95 V at ss_cold 1.4 V).
     - Blocks supply_current
     - SAE is timed by a replica bitline that twelve replica cells discharge, on a replica row
       that is half of a real row, and the same signal (KILL) pulls the addressed row's NOR
       output low, so the read wordline ends at the row driver.
     - ``array`` bench prints the split at each SAE rise (project rows read_split and
       read_split_1v95), ``decoder`` bench the kill to wordline-off delay. Run: the wordline is
       open 0.23 ns at tt and 0.54 ns at ss_cold, but the split at SAE is still about 0.75 V at
       ss_cold 1.4 V. Met: the least split is 588 mV (fs_cold, 1.4 V). supply_current is not met
       (design failure notes).
   * - 16
     - Re-centring the kick by a larger Cb would cost 9 to 14 uA of write current.
     - Risks supply_current
     - The ratio was raised by reducing Cg (60 fF to 15 fF), and Cb stays at 19 fF.
     - ``boost`` bench at every corner and both supplies, bit 15 extracted. Run: supply_current 0.380 mA, not met.
   * - 17
     - The kick held only 16 mV at its shallow end on the schematic, and extraction adds
       capacitance to the bitline and NBL.
     - Risks boost_window
     - Cg was sized on the extracted column for equal margins at both ends.
     - ``boost`` bench, bit 15 extracted. Run, met: -0.199 V at ss_cold 1.4 V and -0.346 V
       at ff_hot 1.95 V, 49 and 54 mV inside the window.
   * - 18
     - The offset bench fed the sense amplifier through 10 kOhm, which hid part of the kickback
       and any difference between BL and BLB.
     - Risks sense_offset
     - The offset is measured on the column itself, with every cell written first, the split set
       through transmission gates of kit devices that open 0.5 ns before SAE, and the bitlines
       floating through the decision.
     - ``offset`` bench on the extracted column at tt, 40 samples. Run, met: sigma 6.1 mV about a
       mean of -1.65 mV, after the sense amplifier was redrawn in mirror-image halves (first
       drawing: sigma 10.1 mV about -9.5 mV).
   * - 19
     - CI over its budget: eight array runs on six slots, and disturb at 9 minutes.
     - Degrades margin
     - Boost and disturb run on one column with the real periphery and the other fifteen
       columns' gate and wire loads. The read split is measured inside the array bench.
     - Run: boost 45 s and disturb 3 min, each 1.0 GB, against 1.8 and 9 min and 2.8 GB on the
       whole macro. Timed CI run in the run time notes.
   * - 20
     - Stimulus edges lost after 1 us: PWL times written with four significant digits.
     - Minor
     - Times are written at 1 ps resolution.
     - tests/test_make_stimulus.py checks that every generated source is strictly increasing,
       that late edges keep their width and that a garbled time fails. Run in every CI run.
   * - 21
     - The decoder, sequencer and restore benches ran outside sign-off, so their checks were made
       at two corners once.
     - Degrades margin
     - Each becomes a project row at every corner.
     - Project rows precharge_restore, sequencer_order, sequencer_pulses,
       sequencer_glitches, sequencer_data, decoder_rows and decoder_pulses. Run, met at every
       corner, and at the crossings in doc/crossings.rst.
   * - 22
     - The write failure point lies far out at 1.4 V. At fs_cold 1.4 V bit 15 still wrote a 0
       without assist with its pass gate and pull-up both shifted 0.35 V against the write, so
       the supply where the error rate is near 1e-3 lies below the range where the sequencer
       and decoder are known to run.
     - Risks mc_is_agreement
     - The model's cell, write driver, precharge and bitline run on a supply of their own, with
       the access timing of the corner recorded at the corner's supply. The run prints the supply
       of the Monte Carlo check and the failure-point distance with and without assist.
     - ``model`` bench at ss_cold and fs_cold, -40 and 85 C (doc/error_model.rst). Run, met: the Monte Carlo
       check ran at 0.96 to 1.05 V with mc_is_ratio 0.970 to 0.991, and the failure point lies
       9.0 to 13.8 sigma out with assist and 4.2 to 7.0 sigma without, at 1.4 V.

Review of the built macro
-------------------------

Once every part of the specification was built, the macro was reviewed again by reading its
netlists, layout, benches, error model and datasheet and by runs of decks the project does not
hold. Cases 23 to 26 and the smaller points that follow come from the circuits and benches, and
cases 27 to 30, on the error model, from the same review. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 23
     - During a kick at 1.95 V the selected pass gates, the bitline PMOS and the sense
       amplifier's input quad see about 2.3 V, above the 1.95 V to which the kit documents its
       1.8 V devices, and the datasheet did not say so.
     - Degrades margin (reliability not evaluated)
     - The boost bench prints the largest gate-source, gate-drain and forward body-source
       voltage over the column's devices, for assisted and unassisted writes, and the datasheet
       gives them.
     - ``boost`` at every corner at 1.4 and 1.95 V, printed, no row. Run: assisted up to
       2.38 V gate-source (the write pull-down with its source on NBL) and 0.45 V forward
       body-source (the NBL clamp) at 1.95 V; unassisted up to 2.05 V, because the extracted
       column couples WE into the write driver's inverted data node.
   * - 24
     - DIN and Q are drawn as full-pitch tracks, so two columns side by side short them.
     - Blocks the macro's layout
     - DIN and Q end inside the column and leave on their own vertical tracks.
     - Not built yet: it belongs to the drawing of the whole macro, which the specification does
       not ask for (one column is drawn, and it stands alone), so it has no pending row.
   * - 25
     - SAE fired only if the replica tripped before WLEN fell, because the replica row was
       gated by WLEN; nothing held the 1.0 to 1.3 ns margin.
     - Minor, risks patterns_1v4
     - The replica row is held on by RDEN until CLK falls, and the replica bitline itself ends
       the read at the wordline enable.
     - Project row sae_pulses (``array`` at every corner at 1.4 V), and ``read_timing`` printing
       the time from the replica's trip to the fall of WLEN: 0.51 ns (ff_hot) to 1.42 ns
       (fs_cold), run once at every corner.
   * - 26
     - 100 MHz at 1.8 V was claimed from a current bench that did not check data, and the
       restore figure came from an ideal -0.40 V source and an ideal bitline.
     - Risks a datasheet figure
     - The current bench checks every read. The array pattern runs at 100 MHz and 1.8 V at
       ss_cold and fs_cold. The restore bench runs on the extracted column, kicked by its own
       write driver, with the real sequencer on PRE_B and the other columns' loads.
     - Project rows current_reads, patterns_100mhz and precharge_restore (``restore`` at every
       corner).
   * - 27
     - The threshold sigmas were the spread of a diode-connected device's gate voltage, which
       DIBL shrinks, applied as shifts of ``delvto``, and 400 copies carry 3.5% of sampling
       error. The pass gate's sigma was 5% below the kit's 55.4 mV at some corners.
     - Degrades write_ber
     - Each copy's ``delvto`` is read back less the nominal, over 4000 copies of each size with the
       model's own seeds, and the sampling error is carried into an interval on every distance
       and rate.
     - tests/test_model_sigma.py holds the 0.42/0.15 NMOS and PMOS to the kit's expression within
       2%; the ``model`` bench prints each sigma and the intervals. Run, met: 55.88, 24.11 and
       23.45 mV for the pass gate, pull-down and pull-up (kit 55.45, 24.33, 23.33 mV), 1.1%
       standard error, and the fs_cold, 85 C distance 8.96 sigma within 8.77 to 9.16.
   * - 28
     - Only the write of 0 into a cell holding 1 was simulated, and the search followed one point
       at a time, so it could settle on the farther of two failure regions.
     - Degrades write_ber
     - Both write directions are fitted and searched as their own surfaces and their rates summed.
       The search starts from several directions, keeps every local point within 1 sigma of the
       nearest, and importance sampling draws from a mixture centred on all of them.
     - Two-region tests in tests/test_model.py (a 7.5 and 8.5 sigma pair of lobes, and two
       half-spaces at 6.0 and 6.3 sigma that the earlier single-start search and its single
       centre missed by 16%); each direction's distance printed. Run, met: the two directions
       lie within 0.25 sigma of each other at every point, and their sum is 1.1 to 2.1 times the
       nearer one's rate.
   * - 29
     - The Monte Carlo check compared plain and importance sampling on one refitted surface near
       3 sigma, which cannot fail on a wrong model at 1.4 V, and at the reduced supply the
       bisection drove the write driver's ground to -1.5 V, outside the circuit that the macro
       is.
     - Degrades mc_is_agreement
     - The ground stops where the kicked bitline reaches -0.40 V, and points beyond it stay out of
       the fit. Two printed checks are added: plain Monte Carlo against importance sampling on
       the 1.4 V surfaces with the sigmas scaled up until failures are common, and twenty
       importance samples simulated as transistors against the model's pass or fail.
     - ``model`` bench, every run, printed. Run: the scaled check agrees within 2% (0.982 to
       1.006) at all six points. The transistor check disagrees on 0 or 1 of 20 samples at the
       four sign-off points, and on 2 of 20 at the ss_cold, 85 C, 1.3 V stretch point, where one
       sample lies 16.6 mV inside the model's pass region (doc/error_model.rst). The ground
       stopped at about -0.24 V at fs_cold, 85 C with assist.
   * - 30
     - The datasheet and README quoted rates down to 1e-41 as plain figures, from failure points
       9 to 13 sigma out, where the pass gate's shift is far outside the range over which the
       kit's mismatch was fitted, for one write direction.
     - Honesty of figures
     - The datasheet and README give write_ber as below 1e-9 with the failure distance in sigma and
       its interval, say that it extrapolates the kit's Gaussian mismatch and covers both write
       directions, and leave the exact rates to doc/error_model.rst with their assumptions.
     - Datasheet and README read against the model runs of the CI run. Done.

Smaller points of the same review:

- The BOOST release was checked only at the sequencer's pins. The ``boost`` bench now prints the
  time from WL15 falling below 10% of VDD at bit 15 to the kick plate's rise, held by the project
  row boost_release (at least 0.1 ns, every corner at 1.4 and 1.95 V). Run: 0.55 to 1.49 ns.
- DL and WE left the same clock edge. WE now rises from a delayed copy of the write clock, so DIN
  settles at bit 15 first, held by the project row data_before_write_enable (at least 0 ns).
  Run: 0.069 to 0.214 ns ahead. The current it saves is smaller than the delay cell's own.
- Cg's plate and the kick risers lie over BL only (about 0.8 fF between BL and BLB). Not built
  yet: it belongs to the redrawn column, with the drawing of the whole macro, and has no pending
  row, as no row of the specification is missed by it.
- The offset bench drove SAE with a 0.1 ns edge. SAE now comes from the read timer itself, whose
  replica bitline trips and fires its own driver into the load of sixteen columns.
- The decoder and array benches counted wordline pulses only above VDD/2. Both now count any
  wordline above 0.3 V.
- The junction-current budget (1 uA per column at 85 C) had no bench. The ``disturb`` bench now
  prints the forward current of the n+ junctions on the kicked bitline and NBL at the deepest
  kick. Run: 0.040 uA at ff_hot.

The plan's sixth attempt at the supply current (an isolated sense amplifier, a short bitline in a
column that tiles, compact periphery and cheaper data registers) was reviewed before it was built.
Its findings are rows 31 to 34. The runs named in them are from the sixth attempt's own runs on
the redrawn column (bit 15 extracted), and the fresh-clone CI run named in doc/budgets.rst.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 31
     - An isolation pair driven by SAE itself would still conduct for about 50 ps while the tail
       turns on, and a threshold difference between the two PMOS would reach the input at about
       a third of its size (about 11 mV for a minimum pair).
     - Risks sense_offset
     - The pair gets its own enable, ISO, raised by the read timer one stage before SAE, sized near
       2/0.15 and counted in the offset budget and the read timer's load.
     - Offset bench with the pair and ISO from the read timer, and the project row iso_before_sae
       on bit 15 in the array runs at every corner at 1.4 V. Run: ISO at 90% leads SAE at 10% by
       0.13 ns at ff_hot (array, 1.4 V) and 0.14 to 0.29 ns in the read timing bench at 1.4 V, and
       SAE is low 2.0 to 2.7 ns before ISO falls. Closed.
   * - 32
     - With the pair off, the quad's gates float, so the latch's share of the offset grows by an
       estimated 40 to 60%, leaving no room to halve the cross-coupled pair.
     - Risks sense_offset
     - The cross-coupled pair keeps its size, drain-to-gate coupling is kept small in the drawing,
       and the offset is measured with floating gates before any other size is cut.
     - Offset bench, 40 samples, before and after each size change. Run: sigma 6.02 mV over 40
       samples with the pair and floating gates at tt, before any size change, on the first column
       with the pair; no other size was cut, so the cross-coupled pair and the quad keep their
       sizes. The drawn gate nets differ by 0.08 fF, which gives a nominal offset of +5.5 mV on the
       redrawn column (design failure note Systematic offset from the quad's floating gates). Closed
       for the pair; the balance of the gate nets is open.
   * - 33
     - The first targets of the sixth attempt cannot be reached with the levers named: net of the
       ledger's negative left-over they give 5.37 to 5.49 pJ an access against 4.8 pJ.
     - Blocks supply_current
     - Targets rebuilt lever by lever, with read levers added (compact sense amplifier, a replica
       that follows the shorter column and stops at the trip) and a 16 fF bitline.
     - Energy ledger rerun after the attempt and the current bench for each lever (design
       failure note Supply current over its limit, sixth attempt). Run: the isolation pair cost
       more than it saved, and the other levers brought the bench to 0.370 mA (0.307 mA with ASSIST low). supply_current
       stays in signoff/pending, and the row is out of reach for this architecture.
   * - 34
     - CI is over its time budget (57.8 and 65.1 min against 60).
     - Degrades margin
     - No gate is eased and no met row leaves CI; time comes from the runs themselves.
     - Timed fresh-clone CI, recorded in doc/budgets.rst. Run: the fresh-clone run of 386db42 took 85.1 min (spec check
       76.9 min) and failed on an out-of-date fault patch, fixed in the next commit. No gate was eased and
       no met row left CI, and ci_time stays in signoff/pending.
   * - 35
     - At sf, 1.4 V, -40 C, 50 MHz, the kit cells' layout parasitics delay the precharge to the
       low phase's end, and accesses fail.
     - Outside sign-off corners
     - README and datasheet narrow the range.
     - Not fixed, documented as failing.

No feedback amplifier or self-biased block exists in the macro, so no stability or start-up
row applies.
