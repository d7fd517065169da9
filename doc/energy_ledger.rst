Energy ledger
=============

The ledger splits the supply of one write and one read at tt (1.8 V, 27 C, 100 MHz) between the
three supplies of the macro, and under each block lists its largest nets as capacitance times the
net's rise times VDD. Bit 15 is the extracted column and bits 0 to 14 carry its extracted wiring.

We take each figure from one run of the ``ledger`` bench (``make ledger``, sweeps/plots.toml),
which simulates the ``current`` bench's circuit and stimulus: ten accesses with ASSIST high,
then ten with it low, alternating write and read, each read checked. The tables below were
written by scripts/ledger.py from that run's waveforms and log.

- A block's supply is the integral of its source's current over the access, averaged over five
  accesses of each kind.
- A net's capacitance is read at the operating point by an AC probe at 100 GHz, so that a net
  joined to another through a conducting channel shows its own capacitance alone. Nets of one
  kind in every column are probed once in bit 15 (the drawn column) and counted sixteen times.
- A net's rise is the sum of its upward steps above ground within the access. A bitline that the
  kick took below ground returns to ground by coupling when the plate is released, and that charge
  is the plate's, so the part below ground is not counted.
- The left-over line is the block's supply less its listed nets: the short-circuit and internal
  energy of the kit cells, and the nets too small to list. It is negative in the columns on a
  read, because the sense amplifier's drains, latch outputs and tail fall and rise together and
  the capacitance between them is counted in each of them.

The blocks add up to the measured figure by construction. The ``current`` bench of the same
design gives 0.382 mA before and 0.380 mA after (its own runs, same stimulus), against the
ledger's 0.382 and 0.379 mA.

Before the fifth attempt
------------------------

Design of the landed macro (the first replica read timer, WE and DL on the same clock edge),
``ledger`` run at tt.

.. list-table::
   :header-rows: 1

   * - Block and net
     - C (fF)
     - Rise a write (V)
     - Rise a read (V)
     - Write (fJ)
     - Read (fJ)
     - Unassisted write (fJ)
   * - **sequencer**
     - 
     - 
     - 
     - 2831
     - 1210
     - 2343
   * - PRE_B
     - 61.7
     - 1.85
     - 1.85
     - 205
     - 206
     - 205
   * - WE
     - 139.5
     - 1.83
     - 0.00
     - 459
     - 0
     - 458
   * - BOOST
     - 106.5
     - 1.83
     - 0.00
     - 351
     - 0
     - 0
   * - WLEN
     - 13.2
     - 1.85
     - 1.84
     - 44
     - 44
     - 44
   * - RDEN
     - 11.5
     - 0.00
     - 1.89
     - 0
     - 39
     - 0
   * - AL[3:0]
     - 7.5
     - 2.97
     - 0.00
     - 40
     - 0
     - 36
   * - DL[15:0]
     - 8.2
     - 14.75
     - 0.00
     - 217
     - 0
     - 217
   * - access clock gate
     - 8.4
     - 1.82
     - 1.84
     - 27
     - 28
     - 27
   * - write clock gate
     - 22.2
     - 1.83
     - 0.01
     - 73
     - 0
     - 73
   * - left over
     - 
     - 
     - 
     - 1415
     - 893
     - 1283
   * - **decoder and read timer**
     - 
     - 
     - 
     - 529
     - 1714
     - 535
   * - WL[15:0]
     - 47.3
     - 1.90
     - 1.85
     - 162
     - 158
     - 159
   * - replica wordline
     - 21.7
     - 0.00
     - 1.82
     - 0
     - 71
     - 0
   * - KILL
     - 33.1
     - 0.01
     - 1.85
     - 1
     - 110
     - 1
   * - SAE
     - 206.8
     - 0.00
     - 1.82
     - 1
     - 678
     - 0
   * - replica bitline
     - 32.6
     - 0.02
     - 1.84
     - 1
     - 108
     - 1
   * - WLEN inverted
     - 43.2
     - 1.82
     - 1.82
     - 142
     - 142
     - 142
   * - left over
     - 
     - 
     - 
     - 223
     - 447
     - 232
   * - **columns**
     - 
     - 
     - 
     - 3964
     - 3488
     - 2268
   * - BL and BLB
     - 28.8
     - 37.44
     - 27.09
     - 1941
     - 1404
     - 1877
   * - sense drains
     - 12.3
     - 5.25
     - 59.98
     - 117
     - 1330
     - 99
   * - sense latch outputs
     - 15.1
     - 0.58
     - 40.44
     - 16
     - 1099
     - 12
   * - sense tail
     - 14.0
     - 5.71
     - 18.31
     - 144
     - 462
     - 133
   * - kick plate
     - 16.4
     - 31.70
     - 0.13
     - 939
     - 4
     - 66
   * - Q
     - 18.3
     - 0.00
     - 14.69
     - 0
     - 483
     - 0
   * - left over
     - 
     - 
     - 
     - 807
     - -1295
     - 80
   * - **macro**
     - 
     - 
     - 
     - 7324
     - 6412
     - 5147

