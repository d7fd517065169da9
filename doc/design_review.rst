Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Each finding below was checked against the kit's files, and the
plan was changed without easing any limit. A second reading of the plan added cases 11 to 14.
The status column names the run that covers a finding, or says that the run is still to come.
Every run named here is a schematic run (no layout exists yet) with the sequencer as kit cells.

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
     - ``current`` bench at tt with one supply source per block. Run: 0.3036 mA against 0.3 mA (sequencer 0.099, decoder 0.021, columns 0.184), not met and pending. The causes (full read swing at tt, sense amplifier energy) are in the design failure notes.
   * - 2
     - Posedge-to-negedge transfers and weak output drive of the sequencer overlap PRE_B and
       WE at ss_cold.
     - Blocks flow_setup_slack, risks patterns_1v4
     - One access clock, each output one gate on registered or delayed-clock inputs, and a
       kit buffer sized for each control net.
     - ``sequencer`` bench at tt and ss_cold (edge order counted). Run: no misordered, missing or glitching edge at either corner. In the schematic each control net is one node with a load for each column, so the far column sees the same edge as the near one. At ss_cold PRE_B falls 0.89 ns after WE, so the two never overlap, and PRE_B, WE and BOOST have edges of 0.26 to 0.30 ns (SAE 0.56 ns). The OpenROAD flow
       is not built yet (pending).
   * - 3
     - A kick that follows VDD times one MIM cannot hold the boost window over the cap
       corners.
     - Blocks boost_window
     - The kick ratio is set MIM against MIM (Cb against Cg on NBL), ratio near 0.17.
     - ``boost`` bench at every corner at 1.4 and 1.95 V. Run, met: -0.166 V (fs_cold, 1.4 V) to -0.267 V (sf_hot, 1.95 V). The shallow end is 16 mV inside the window on the schematic, short of the 25 mV that the plan asks of the drawn column.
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
     - Error model not built yet (pending).
   * - 6
     - Outputs unknown after reset, and an unregistered ASSIST can release a kick under an open
       wordline.
     - Blocks sequencer_reset
     - Every output register resets to its idle value, and ASSIST is registered with the
       address.
     - Built into the sequencer RTL. The reset test and the testbench case that moves ASSIST
       through an access are not built yet (pending).
   * - 7
     - Array runs near signoff's 30 minute time-out, and CI over its time.
     - Degrades margin
     - The array bench sets minutes = 60, faults aim at short rows, CI uses ``-j 6``.
     - Timed runs in the run time notes. Run: every array run took 18 to 21.4 min and 2.8 GB, the whole CI run 49 min. The disturb bench took 9 min against 5.
   * - 8
     - The offset budget left out the latch devices.
     - Risks sense_offset
     - The budget covers the input pair, latch and reset devices, with 9.5 mV as the aim.
     - ``offset`` at 40 samples at tt: sigma 9.35 mV, mean -0.61 mV. ``offset_latch`` (input
       pair mismatch removed) at 40 samples: sigma 6.40 mV. Run, met.
   * - 9
     - The access bench could read a metastable latch, and the drawn column was the fastest.
     - Minor
     - A word and its inverse are written to rows 0 and 15 and both are read, so every Q
       toggles. Bit 15 is the drawn column.
     - ``access`` bench at ss_cold, -40 and 85 C, printing each bit's time. Run, met: 1.18 ns at -40 C and 1.13 ns at 85 C, every bit within 3 ps of the others.
   * - 10
     - A floating high bitline is read down by a slow cell before the kick.
     - Blocks write_ber
     - The write driver holds the non-written bitline at VDD with a PMOS while WE is on, and
       the clamp opens before the kick edge.
     - ``boost`` bench at every corner. The error-model comparison with and without assist is
       not built yet (pending).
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
     - Error model not built yet (pending).
   * - 14
     - One minimum over both writes hides a shallow kick on one bitline.
     - Blocks boost_window
     - The bench measures each write's driven bitline alone and prints the value farther from
       the window's centre (-0.275 V).
     - benches/boost_worst.py, with tests of unequal values in both orders and of a missing
       or garbled input. Run in every ``boost`` run.

No feedback amplifier or self-biased block exists in the macro, so no stability or start-up
row applies.
