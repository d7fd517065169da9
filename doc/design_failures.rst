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

Fix: clkinv_8 on PRE_B, WE, BOOST and WLEN, clkinv_16 on SAE, and no buffer on DL. The same
bench then gave 0.3036 mA.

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

The ``current`` bench at tt, alternating write and read at 100 MHz, gives 0.30 mA against the
0.3 mA limit, where the plan's itemised budget was 0.22 mA. A run that integrated each block's
supply over one access gave 3.45 pJ a write and 3.24 pJ a read for the sixteen columns, against
the plan's 2.8 pJ and 0.7 pJ. Two items that the plan assumed do not hold at tt:

- The cell pulls its bitline by 1.2 V within 0.5 ns (about 85 uA), so the read swing is nearly
  full, not 0.3 V. The waveform of that run showed the low bitline at 0 V before the wordline
  closed.
- Each sense amplifier takes about 150 fJ a read, most of it the channel charge of the input quad
  whose area the 12 mV offset limit sets, against 25 fJ in the budget.

Five attempts were run, each with the ``current`` bench at tt:

1. Line drivers sized for the real loads and no DL buffers: 0.320 mA to 0.3036 mA. Kept.
2. Input halves of the sense amplifier cut from 2.5/0.3 to 2.0/0.3, and clkinv_4 on WE and
   BOOST: 0.302 mA, but the offset sigma rose from 9.35 to 10.5 mV over 40 samples, so the input
   quad was restored. With the quad restored and clkinv_4 kept, the sign-off run gave 0.307 mA:
   the slower WE and BOOST edges cost more crowbar current in the sixteen columns' gates than the
   smaller drivers save, so clkinv_8 is back on both.
3. The read wordline closed as SAE rises rather than one cell later: 0.307 mA. The bitline still
   discharged fully, so the change was reverted.

4. The read wordline ended by a replica-bitline timer at the row driver (see Swing-limited read
   saves little current). On the schematic with the old wire estimates the bench gave
   0.3128 mA. With bit 15 extracted and bits 0 to 14 carrying the extracted wiring, the
   sign-off run gives 0.380 mA (sequencer 0.111, decoder with the read timer 0.062, columns
   0.207 mA), against 0.376 mA in a run of the first cut's read timing with the same wiring. The
   drawn wiring added about 70 uA, mostly on WE, BOOST, SAE and the data lines, and the timer
   costs about as much as the shorter read saves.

5. Worked from an energy ledger (doc/energy_ledger.rst), largest items first, each change
   measured with the ``current`` bench at tt, which is judged with ASSIST high and now also prints
   the figure with ASSIST low. Before: 0.382 mA (0.317 mA with ASSIST low). The read path was
   retimed (see Read swing set by the kill path): the read bitlines now cost 1.0 pJ a read against
   1.4 pJ, but the larger enable gate and SAE driver and the fully swinging replica bitline spend
   it back in the decoder and read timer (0.062 to 0.068 mA). A smaller input quad and tail in the
   sense amplifier cut its kickback by a fifth but raised the offset sigma to 10.8 mV with the
   macro's SAE edge, so it was withdrawn (see Smaller sense amplifier input quad raised the
   offset). WE now rises after DL has settled, which saves less in the columns than its delay cell
   costs. After: 0.380 mA (sequencer 0.113, decoder and read timer 0.068, columns 0.198), and
   0.317 mA with ASSIST low.

After five attempts the row stayed on the pending list. The ledger showed why: a write cost 7.5 pJ
and a read 6.2 pJ against 5.4 pJ an access, and no single item is as large as the gap. The kick costs
about 1.3 pJ a write, the sixteen sense amplifiers about 2.9 pJ a read with an input quad that the
offset holds, and the sequencer's cells about 1.4 pJ a write beyond the lines they drive. The
largest cuts left are a sense amplifier drawn with less coupling from each bitline to its drain,
so that a smaller quad keeps its offset, a replica row that its own trip turns off, and cheaper
data registers.

6. The column's charge cut at its sources, each lever measured with the ``current`` bench at tt
   on its own commit (energy ledger, After the sixth attempt). The isolation pair with its first
   read timer raised the bench from 0.380 to 0.400 mA, because the quad's floating gates and the
   ISO line take the charge that the bitlines no longer give (see Isolation pair costs more than it
   saves). The redrawn column, with each bitline at 17 fF against 28.8 fF and its periphery
   beyond the bitline's ends, brought it to 0.3715 mA, the re-centred kick to 0.3709 mA, and ISO
   held until the precharge with a driver for the shorter ISO wire and a replica bitline of the
   shorter column to 0.3667 mA. The settling delay before ISO and the slower replica row driver,
   which give the sense amplifier the split that the read_split row measures, cost 3.1 uA, so
   the design ends at 0.370 mA (sequencer 0.111, decoder and read timer 0.080, columns
   0.178 mA), and 0.307 mA with ASSIST low. Data latches saved 0.05 pJ a write and missed the
   write timing at ss_cold, and a replica row that its trip turns off cannot act before the
   replica bitline is near ground, so neither was taken.

After six attempts the row is out of reach for this architecture: a write costs 7.0 pJ and a read
6.3 pJ against 5.4 pJ an access, and no lever left is as large as the gap. It stays on the
pending list at 0.370 mA. The lowest figure of the attempt, 0.3667 mA, came from a step whose
sense amplifier saw only half of the split, so it was not kept.

SAE edge slower than planned at ss_cold
---------------------------------------

The plan asked for 10-90% edges under 0.3 ns at ss_cold on every control net that spans the
sixteen columns. The ``sequencer`` bench at ss_cold, with the loads of the macro, gives 0.26 ns on
PRE_B, 0.22 ns on WLEN, 0.30 ns on WE and BOOST, and 0.56 ns on SAE, whose 220 fF is driven by
the kit's largest inverter (clkinv_16). A larger driver costs supply current, which is at its limit.