Mean of a write and a read: 6868 fJ, which is 0.382 mA at 1.8 V and 100 MHz.

After the fifth attempt
-----------------------

Replica row held by RDEN, the replica bitline ending the read at the wordline enable, a larger
SAE driver, and WE rising from a delayed write clock; ``ledger`` run at tt.

.. list-table::
   :header-rows: 1

   * - Block and net
     - C (fF)
     - Rise a write (V)
     - Rise a read (V)
     - Write (fJ)
     - Read (fJ)
     - Unassisted write (fJ)
   * - **sequencer**
     - 
     - 
     - 
     - 2861
     - 1216
     - 2372
   * - PRE_B
     - 61.7
     - 1.85
     - 1.85
     - 205
     - 206
     - 205
   * - WE
     - 138.3
     - 1.83
     - 0.00
     - 455
     - 0
     - 455
   * - BOOST
     - 106.5
     - 1.83
     - 0.00
     - 352
     - 0
     - 0
   * - WLEN
     - 15.3
     - 1.85
     - 1.88
     - 51
     - 52
     - 51
   * - RDEN
     - 13.7
     - 0.00
     - 1.90
     - 0
     - 47
     - 0
   * - AL[3:0]
     - 7.6
     - 2.97
     - 0.00
     - 40
     - 0
     - 36
   * - DL[15:0]
     - 8.2
     - 14.86
     - 0.00
     - 219
     - 0
     - 219
   * - access clock gate
     - 8.4
     - 1.82
     - 1.84
     - 27
     - 28
     - 27
   * - write clock gate
     - 19.6
     - 1.81
     - 0.01
     - 64
     - 0
     - 64
   * - left over
     - 
     - 
     - 
     - 1448
     - 884
     - 1315
   * - **decoder and read timer**
     - 
     - 
     - 
     - 668
     - 1779
     - 675
   * - WL[15:0]
     - 50.2
     - 1.87
     - 1.72
     - 169
     - 155
     - 167
   * - replica wordline
     - 26.1
     - 0.00
     - 1.84
     - 0
     - 86
     - 0
   * - replica trip
     - 7.6
     - 0.00
     - 1.86
     - 0
     - 25
     - 0
   * - SAE
     - 209.0
     - 0.00
     - 1.83
     - 1
     - 688
     - 1
   * - replica bitline
     - 49.0
     - 0.07
     - 1.84
     - 6
     - 163
     - 6
   * - WLEN inverted
     - 77.9
     - 1.82
     - 1.84
     - 255
     - 258
     - 255
   * - left over
     - 
     - 
     - 
     - 238
     - 404
     - 246
   * - **columns**
     - 
     - 
     - 
     - 3953
     - 3183
     - 2251
   * - BL and BLB
     - 28.8
     - 37.44
     - 19.54
     - 1941
     - 1013
     - 1873
   * - sense drains
     - 12.3
     - 5.26
     - 59.42
     - 117
     - 1318
     - 101
   * - sense latch outputs
     - 15.1
     - 0.58
     - 41.56
     - 16
     - 1132
     - 13
   * - sense tail
     - 14.0
     - 5.81
     - 18.27
     - 147
     - 461
     - 137
   * - kick plate
     - 16.4
     - 31.67
     - 0.12
     - 938
     - 4
     - 67
   * - Q
     - 17.5
     - 0.00
     - 14.74
     - 0
     - 464
     - 0
   * - left over
     - 
     - 
     - 
     - 795
     - -1208
     - 61
   * - **macro**
     - 
     - 
     - 
     - 7482
     - 6178
     - 5298

