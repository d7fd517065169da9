Crossings
=========

The five signed-off corners put each supply end at its own process and temperature. We ran each
block's shortest bench once more at the crossings that the specification's ranges allow, outside
sign-off, with ``make crossings`` (configuration sweeps/crossings.toml, which adds these corners
to the signed-off ones). Every figure below is from that run, with the sequencer synthesised to
kit cells and bit 15 extracted where a bench holds the column. The precharge and sense amplifier
benches (``restore`` and ``offset_latch``) hold no column and are schematic.

These runs are of the design before the sixth supply current attempt. The column has since been
redrawn, Cb and Cg re-centred, the sense amplifier isolated and the read timer and replica row
changed, and the crossings have not been run again on that design, so the table below describes
the earlier macro.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, supply, MIM
     - ``boost`` bl_min_v at 1.4 / 1.95 V
     - ``restore`` ns
     - ``offset_latch`` decision ns
     - ``decoder`` kill to wordline off, ns
     - ``sequencer`` WE edge, ns
   * - ss_hot_1v4
     - ss, 85 C, 1.4 V, cap low
     - -0.215 / -0.304
     - 2.03
     - 0.65
     - 0.30
     - 0.50
   * - ff_cold_1v95
     - ff, -40 C, 1.95 V, cap high
     - -0.232 / -0.337
     - 0.83
     - 0.21
     - 0.11
     - 0.20
   * - ff_hot_1v4
     - ff, 85 C, 1.4 V, cap low
     - -0.210 / -0.299
     - 1.25
     - 0.41
     - 0.21
     - 0.31
   * - sf_cold_1v4
     - sf, -40 C, 1.4 V, cap low
     - -0.183 / -0.284
     - 3.36
     - 0.61
     - 0.32
     - 0.75
   * - fs_hot_1v95
     - fs, 85 C, 1.95 V, cap high
     - -0.250 / -0.352
     - 0.84
     - 0.28
     - 0.14
     - 0.27
   * - ss_cold_cap_high
     - ss, -40 C, 1.4 V, cap high
     - -0.236 / -0.338
     - 2.74
     - 0.73
     - 0.38
     - 0.69
   * - ff_hot_cap_low
     - ff, 85 C, 1.95 V, cap low
     - -0.210 / -0.299
     - 0.80
     - 0.23
     - 0.12
     - 0.21

At every crossing the ``decoder`` bench opened no wrong row and no extra pulse, the replica
wordline stayed within 50 ps of the real one, and the ``sequencer`` bench counted no order,
pulse, glitch or data error. Every block kept working, and the boost window, the restore time
(3.5 ns) and the sequencer's counts were met at every crossing.

- The shallowest kick is at sf_cold_1v4 (-0.183 V, 33 mV inside the window), shallower than at
  any signed-off corner (ss_cold, -0.199 V). sf at -40 C and 1.4 V is not a signed-off corner, so
  this case is recorded here and not as a row.
- The restore takes 3.36 ns at sf_cold_1v4, close to the 3.5 ns that the project row allows. At
  1.4 V the access clock is 50 MHz, so the low phase leaves about 7 ns for it.
- The WE edge is over the plan's 0.3 ns at every 1.4 V crossing (see the design failure note
  Control edges slow with the extracted wiring), without any order error.
- Passives against transistors: with cap high at ss_cold the kick deepens to -0.236 V at 1.4 V,
  and with cap low at ff_hot it is -0.299 V at 1.95 V, so neither MIM corner reverses a window end.