Fix: none at the time. The slow SAE edge was inside the ``access`` figure (1.26 ns at ss_cold
against 4.0 ns), and the sense amplifiers decided correctly in every array run. SAE has since moved
into the read timer, whose own driver (20 um PMOS) gives a 0.295 ns edge at ss_cold, 1.4 V and
0.204 ns at fs_cold in the read timing bench (see Read swing set by the kill path).

Wordline wire counted twice
---------------------------

A read of the netlists after the sign-off run found the wordline wire in two places: the row
decoder puts about 10 fF on each wordline, and each column adds 0.6 fF for its own segment, so
the schematic carries about 20 fF of wire where about 10 fF is expected. The error makes the
wordline edges slower than they will be, which is the safe side for every row run so far.

Fix: the decoder keeps only the wire from each row driver to bit 0 (1 fF), and each column
carries its own segment, extracted in bit 15 (1.8 fF) and copied into column_wires for bits 0
to 14. The replica row carries half of the resulting wordline wire.

Column drawn too tall
---------------------

The first layout of the column built the bitcell from the same generic device rows as the
periphery. The column came out 256 um tall, with 70 fF of wiring on BL and 41 fF on BLB, and the
``boost`` bench at ss_cold 1.4 V gave -0.124 V with bit 15 extracted.

Fix: a dedicated bitcell 3.05 um tall, the write driver placed above the cells and the input quad
next to the bitlines. BL then carries 18.1 fF of wiring.

Bitline pair unbalanced
-----------------------

After compaction BL carried 19.8 fF and BLB 16.9 fF of extracted wiring, because the tail,
set_drain and kick nets ran beside one bitline only. A kick net (kick_b) also coupled 0.9 fF into
BLB, and since it rises at the kick it cut the write-1 kick to -0.135 V.

Fix: paired nets take mirrored slots, the input devices are flipped so that the tail sits in the
middle, the bitline track order alternates, and the nets that swing during the kick take the
middle slots. BL and BLB now carry 18.1 and 17.2 fF.

Kick shallow on the extracted column
------------------------------------

The extracted bitline carries about 18 fF of wiring against the 9 fF estimate, and NBL about
10.5 fF, of which 5.2 fF is Magic's metal 4 to metal 3 term over the MIM itself, which looks
counted twice. With Cg at 60 fF (first cut) the ``boost`` bench at ss_cold 1.4 V gave -0.140 V
with bit 15 extracted, outside the window. A Cg sized on the schematic with the wire estimate
would carry the same error, so the size was chosen on the extracted column.

Fix: Cg is 2.6 um square (15 fF), chosen with the column's own ``column_boost`` bench on the
extracted column at every corner and both supplies (Cg 2.6, 2.8 and 3.0 um tried). The ``boost``
bench with bit 15 extracted then gives -0.199 V at ss_cold 1.4 V and -0.346 V at sf_hot 1.95 V,
49 and 54 mV inside the window. Magic's doubtful NBL term makes the kick shallower, so it is on
the safe side of the shallow end.

Planted kick fault no longer caught
-----------------------------------

The first planted circuit fault exchanged Cb and Cg in the schematic. Once bit 15 was simulated
extracted, the macro took its MIM sizes from the layout and the fault changed nothing, and after
the re-centring the two capacitors are close in size, so exchanging them would hardly move the
kick.

Fix: the planted fault (kick_cap_old_size) now sets Cb to the first cut's Cg side in both the
schematic and the layout script, and rebuilds the layout. The ``boost`` bench then gives
-0.53 V at 1.95 V, outside the window.

Magic's rules stricter than the KLayout deck
---------------------------------------------

The first DRC-clean layout under the kit's KLayout deck still failed Magic's full rules: capm
spacing (1.34 um in Magic against 0.5 um), via 2 enclosure on a 0.26 um metal 2 rail, poly
extension past a diffusion jog at the pull-down gate, and the latch-up tap distance, which
needed a second substrate tap in every cell. Each was fixed in the geometry.

Read wordline ended through a shared footer
-------------------------------------------

The first swing-limited read gated each row inverter with a shared footer and a PMOS on
``kill_b`` in each row. The pull-down stayed on until ``kill_b`` fell below the NMOS threshold,
so the wordline fell 0.38 ns after ``kill_b`` at ss_cold, and the bitline still reached 0.25 V
at tt. A shared kill header above the row NOR stacks avoided that, but slowed every wordline rise
by 0.1 ns at ss_cold.

Fix: a kill NMOS on each row's NOR output, which fights the selected row's stack of three PMOS
until WLEN falls (about 0.6 ns at tt). The ``decoder`` bench gives 0.15 ns (tt) and 0.38 ns
(ss_cold) from kill to the wordline's fall.

Replica row leading the wordline
--------------------------------

Once the row inverters and drivers were enlarged for the kill, the replica row, still at the old
size, led the real wordline by 0.08 ns at tt and 0.24 ns at ss_cold. SAE then fired early and the
split at ss_cold fell to 426 mV in a scratch run.

Fix: the replica row is exactly half of a row, with half a wordline's wire, so the skew is under
50 ps at every corner run (``decoder`` bench, rwl_skew_ns).

Swing-limited read saves little current
---------------------------------------

With SAE timed by the replica bitline, the wordline stays open 0.23 ns at tt (1.18 ns before)
and 0.54 ns at ss_cold (2.37 ns), but the split at SAE is still about 1 V, because the kill takes
about 0.2 ns of logic against a cell that drains several volts per nanosecond. After SAE both
floating bitlines also droop by 0.4 to 0.5 V from the sense amplifier's kickback before the
precharge. On the schematic the column supply fell only from 0.184 to 0.177 mA, and the
supply current from 0.3036 to 0.3128 mA with the replica and its SAE driver added.

Fix: none yet. The supply current stays pending with its figure (see Supply current over its
limit).

Control edges slow with the extracted wiring
--------------------------------------------

The drawn column carries 6.7 fF of wiring on WE, 4.1 fF on BOOST and 5.8 fF on its data line,
against 0.5 to 1 fF in the first estimate, because each control runs a full-pitch metal 1 track
in every device row that uses it. With those loads the ``sequencer`` bench at ss_cold gives
10-90% edges of 0.69 ns on WE, 0.53 ns on BOOST, 0.32 ns on PRE_B and 0.58 ns on DL, against the
0.3 ns that the plan asks. No order, pulse, glitch or data error follows at any corner run.