Mean of a write and a read: 6830 fJ, which is 0.379 mA at 1.8 V and 100 MHz.

After the sixth attempt
-----------------------

The column redrawn with a 17 fF bitline and its periphery beyond the bitline's ends, the sense
amplifier behind an isolation pair with ISO from the read timer, Cb 18.7 fF and Cg 25.4 fF, and
the read timer with ISO held until the precharge and a settling delay before it; ``ledger`` run
at tt on commit c307848. The quad's gate nodes and ISO are nets of their own.

.. list-table::
   :header-rows: 1

   * - Block and net
     - C (fF)
     - Rise a write (V)
     - Rise a read (V)
     - Write (fJ)
     - Read (fJ)
     - Unassisted write (fJ)
   * - **sequencer**
     - 
     - 
     - 
     - 2740
     - 1256
     - 2239
   * - PRE_B
     - 72.3
     - 1.85
     - 1.85
     - 240
     - 241
     - 240
   * - WE
     - 102.7
     - 1.83
     - 0.00
     - 338
     - 0
     - 338
   * - BOOST
     - 111.3
     - 1.83
     - 0.00
     - 367
     - 0
     - 0
   * - WLEN
     - 15.3
     - 1.86
     - 1.90
     - 51
     - 52
     - 51
   * - RDEN
     - 13.7
     - 0.00
     - 1.89
     - 0
     - 47
     - 0
   * - AL[3:0]
     - 7.6
     - 2.96
     - 0.00
     - 40
     - 0
     - 36
   * - DL[15:0]
     - 6.2
     - 14.93
     - 0.00
     - 167
     - 0
     - 167
   * - access clock gate
     - 8.4
     - 1.82
     - 1.84
     - 27
     - 28
     - 27
   * - write clock gate
     - 19.6
     - 1.81
     - 0.01
     - 64
     - 0
     - 64
   * - left over
     - 
     - 
     - 
     - 1444
     - 889
     - 1315
   * - **decoder and read timer**
     - 
     - 
     - 
     - 677
     - 2217
     - 684
   * - WL[15:0]
     - 53.3
     - 1.88
     - 1.77
     - 180
     - 170
     - 178
   * - replica wordline
     - 25.6
     - 0.00
     - 1.84
     - 0
     - 85
     - 0
   * - replica trip
     - 3.9
     - 0.00
     - 1.83
     - 0
     - 13
     - 0
   * - ISO
     - 122.8
     - 0.03
     - 1.85
     - 6
     - 409
     - 6
   * - SAE
     - 177.4
     - 0.00
     - 1.83
     - 1
     - 586
     - 1
   * - replica bitline
     - 36.0
     - 0.09
     - 1.86
     - 6
     - 120
     - 6
   * - WLEN inverted
     - 77.9
     - 1.82
     - 1.85
     - 255
     - 260
     - 255
   * - left over
     - 
     - 
     - 
     - 230
     - 575
     - 239
   * - **columns**
     - 
     - 
     - 
     - 3571
     - 2849
     - 1891
   * - BL and BLB
     - 17.1
     - 37.12
     - 15.47
     - 1141
     - 475
     - 1102
   * - sense quad gates
     - 10.4
     - 25.64
     - 42.96
     - 479
     - 803
     - 469
   * - sense drains
     - 12.9
     - 3.53
     - 62.37
     - 82
     - 1445
     - 79
   * - sense latch outputs
     - 15.5
     - 0.65
     - 40.39
     - 18
     - 1126
     - 17
   * - sense tail
     - 13.3
     - 5.39
     - 20.61
     - 129
     - 493
     - 126
   * - kick plate
     - 20.6
     - 31.82
     - 0.05
     - 1181
     - 2
     - 77
   * - Q
     - 15.5
     - 0.00
     - 14.78
     - 0
     - 412
     - 0
   * - left over
     - 
     - 
     - 
     - 540
     - -1907
     - 21
   * - **macro**
     - 
     - 
     - 
     - 6988
     - 6322
     - 4814