Fix: none yet. A larger driver costs supply current, which is over its limit, so the wiring is
to be shortened first (one track a control across the column).

Systematic offset from the drawn sense amplifier
------------------------------------------------

With the first drawn column the ``offset`` bench gave -11.3 mV at tt with no mismatch (+0.55 mV
on the schematic), and 40 samples gave sigma 10.1 mV about a mean of -9.5 mV. The extracted
netlist showed the latch halves unequal: 12.4 against 11.3 fF of wiring on set_drain and
reset_drain, and 9.6 against 11.7 fF on set_b and reset_b. A test on a copy of the extracted
netlist showed how little it takes: 0.16 fF more between set_b and SAE moved the offset by
7.8 mV. The same wiring, two to three times the devices' own capacitance, doubled the decision
time (0.63 ns against 0.29 ns).

Fix: the sense amplifier is drawn as mirror-image halves, each pair of nets on a shared track or
on tracks that swap sides from channel to channel, the two SAE risers at the outermost mirrored
slots, the rails outside the channels, and the tail device as two fingers so that its drain sits
on the centre line. The pairs now agree within 0.01 fF (set_drain and reset_drain 6.3 fF,
set_b and reset_b 7.7 fF). The nominal offset is -1.0 mV at tt and at ss_cold, the decision
takes 0.52 ns at tt, and 40 samples give sigma 6.1 mV about a mean of -1.7 mV, all extracted.
The hold and hold_b pair still differs by 0.39 fF, because hold_b also drives the output stage,
and BL and BLB differ by 0.8 fF in the bitcells, worth about 3 mV of offset.

Reset pulse inside one high phase of CLK
----------------------------------------

The sequencer testbench found that an RST_N pulse that starts and ends inside one high phase of
CLK restarts the access: the clock gates latched their enables at the rising edge and are still
open when the reset ends, so the delay chain starts again from the reset registers. On an
assisted write WE and WLEN rise again with AL = 0 and DL = 0, and word 0 is written with zeros.
The sequencer's comment had claimed that such a release starts no access.

Fix: a rule, not a circuit change. RST_N must be held low across a rising edge of CLK, which is
written in the RTL and the datasheet. The testbench counts such pulses apart (runt_accesses, 16
of 16 restart an access) and does not count them as failures, because they lie outside that rule.

Error model: a replayed control waveform set every timestep
-----------------------------------------------------------

The first margin deck replayed the recorded WL, PRE_B, WE, BOOST and DL waveforms point by point,
454 points each. Every PWL corner is a breakpoint, so one write transient took 1.2 s, and one
model run would have taken over 20 minutes.

Fix: each waveform is reduced to the corners that keep it within 1% of VDD (about 120 corners in
all), the maximum step is 500 ps and the truncation-error tolerance is tightened (trtol=1). Three
margins moved by at most 1.3 mV against a 20 ps maximum step with every corner kept, at 0.45 s a
transient.

Error model: the failure point did not settle at ss_cold, -40 C
---------------------------------------------------------------

With the assist at ss_cold, -40 C, the failure point lies about 13 sigma out, where two failure
mechanisms are nearly equally probable (the written-side pass gate alone, and both pass gates
with the written-side pull-up). The random search picked one or the other after each refit, and
the point moved by 2.1, 0.4, 1.6, 0.4, 0.3 and 0.16 sigma in six refits, so the run stopped
without a result.

Fix: the sampled point is polished onto the closest point of the fitted failure edge by the
Hasofer-Lind iteration, the refit adds points only along the axes where the margin moves by at
least a tenth of the steepest one, and up to eight refits are allowed. The run then settled in
seven refits.

Error model: the supply search stepped upwards
----------------------------------------------

The first search for the supply of the Monte Carlo check compared the distance of the failure
point at the run's supply with a distance along a fixed direction at the lower supply. At ss_cold
the fixed direction gave a larger distance at 1.2 V (16.2 sigma) than the failure point at 1.4 V
(12.9 sigma), so the secant step went up to 2.07 V.

Fix: every supply is judged by the same measure (the failure edge along the assisted failure
direction, from a parabola through the margins at 0, 3 and 6 sigma), the search steps down by
0.2 V until the target is bracketed, and then takes secant steps inside the bracket.

Read swing set by the kill path
-------------------------------

The first replica timer left a split of 588 mV (fs_cold, 1.4 V) to 976 mV between BL and BLB at
SAE, where 150 mV is enough. The replica bitline crossed VDD/2 about 0.09 ns after the wordline,
but the trip inverter raised the 45 fF kill line slowly (0.21 ns after the wordline at fs_cold),
each row's kill NMOS then fought the selected row's stack of three until WLEN fell (0.25 ns from
KILL to the wordline's fall), and SAE followed KILL through two stages with a 0.29 ns edge. The
replica row was also gated by wlen_b, so a replica that had not tripped when WLEN fell would have
stopped part-way, and neither KILL nor SAE would have fired.

We changed the read path as follows:

- The replica row is driven from rden through its own inverter, so it stays on until the clock
  falls and the replica always trips. A wordline already closed by WLEN only freezes the split.
- The replica bitline is the kill. It drives the second input of the wordline enable gate, now a
  NAND of wlen and the replica bitline, so the selected row's enable PMOS turns off and its enable
  NMOS (1.5 um) pulls the NOR output down. The kill NMOS on every row and the 45 fF kill line are
  gone, and nothing fights.
- The row inverter (6 um PMOS) and the driver's NMOS (6 um) are larger. Only the selected row
  switches, so this costs area and no line energy.
- All sixteen replica cells are on the replica wordline. The trip inverter drives only the SAE
  gate, and the SAE driver's PMOS is 20 um.

Read timing bench, bit 15 extracted, least of the two reads:

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - Split before (mV)
     - Split after (mV)
     - Wordline rise to SAE (ns)
     - SAE edge (ns)
     - KILL to WLEN fall (ns)
     - Read access (ns)
   * - tt, 1.8 V
     - not run
     - 395
     - 0.157
     - 0.135
     - 0.683
     - 0.677
   * - ss_cold, 1.4 V
     - 746
     - 469
     - 0.455 (0.690)
     - 0.295 (0.416)
     - 1.030 (1.026)
     - 1.687 (1.958)
   * - ff_hot, 1.95 V
     - not run
     - 284
     - 0.102
     - 0.119
     - 0.506
     - 0.497
   * - fs_cold, 1.4 V
     - 587
     - 306
     - 0.304 (0.511)
     - 0.204 (0.289)
     - 1.417 (1.342)
     - 1.258 (1.481)
   * - sf_hot, 1.95 V
     - not run
     - 404
     - 0.130
     - 0.134
     - 0.611
     - 0.593

Figures in parentheses are from the same bench on the first replica timer. The replica wordline
now leads the read wordline by 0.05 to 0.11 ns (0.03 to 0.05 ns before), because rden_b carries
far less than the enable line, and the split was set with that lead. KILL is now the replica
bitline's fall through VDD/2, and the margin to WLEN's fall stays above 0.5 ns at every corner,
though the design no longer depends on it. The wordline closes before SAE rises at every corner,
so the split is frozen when it is sampled.

The swing did not turn into the energy we expected. The same runs give the read energy of the
decoder with the read timer and of the columns as follows (pJ a read):

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - Decoder and timer, before
     - Decoder and timer, after
     - Columns, before
     - Columns, after
   * - ss_cold, 1.4 V
     - 1.07
     - 1.14
     - 1.93
     - 1.94
   * - fs_cold, 1.4 V
     - 1.13
     - 1.16
     - 2.03
     - 1.89

Two things hold the energy up:

- After SAE the low bitline still falls by 190 to 450 mV, with the wordline already closed. This
  is the sense amplifiers' kickback onto both floating bitlines, which the first swing-limited
  read already showed, so the split saved at SAE is partly spent after it.
- The replica row is held until the clock falls, so the replica bitline (about 60 fF) still swings
  fully on every read. The wider enable line (sixteen 1.5 um NMOS and 2 um PMOS), the larger SAE
  driver and the sixteen active replica cells add about as much as the removed kill line and kill
  fight save.

The ``current`` bench at tt gives 0.378 mA (sequencer 0.111, decoder with the read timer
0.068, columns 0.199 mA), against 0.380 mA (0.111, 0.062, 0.207 mA) before, so the supply current
stays over its limit. The ``array`` bench at fs_cold, 1.4 V, reads every pattern without error,
with no extra wordline or SAE pulse and a least split of 308 mV. The ``decoder`` bench, which now
counts every wordline above 0.3 V, finds no wrong row and no extra pulse at any corner.

The split is least at the fast corners at the low supply: the same read timing bench at ff_hot,
1.4 V, gives 227 mV. The ``weak_read`` bench, with the pass gate and pull-down that discharge BLB
shifted to 3.5 sigma of low read current, reads correctly with 544 mV at ss_cold and 314 mV at
fs_cold (481 and 342 mV before the column was drawn). That bench ran on the schematic column,
which no longer carries the bitline wiring, so its split was larger than on the drawn column.
With the drawn column's extracted wiring (column_wires) connected to bit 15's nets, the same
bench gives 221 mV at ss_cold, 126 mV at fs_cold and 113 mV at ff_hot, all read correctly, which
is below the 150 mV asked of a typical cell and about 15 sigma of the sense amplifier's offset.

The next steps for the energy are a sense amplifier that does not pull both floating bitlines down
after its decision, and a replica bitline that stops at the trip instead of at the clock's fall
(for example a replica row cut by its own trip and held off until rden falls).

Smaller sense amplifier input quad raised the offset
----------------------------------------------------

The sense amplifier takes about 150 fJ a read, and after the decision its input quad pulls the
high floating bitline down, so the precharge restores both bitlines on every read. We tried
input halves of 1.75/0.3 (1.05 um2 of gate a side, was 1.5 um2) and a 1.0/0.15 tail (was 1.5),
with the rest of the sense amplifier and the drawn quad, dummies and mirror-image halves kept.

The sizes were chosen from the threshold sensitivities of each device, found by bisection on
the sense amplifier schematic with the drawn wiring of the latch nodes added as lumped
capacitors. That estimate gave 6.8 mV for the old sizes and 8.2 mV for the new ones. It showed
that the cross-coupled NMOS pair contributes about as much as the input pair, at about 0.43 of
its threshold mismatch, and that the latch wiring (6.3 fF on set_drain, 7.7 fF on set_b) takes
about 70 of the 264 fJ that the schematic estimate gives a decision at tt.

The offset bench was first changed so that SAE comes from the read timer's sense enable stage
(the series stack and the 14/4 driver) with fifteen other columns' SAE gates and wiring on it.
SAE then rises in 0.18 ns (10-90%, tt). All figures below are from the ``offset`` bench at tt,
1.8 V, 40 samples, on the extracted column. The first row is the earlier sign-off run.

.. list-table::
   :header-rows: 1

   * - Design and SAE drive
     - Sigma
     - Mean
     - Kickback on BL
     - Decision
   * - 2.5/0.3 halves, buf_2 on SAE
     - 6.12 mV
     - -1.65 mV
     -
     -
   * - 2.5/0.3 halves, read timer drive
     - 7.90 mV
     - -0.95 mV
     - 415 mV
     - 0.52 to 0.56 ns
   * - 1.75/0.3 halves and 1.0 tail, read timer drive
     - 10.8 mV
     - 0.44 mV
     - 336 mV
     - 0.57 to 0.62 ns

The smaller quad cut the kickback by a fifth, but the sigma went past 9 mV, so the sizes were
withdrawn. Over the first 21 samples of two runs with the same SAE load (the other tails lumped
at 1.0 um in both) the sigma rose from 8.1 to 11.2 mV, with a
correlation of only 0.41 between the two designs' offsets, much more than the pair's own 5.3 to
6.8 mV explains. The estimate's bitlines carried no drawn coupling to the drains (0.75 fF from
BL to set_drain and 0.2 fF to the tail in the extraction). We think that the drain that falls
first pulls its own floating gate down through that coupling and the gate overlap, which lowers
the gain of the input pair ahead of the latch, and that a smaller pair loses more of it. This
was not tested separately.