Mean of a write and a read: 6655 fJ, which is 0.370 mA at 1.8 V and 100 MHz.

Bit 15 at the operating point: BL 17.08 fF, BLB 17.38 fF, 0.31 fF apart.

The levers of the sixth attempt, each measured with the ``current`` bench at tt on its own commit
(ASSIST high; bit 15 extracted, bits 0 to 14 with the extracted wiring):

.. list-table::
   :header-rows: 1

   * - Step
     - Supply current (mA)
     - Change (uA)
   * - Before, fresh-clone CI run of a3d4ad8
     - 0.380
     -
   * - Isolation pair and ISO from the first read timer, old column (4059eed)
     - 0.400
     - +19.8
   * - Column redrawn: short bitline, compact periphery, new extracted wiring (de148ff)
     - 0.3715
     - -28.3
   * - Kick re-centred, Cb 18.7 fF and Cg 25.4 fF (4e8fb13)
     - 0.3709
     - -0.6
   * - ISO held until the precharge, ISO driver for the new wire, replica bitline wire 8 fF (3cbbb04)
     - 0.3667
     - -4.2
   * - Settling delay before ISO, slower replica row driver (c307848)
     - 0.3698
     - +3.1

Two levers were measured and not taken. Data latches in place of the sixteen data flops saved
0.05 pJ a write in the ``sequencer`` bench, not 0.40 pJ, and missed the write timing at ss_cold. A
replica row that its own trip turns off cannot be made, because the replica bitline is near
ground before any closing path can act (design failure notes).

Reading the ledger
------------------

- After the sixth attempt a write costs 7.0 pJ and a read 6.3 pJ, against 5.4 pJ an access for
  the 0.3 mA limit. Before it, a write cost 7.5 pJ and a read 6.2 pJ.
- The short bitline took 0.8 pJ off a write and 0.5 pJ off a read (the bitlines now cost 1.1 pJ
  and 0.5 pJ, against 1.9 and 1.0 pJ). Each bitline is
  17.1 fF (BL) and 17.4 fF (BLB) at the ledger's operating point, where the precharge and the
  isolation pair conduct, against 28.8 fF before. The extraction of the column alone with both
  off gives 15.6 and 15.8 fF.
- The isolation pair moved the sense amplifier's charge rather than removing it. The quad's
  gates fall about 1.3 V with the tail on every read and are restored from VDD (0.80 pJ a read),
  and on a write they follow the pulled bitline down to about a PMOS threshold (0.48 pJ a write).
  ISO is 123 fF (0.41 pJ a read).
- The sixteen sense amplifiers' drains and latch outputs still take about 2.6 pJ a read, and Q a
  fixed 0.41 pJ.
- The kick costs about 1.6 pJ a write: the plate (20.6 fF a column with its wiring, 1.18 pJ,
  against 16.4 fF and 0.94 pJ before, because the kick devices now sit beyond the bitline's end
  and their risers are longer) and the BOOST line (0.37 pJ). With ASSIST low a write costs 4.8 pJ and the macro draws 0.307 mA.
- The sequencer spends 2.7 pJ a write and 1.3 pJ a read, of which 1.4 pJ a write is left over in
  its cells. The WE line fell from 138 to 103 fF with the compact write driver.
- No lever left in this architecture is as large as the 1.3 pJ an access still to be removed, so
  the row is recorded as out of reach, with its best figure.