With the read timer's drive the present sense amplifier already gives 7.90 mV, so the offset
has less room than the 6.12 mV figure suggested. A smaller quad needs the bitline to drain
coupling cut in the drawing first (more space between the gate and its drain contacts, and the
drain tracks kept off the bitline risers), and a new estimate that includes it.

Fix: none yet. The sense amplifier and the drawn column stay as they were, and the offset bench
keeps the read timer's drive. The supply current stays over its limit.

Sequencer: WE ahead of the data at bit 15
-----------------------------------------

WE and DL leave the same clock edge, WE through the write clock gate and DL through its
registers. The ``boost`` bench now prints the time from DIN of bit 15 crossing VDD/2 to WE
crossing VDD/2 (``din_to_we_ns``) on every write that changes the data. With WE set by the write
clock gate itself, WE led the data at every run:

========== ============ ============
Supply     tt           ss_cold
========== ============ ============
1.4 V      -0.025 ns    -0.124 ns
1.95 V     -0.009 ns    -0.034 ns
========== ============ ============

Fix: WE's gate takes the write clock through a kit dlygate4sd1_1. WE then rises 0.61 ns after
CLK at tt (0.56 ns before) and 1.88 ns at ss_cold, still 0.36 ns and 0.29 ns ahead of WLEN at the
sequencer's pins. DIN now leads WE by 0.069 ns (ff_hot, 1.95 V) to 0.214 ns (ss_cold, 1.4 V) at
every corner and supply (fresh-clone CI run of bed607b), held by the project row data_before_write_enable. WE falls at two delay
cells after CLK falls, as before.

The fix saves no current. The ``current`` bench at tt gave 0.3803 mA before (sequencer 0.1110,
decoder with the read timer 0.0623, columns 0.2070) and 0.3804 mA after (0.1116, 0.0622, 0.2066).
The old data's bitline moved little in the few tens of picoseconds that WE led at tt, and the
delay cell costs about what the columns saved.

Sequencer: where its supply goes
--------------------------------

A scratch copy of the ``sequencer`` bench gave every cell of the synthesised netlist its own
supply source (tt, 1.8 V, 100 MHz, the bench's own loads, before the WE fix). Energy a period,
in fJ, with each line driver's figure including the load it charges:

================================================ ================ ======
Cells                                            Assisted write   Read
================================================ ================ ======
Data registers (16 dfrtp_1, 11 fF each on DL)    718              75
WE driver (158 fF)                               541              0
BOOST driver (114 fF)                            399              0
Control gates (their load is mostly the          370              299
clkinv_8 inputs, 20 fF each)
PRE_B driver (67 fF)                             243              243
Delay chain (3 dlygate4sd3_1)                    185              179
Write and access clock gates                     181              78
WLEN driver (40 fF)                              155              153
Mode and address registers, AL buffers           361              366
RDEN driver, input gates                         -4               90
Total                                            3148             1483
================================================ ================ ======

The loads of the control lines and DL are about 1.9 pJ of the 4.6 pJ of a write and a read. The
largest item that is not a load is the data registers: a dfrtp_1 takes about 20 fJ a write
without a data change and about 38 fJ more when its output toggles, and the ``current`` stimulus
toggles all sixteen bits on every write. No cut of the sequencer's energy was made in this
attempt. The candidates are cheaper data registers that still reset, smaller inputs on the
control line drivers without slower edges at ss_cold, and a shorter delay chain.

Kick release at the far column
------------------------------

The ``sequencer`` bench compares BOOST with WLEN at the sequencer's pins, while the hazard is the
kick plate of bit 15 returning to VDD while the wordline at bit 15 is still on. The ``boost``
bench now prints the time from WL15 below 10% of VDD to the plate of bit 15 above 10% of VDD
(``boost_release_ns``), least over the assisted writes, and the project row boost_release holds
it at 0.1 ns or more. The extracted column gives 0.55 ns (ff_hot, 1.95 V) to 1.49 ns (sf_hot,
1.4 V) in the fresh-clone CI run of commit bed607b (0.52 to 1.47 ns in the runs made while
designing), so the sequencer's timing needed no change for it.

Device voltages during writes
-----------------------------

The ``boost`` bench now writes a 0 and a 1 with ASSIST low after its three assisted writes, and
prints the largest gate-source, gate-drain and forward body-source voltage over the devices of
the extracted column, taking the electrical source (the lower diffusion of an NMOS, the higher of
a PMOS), over each write from WE's rise to the next. The figures are from the fresh-clone CI run
of commit bed607b (the ``boost`` runs' post-processing logs). Voltages are in V:

.. csv-table::
   :header: "Corner", "Supply (V)", "Release (ns)", "DIN to WE (ns)", "Assisted Vgs", "Assisted Vgd", "Assisted Vbs", "Unassisted Vgs", "Unassisted Vbs"

   tt, 1.4, 1.46, 0.146, 1.67, 1.63, 0.28, 1.49, 0.09
   tt, 1.95, 0.67, 0.083, 2.34, 2.27, 0.41, 2.03, 0.08
   ss_cold, 1.4, 1.48, 0.213, 1.72, 1.71, 0.32, 1.54, 0.14
   ss_cold, 1.95, 0.64, 0.086, 2.29, 2.24, 0.36, 2.05, 0.10
   ff_hot, 1.4, 1.02, 0.118, 1.70, 1.65, 0.32, 1.46, 0.06
   ff_hot, 1.95, 0.55, 0.069, 2.38, 2.30, 0.45, 2.04, 0.09
   fs_cold, 1.4, 1.43, 0.141, 1.68, 1.68, 0.28, 1.49, 0.09
   fs_cold, 1.95, 0.60, 0.081, 2.30, 2.24, 0.37, 2.03, 0.08
   sf_hot, 1.4, 1.49, 0.138, 1.70, 1.65, 0.31, 1.46, 0.06
   sf_hot, 1.95, 0.71, 0.073, 2.37, 2.30, 0.45, 2.04, 0.10

The largest assisted Vgs is the write driver's pull-down on the kicked bitline (gate at VDD,
source on NBL), and the largest forward body-source voltage is the NBL clamp, because NBL goes
below the bitline (-0.45 V at ff_hot, 1.95 V, with the bitline at -0.347 V).

Unassisted writes do not stay inside the supply either. At ss_cold, 1.95 V the inverted data node
of the write driver (dinb) reached 2.13 V with the old timing and 2.05 V with the new: WE rises
while dinb is held high by a minimum PMOS, and the extracted column couples 1.9 fF of WE into
dinb. The kick plate also rises about 0.09 V above VDD. These small overshoots come from the
column's wiring and were left as they are.

Failure point search not settled at ss_cold, -40 C
--------------------------------------------------

A whole ``.ci/run`` stopped the model at ss_cold, -40 C with "the failure point still moved
0.448 sigma after 8 refits". Its log shows the assisted search moving between two points at
13.06 and 13.52 sigma, 3.5 to 4.7 sigma apart: each refit weights the points near the last
failure point, and the surface fitted around one of them puts the nearest failure at the other.
The surface has two failure regions at nearly the same distance, and the search follows one
point at a time.

Fix for now: up to 12 refits. ``signoff sim signoff/finassist.toml model --corner ss_cold --at
temp=-40`` (run on 2026-12-24) settled after ten refits at 13.371 sigma, write_ber 1.8e-41, and
the run at 1.3 V at 12.002 sigma. This does not make the search find the nearer of two regions;
a search from several starts with a mixture of importance samples is the fix, and it belongs to
the error model's own repair (both write directions, every failure region).

The repair of the error model (2026-12-25) replaced that fix. The search now starts from several
directions and keeps every local failure point within 1 sigma of the nearest, importance sampling
draws from a mixture centred on all of them, and the refits end once the nearest point's distance
changes by less than 0.05 sigma from the second refit on. The last rule is what ends the search
at ss_cold, -40 C: the nearest point slides by 0.3 to 1.3 sigma along a flat valley of the
failure edge from refit to refit while its distance changes by less than 0.1 sigma.

Error model: threshold sigmas from the gate voltage
---------------------------------------------------

The model took each device's threshold sigma from the spread of the gate voltage of 400
diode-connected copies at 100 nA per square, and applied it as a shift of ``delvto``. The kit's
mismatch acts on ``delvto`` alone, and the gate voltage at constant current moves by less than
``delvto`` because of DIBL, by an amount that depends on the corner and temperature. The pass
gate's sigma came out at 52.9 to 58.1 mV over the corners and seeds, against 55.4 mV from the
kit's expression, and 400 copies carry 3.5% of sampling error.

Fix: each copy's ``delvto`` is printed, less the nominal, over 4000 copies of each size drawn with
the model's own seeds (the header's seed is removed from those decks, since ngspice keeps the
first seed it reads). The run gives 55.88, 24.11 and 23.45 mV for the pass gate, pull-down and
pull-up at every corner, within 1% of the kit's 55.45, 24.33 and 23.33 mV, and a test holds the
0.42/0.15 NMOS and PMOS to the kit's expression within 2%. The sampling error (1.1%) is carried
into an interval on every distance and rate.

Error model: one write direction
--------------------------------

The margin deck only wrote a 0 into a cell holding 1, with BL kicked. The write of a 1 puts the
other side's devices in the failing roles and kicks BLB, whose wiring differs from BL's, so its
failure region lies at a different distance and was never sampled.

Fix: the same deck runs both directions, chosen by a parameter that sets the initial states, the
mirrored data waveform and which bitline is watched. Each direction is fitted and searched as its
own surface and the two rates are summed. At fs_cold, 85 C the two distances differ by
0.06 sigma.

Error model: the ground knob beyond the kick window
---------------------------------------------------

At the reduced supply of the Monte Carlo check the bisection lowered the write driver's ground
as far as -1.5 V to find a failing cell's margin. The kicked bitline then goes far below the
-0.40 V end of the kick window, the drain junctions forward-bias and the driver's logic sees its
0 V input as partly high, so those margins came from another circuit and entered the fit.

Fix: the ground stops where the nominal cell's kicked bitline reaches -0.40 V (found by secant
steps once for each supply, mode and direction, about -0.24 V at fs_cold, 85 C with assist). A
design point whose write fails even there is moved halfway towards the origin, at most twice, and
is otherwise left out of the fit.

Error model: a bisection step finer than asked
----------------------------------------------

The margin's bisection halves a bracket that starts at 4 or 16 mV, so the bracket reaches exactly
the 1 mV resolution, and rounding left it a hair wider. Every margin therefore took one transient
more than asked (one in six or seven) and came out to 0.5 mV.

Fix: the loop ends when the bracket is within a part in 10^9 of the resolution. A test bisects a
known edge from either side to half the resolution.

Error model: both directions over the CPU budget
------------------------------------------------

The first run with both write directions, the several-start search, the knob floor and the added
checks took 741 s on one core at fs_cold, 85 C (964 transients at about 0.6 s), and about 11.5
minutes at ss_cold, -40 C with seven runs at once, against the 10 minutes allowed. The first
design was repeated for every surface, the supply search for the Monte Carlo check took up to
six supplies of three margins each, and each transient simulated fifteen unselected cells, 90 of
the deck's devices, that never change.

Fix, each measured on the same eight margins or runs:

- The fifteen unselected cells are one cell whose kit devices carry m=15. The margins came out the
  same, and a transient took a fifth of the time.
- Device bypass in the margin deck: no margin moved by more than the 1 mV bisection, and a
  transient took a quarter less.
- Every surface after the first borrows the earlier surface's shape and measures only its leading
  axes, and the supply search takes secant steps on one margin instead of a parabola through
  three.

The six sign-off runs then took 4.5 to 5.5 minutes each with seven runs at once.

ISO released before the precharge
---------------------------------

The first read timer with the isolation pair took ISO and SAE from the same NAND of the trip
and rden, so ISO fell at the clock's fall with SAE, about 1.35 ns before PRE_B. An array run at
ss_cold, 1.4 V (old column, schematic bits 0 to 14) read every bit correctly, but the high
bitline of bit 15 fell 217 to 235 mV between the SAE rise and the precharge. During the
decision the floating quad gates follow the falling tail down by about 1 V, and once the pair
conducted again they shared that charge with the high bitline before the precharge was on.

Fix: ISO is the trip held until the precharge (NAND of the trip and PRE_B), so the pair conducts
again only while the precharge restores both the bitlines and the quad gates. SAE still ends at
the fall of rden, three delay cells earlier. The read timing bench gives ISO at 90% 0.15 to
0.29 ns ahead of SAE at 10% at 1.4 V, and SAE low 2.0 to 2.7 ns before ISO falls.

ISO and SAE from one edge
-------------------------

In the same first cut SAE's NAND took ISO directly and began to switch as soon as ISO passed its
threshold, so ISO at 90% led SAE at 10% by only 25 ps at tt, and by 7 ps in the offset bench. ISO's
fall was also slow at ss_cold (0.34 to 0.38 ns) through a series pair of 2 um PMOS.

Fix: SAE takes ISO through two small inverters, the first with a 4:1 PMOS so that it switches
only once ISO is past VDD/2. The ISO driver was resized for the redrawn column's 2.1 fF of ISO
wire a column (15/4 um against 22/8 um for the old 8.9 fF).

Replica bitline cannot stop at its trip
---------------------------------------

The plan asked for a replica row that its own trip turns off, so that the replica bitline does
not swing fully. At ss_cold, 1.4 V, the replica bitline passes VDD/2 0.16 to 0.18 ns after the
replica wordline, while the kill takes another 0.33 ns to close a wordline, and the replica
bitline is at 1 to 8 mV when the wordline closes at every corner. Sixteen replica cells drain it
about ten times faster than any closing path of the same depth can act. A replica bitline left
mid-rail would keep the 16 um kill gate and the trip inverter conducting, and a slower replica
would delay the kill, which costs far more charge in the sixteen columns.

Fix: none. Only the replica bitline's wire follows the shorter column (first an 8 fF estimate,
then 9.2 fF as extracted, against 17.9 fF), which saves about 0.06 pJ a read at tt.

Data latches too late at ss_cold
--------------------------------

Kit latches with reset (dlrtp_1), open for a pulse from the write clock gate's rise to the first
delay cell, were tried in place of the sixteen data flops. DL then settles about 0.38 ns after
the write clock at tt but 2.25 ns at ss_cold, after WLEN (2.21 ns), so no slot for WE is left
between DL and the wordline. Delaying WE further gave two order errors at ss_cold. The
``sequencer`` bench measured the latches' saving at tt as only 0.05 pJ a write and 0.04 pJ a
read, where the plan expected 0.40 pJ a write: most of a flop's charge on a write goes into its
output and the DL line, which a latch drives as well. The pulse also needs seven added timing
constraints in the flow.

Fix: the flops stay. The sequencer bench now also checks that the whole DL word is still in place
as WE falls on both writes, and prints the time from the last DL bit at VDD/2 to WE leaving 10%
(``dl_to_we_ns``), which is -0.02 to -0.16 ns: each write driver first pulls the bitline of the
old data for that long. The project row data_before_write_enable judges DIN of bit 15 at VDD/2
against WE at VDD/2 and is met.

Isolation pair costs more than it saves
---------------------------------------

The plan expected the pair to save about 0.5 pJ a read net of its enable line, because the quad
took 0.42 to 0.45 V off both bitlines after each decision. Measured at tt with the ``current``
bench on the old column, the pair and the first read timer raised the supply current from
0.380 to 0.400 mA (columns 0.198 to 0.193 mA, decoder and read timer 0.068 to 0.092 mA). The
ledger of that run shows why. The quad's floating gates now fall about 1.2 V with the tail on
each read and are restored from VDD (0.72 pJ a read for sixteen columns), and on writes they
follow the pulled bitline down to about one PMOS threshold (0.46 pJ a write), so the charge the
bitlines no longer give is taken by the gates. ISO itself was 230 fF (0.76 pJ a read). A deck of
one column read at tt gave the same result: the sense amplifier draws 55.4 fC a read with the
pair against 64.9 fC without, while ISO takes 178 fC.

Fix: the pair stays, because it keeps the decision off the bitlines and the quad out of the
kick. Its cost was cut by the redrawn column's shorter ISO wire (2.1 fF a column) and a smaller
ISO driver.

Systematic offset from the quad's floating gates
------------------------------------------------

With no mismatch the ``offset`` bench gave +11.8 mV on the first column with the pair, against
+0.4 mV on the schematic, and 40 samples gave sigma 6.02 mV about a mean of +10.1 mV. The
quad's gates float and fall about 1 V during the decision, so any difference in their fixed
capacitance becomes offset, about 45 mV a femtofarad. On the redrawn column the extraction gives
sbl 4.60 fF and sblb 4.69 fF, most of the difference on the coupling to VDD (0.51 against
0.64 fF), and the nominal offset is +5.5 mV.

Fix: not yet made. The two gate nets must agree within about 0.02 fF, as set_drain and
reset_drain do. The offset sigma meets its limit with the mean included in each sample.

Kick spread on the short bitline
--------------------------------

The redrawn column with the old MIMs (Cb 19 fF, Cg 15 fF) gave -0.226 V at ss_cold, 1.4 V and
-0.396 V at ff_hot, 1.95 V on the column alone, 4 mV inside the deep end. Scaling the ratio
alone could not hold 49 mV inside both ends, because the spread between the 1.4 V cap-low and
1.95 V cap-high corners was 160 to 170 mV against the 152 mV that leaves. Runs of the
``column_boost`` row with Cb and Cg from 15 to 20 fF and 12 to 28 fF showed the spread falling
as Cg's share grows (169 mV at 15/12 fF, 145 mV at 18/24 fF).

Fix: Cb 18.7 fF and Cg 25.4 fF. The column alone gives -0.205 V to -0.351 V and the macro's
``boost`` bench -0.202 V to -0.343 V, 49 mV or more inside both ends of the window. Cb is
about 2% smaller than before, so the kick's charge is about as before.

Redrawing the column short
--------------------------

The column was redrawn so that only the precharge, the write pull-downs and holds and the
isolation pair touch the bitline, at its ends, with mirrored cell pairs that share a bitline
contact. Each step was kept only with DRC and LVS clean. The slips on the way:

- pull_bl and pull_blb shared one track with their risers on the wrong sides, which shorted them
  to clamp_g (LVS). A shared track now needs each riser on its own side.
- The two-column cell needs every port labelled in its own top cell, not inside the column
  instances. The labels moved up, numbered by bit.
- The access-gate NPC pads of two mirrored cells came 0.19 um apart against 0.27 um. One NPC box
  now runs from the contact row to each pad and merges with its mirror.
- Dropping the far substrate tap of a cell pair, and leaving the clamp and kick row untapped,
  broke Magic's latch-up rule (LU.2). The tap stays, strapped under the bitline on local
  interconnect, and a tap strip runs below the kick row.
- BOOST grew from 4.1 to 5.8 fF while the kick rows' gate channels faced away from each other.
  Facing them brought it back to 4.4 fF.
- With the kick devices beyond the bitline's end their risers grew long, and nbl went from 7.9 to
  20.6 fF and plate from 5.0 to 11.4 fF. Moving the clamp and kick rows next to the MIM landing
  gives 11.7 and 9.6 fF, mostly plate to nbl coupling in parallel with Cb.

The result is 118 um tall and 851 um2 against the 640 um2 aim. Every net takes its own track in
every channel, so reaching the aim needs channels shared between facing rows or a narrower pitch
with a redrawn cell.

Quad gates behind the bitline at ISO
------------------------------------

With ISO raised two gates after the trip, the quad's gates were still following the falling
bitline through the pair when ISO cut them off. The ``plot_read`` runs showed 193 mV between the
quad's gates against 544 mV between the bitlines at ss_cold, 1.4 V, and 215 against 400 mV at
tt, 1.8 V, so the sense amplifier got about half of the split that the read_split row measured.
The gates lag the bitline by a time constant of about 0.15 ns at ss_cold.

Fix: two long-channel inverters between the trip and ISO hold the pair on until the gates have
settled on the frozen bitlines (387 mV on the quad against 409 mV between the bitlines at
ss_cold, 328 against 352 mV at tt). The bitlines then share the quad's charge, so their split at
SAE is the settled one, about a fifth smaller than before at the fast corners (204 mV against
255 mV at ff_hot, 1.4 V, in the read timing bench). Read access grows by about 0.6 ns at ss_cold.

An array run at ff_hot, 1.4 V, then gave a least settled split of 112 mV against the 150 mV of
the read_split row. At that corner the replica bitline passed VDD/2 0.04 ns before the addressed
wordline rose, so the wordline pulse (0.14 ns) was set by the kill path's gates alone, and taking
four cells off the replica wordline moved the split by 1%. The replica row's driver PMOS was
then cut from 2.5 to 1.6 um, so that the replica row no longer leads the addressed row. The
array run at ff_hot, 1.4 V, gives a least split of 297 mV, and the read timing bench 365 mV at
ff_hot and 817 mV at ss_cold, 1.4 V. The larger swing costs about 0.15 pJ a read at tt.

Bitline droop measured into the precharge
-----------------------------------------

The bitline_droop row first ended its window where PRE_B fell through VDD/2. An array run at
ff_hot, 1.4 V, with the slower replica row gave 33 to 34 mV on most reads but 64 mV on the first
read of each pass. The waveform of a ``plot_read`` run at the same corner showed the high bitline
losing 26 mV to leakage between SAE and the clock's fall, and then a further 55 mV as PRE_B
fell: at its 50% point the equaliser and the precharge PMOS already conduct, and with a 300 mV
split the equaliser pulls the high bitline towards the low one. That fall is the precharge's own
and not a droop before it.

Fix: the window ends where PRE_B leaves 90% of VDD, before any precharge device conducts. The
limit is unchanged.

Unassisted writes further above the supply on the redrawn column
----------------------------------------------------------------

The ``boost`` bench of the fresh-clone CI run of 386db42 gives a largest unassisted gate-source
voltage of 2.12 to 2.14 V at 1.95 V (2.03 to 2.05 V before the column was redrawn), across the
hold PMOS whose gate is the write driver's inverted data node. That node is driven by a minimum
inverter, and the extraction of the redrawn column couples it by 1.35 fF to hold_bl and 1.18 fF
to WE, which both switch as a write starts, so it now dips about 0.19 V below ground. ASSIST low keeps every device within
1.95 V only up to about 1.77 V, against 1.85 V before.

Fix: not made. The node's coupling must be found in the extraction and the node shielded or its
inverter strengthened, and the datasheet states the lower supply meanwhile.

Planted fault patch out of date
-------------------------------

The fresh-clone CI run of 386db42 failed in its planted faults: the patch of
kick_plate_wrong_tap carries the write driver's MIM lines as context, and those lines changed
when Cb and Cg were re-centred, so the patch no longer applied. Every fault patch had been checked
against the layout script, but this one, which touches only the write driver's netlist, was not.

Fix: the patch was remade against the present write driver, and every patch in tests/faults now
applies to the tree (``patch --dry-run`` on a copy). On a copy with the remade patch,
``signoff sim signoff/finassist.toml model --corner ss_cold,fs_cold --at temp=-40,85`` misses
write_ber at three of its four points (4.3e-5 at fs_cold, 85 C, 8.2e-7 at fs_cold, -40 C, and
4.0e-9 at ss_cold, 85 C), so the fault is caught. That run was made alone, not in a whole CI run.
