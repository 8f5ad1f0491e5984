.. ============================================================================
.. design_notes.rst    Design failures, their causes and fixes
.. ============================================================================

=======================
guidewave design notes
=======================

1 Design failures
=================

Each failure met while the first cut was designed is kept below with its
cause, fix and the run that showed it. Figures are from the schematic
(transistor level). Block benches ran at tt unless a corner is named.

1.1 Signal path
---------------

The following failures were met on the signal path, on its own block bench
(benches/signal_chain.sp, with stand-ins for the bias and the loop sinks).

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - R_in 36.7 ohm against 21 ohm
     - gm/ID of the 20 uA/um unit is only about 10.5. The sinks gave 2.5 mA
       instead of 3.0 mA at VDS = 0.2 V, and the replica's 1 kohm output
       impedance let the common-gate gate follow the source.
     - Common-gate device widened to 80 UCG fingers (400 um), main sink
       raised to 33 UN units, 0.6 pF of cap_cmim on vcg in each input stage.
     - 31.2 ohm at tt, still above the plan's 21 ohm.
   * - Stage poles at 6 to 8 GHz against 18 GHz
     - The kit's gate-drain overlap is about 0.5 fF/um and fT is 33 to
       36 GHz at the current densities that fit a 0.3 V load drop at
       1.08 V, so one pair gives about 18 GHz of gain-bandwidth.
     - Cross-coupled capacitors of 37 fF, no larger than the overlap, cancel
       the Miller capacitance of each pair and the buffer. Ladder retuned for
       the slower stages (L_int 1.16 nH).
     - Bandwidth 3.55 GHz at 56.4 dBohm, tt. Unmet, see section 2.
   * - Tails starved at ss_cold
     - Tail VDS was 0.08 V in the first pair and 0.09 V in the buffer at
       1.08 V, which gave 55.3 dBohm at ss_cold and a buffer gain of 1.0 at
       ss_hot.
     - Lower current density in the first pair, a smaller drop in the second
       and a wider buffer pair. Tails now hold 0.13 V and 0.19 V.
     - 56.5 dBohm at ss_cold on the block bench.
   * - Neutralisation pushed into peaking
     - A search over the cross-coupled capacitors reached 4.9 GHz at
       56.9 dBohm with 150 fF, four times the overlap, through negative input
       capacitance.
     - Rejected, and the capacitors are held at the overlap value, because
       anything larger is peaking that the specification does not allow.
     - Back to about 3.6 GHz.
   * - Transimpedance and bandwidth lost at ss with the real bias
     - The constant-gm reference gives 67 uA per unit at ss_cold and 79 uA at
       ss_hot. The pairs run denser than the reference and the buffer's gain
       is gm times an off-chip 50 ohm, so neither tracks the rppd.
     - Gain margin placed in the buffer and the first pair (attempt 4).
     - 56.3 dBohm at ss_hot, ac.
   * - Ladder tuned at tt
     - The first-cut ladder gave 2.1 GHz at the common-gate node at ss_hot.
     - Retuned at ss_hot and checked for peaking at ff_cold.
     - ac at ss_hot.
   * - Ladder tuned for -3 dB closed the eye
     - A flat response to 3 GHz with a sharp edge (-9 dB at 4.5 GHz) rings,
       and the eye fell to 23 to 34%.
     - L_int cut from 1.1 to 0.7 nH, at a cost of 0.5 GHz at the ss corners.
     - eye 57.8% at tt.
   * - Peaking above 1 dB at ff_cold
     - L_int of 1.3 nH or more (1.04 and 1.37 dB).
     - Smaller L_int.
     - 0 dB at ff_cold.
   * - Second pair's tail below saturation
     - The first pair drops 0.47 V, so the second pair's tail sits at 0.09 V
       (0.08 V at ss_cold) and its current follows the headroom more than
       vbn. With every tail held above 0.13 V the best found was 3.07 GHz at
       ss_cold, and tt and ff_cold fell below the first cut.
     - Open. The tail is kept as it is and the case is noted in its netlist.
     - bias bench, tt and ss_cold.
   * - ngspice has no sgn() and rejects meas on vdb(a, b)
     - Control-language limits.
     - x/abs(x), and measurements taken on let vectors.
     - Bench runs voided by signoff until fixed.

1.2 Bias, offset loop and trim DAC
----------------------------------

The following failures were met on the bias and loop benches
(benches/startup.sp and benches/loop_block.sp, the latter with a 950 ohm
stand-in for the signal chain).

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - Bias trimmed to the wrong current
     - The bias resistor was tuned against a sensing device at VDS = VDD,
       which reads 14% high, so the vbn diode fell to 89 uA.
     - Tuned from the diode's own current (7.3 um of rppd).
     - 99.7 uA at tt, loop gain back above 10.
   * - A plain fold cannot give the loop gain
     - Transconductance per sink current is bounded by the pair's gm/ID, and
       10.5 mS on 0.3 mA needs gm/ID of 35. A first NMOS bleed magnified tail
       starvation and channel-length modulation about four times.
     - A half-size replica pair returns each side's DC current at dioa and
       diob, so the PMOS fold carries only the DAC current and the signal.
       Pair widened to 4 units a side at half density.
     - Loop gain 10.2 to 18.4 over the corners.
   * - Low corner above 1 MHz at ff_cold
     - bcs passives cut R_F C_F to 0.675 of nominal while the loop gain rises
       to 18.4.
     - R_F raised from 320 to 400 kohm.
     - 0.95 MHz at ff_cold.
   * - Search settling too slow
     - A 0.5 um bypass gate gave a 5.4 MHz crossing at ss_hot, about 135 ns
       to settle against 60 ns.
     - Bypass gate widened to 1.5 um.
     - 14.4 MHz, 51 ns at ss_hot, search margin 76 deg at ff_cold.
   * - DAC midscale step of 0.72 LSB
     - With equal 2 um switches the MSB unit's drain sat 0.17 V below the
       LSB's.
     - Switch widths scaled with the bit weight.
     - 1.00 LSB.
   * - Loop range overstated
     - A first measurement with 150 mV of overdrive counted sinks in triode.
     - Range taken as the largest difference with both sinks saturated.
     - 286 uA at ss_hot.
   * - meas results lost across analyses
     - ngspice drops a meas vector when the next analysis starts.
     - Values carried across analyses in set variables.
     - loop_block bench.
   * - Search-mode margin 59.7 deg at ff_cold after the gain split of
       attempt 4
     - The new signal path carries 4.7 dB more transimpedance at ff_cold, so
       the bypassed loop crossed unity higher, among the mirror poles.
     - Bypass gates narrowed from 1.5 to 1.0 um, which lowers the search
       crossing in proportion. The dark wake run at ss_hot, the slowest
       search, still trims to 0.4 mV.
     - pm_search_deg 68.8 at ff_cold, loop bench.

1.3 Sequencer and comparator
----------------------------

The following failures were met on the comparator bench, the sequencer's
Icarus benches and the smoke bench of the sequencer through d_cosim.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - Comparator hysteresis
     - The NAND latch loaded the StrongARM outputs with a capacitance that
       depended on the stored state, so +1 mV after a -1 mV decision kept q
       low.
     - Two small inverters on each side ahead of the latch.
     - q_correct = 1, comparator bench, tt.
   * - Comparator offset sigma 2.2 mV
     - A strong tail and short latch devices, where the 2 nm length draw
       dominates.
     - Weak 4 um tail, NMOS latch 8/0.5 and PMOS latch 6/0.35.
     - 1.74 mV from 11 samples in a scratch run, decision 0.83 ns at tt.
   * - Control-language comparisons in the comparator bench
     - ngspice takes > and < as redirections and does not expand {vdd}.
     - gt and lt, and vdd measured from a node.
     - comparator bench.
   * - PWL td= rejected on a current source
     - ngspice 45 does not accept td= there.
     - tools/prbs.py writes every time as {t_start + t}.
     - benches/prbs7.spice.
   * - Icarus 13 rejected automatic variables in an always block and crashed
       on fork and join_any with disable fork
     - Simulator limits.
     - The testbench records edges in module-level always blocks.
     - The first SystemVerilog search bench, since replaced by the cocotb
       bench (section 7).
   * - Reset never fired in the testbench
     - pd initialised high at time 0 gives no edge.
     - The bench raises pd at 0.5 ns. The RTL was not at fault.
     - The first SystemVerilog search bench, since replaced by the cocotb
       bench (section 7).
   * - Sampled noise too large for the offset limit
     - With the 190 MHz input filter the comparator sampled 2.1 mV rms of
       output noise (estimate from .noise, tt). Three times that on top of
       the worst offset sample (5.8 mV) gave 12.1 mV against 10 mV.
     - Filter capacitors raised from 0.33 to 1.3 pF, 52 MHz, which still
       settles within the 60 ns of a trial.
     - 1.29 mV rms, 9.6 mV with the worst sample, noise and wake at tt.

1.4 Whole front end
-------------------

The following failures were met on the benches of the whole front end.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - Kit standard cells defined twice
     - The configuration included the kit's standard-cell netlist, which
       signoff already supplies.
     - Include dropped from [spice].
     - eye, tt.
   * - Coil gain run lost its first figure
     - A let vector belongs to the plot of its analysis, and the second ac
       run made a new plot current.
     - The ratio reads ac1.bw_coil.
     - ladder, tt.
   * - .noise saved no data
     - A save list restricted to the outputs left the noise analysis with
       nothing to write.
     - No save list in the noise deck.
     - noise, tt.

1.5 Gain tracking and tail headroom
-----------------------------------

Each pair's tail and the buffer's tail now follow a second constant-gm cell
(the gm cell in bias.spice), which runs one 5 um finger at the pairs' density.
A tail replica per stage, on that stage's own inputs, turns the cell's current
into the stage's tail gate voltage (vt1, vt2, vtb). The following failures were
met on the way. Figures are from the schematic. Runs named as a cell deck were
single-block decks outside the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - A plain 4:1 gm cell at the pairs' density moved gm R from 0.87 to
       1.04 over the corners
     - The drain of the 4-finger device follows VDD, and its DIBL at
       L = 0.13 um shifts the 0.1 V that sets gm. With that drain held at the
       diode's voltage the spread fell to 0.92 to 0.97. Body effect and the
       PMOS length each moved it by less than 1%.
     - Cascode XGC on the 4-finger device, its gate from two diodes in weak
       inversion.
     - gm R 0.79 to 0.87, cell deck at tt, ss_cold, ss_hot and ff_cold.
   * - Cascode branch in triode at ss_cold
     - With the cascode gate stacked on a one-finger diode, the PMOS feeding
       it kept 19 mV at 1.08 V.
     - Both diodes 16 fingers wide, so the stack sits lower.
     - 78 mV on that PMOS at ss_cold, cell deck.
   * - Second pair's tail at 18 mV at ss_cold with the tails on the new cell
     - The cell first ran at 35 uA/um, where VGS is 0.69 V at ss_cold, and
       the first pair kept its 0.53 V drop at tt, so its current starved the
       second pair. 55.3 dBohm at ss_hot.
     - Cell moved to 24 uA/um (XGRS 5.3 um). Loads resized for a drop of
       0.28 V at ss_cold in either pair.
     - Tails 0.16 and 0.16 V at ss_cold, 57.2 dBohm at ss_hot, ac.
   * - Buffer tail at 0.123 V at ss_cold
     - The second pair's 0.26 V drop left the buffer's 41 uA/um input too
       low.
     - Second load cut and the buffer widened from 26 to 28 fingers.
     - 0.141 V, bias, ss_cold.
   * - Bandwidth 2.41 GHz and eye 49.9% at ss_cold after the first
       re-split
     - The second pair's 176 ohm load into the 130 um buffer became the
       slowest node (3.3 GHz on its own).
     - Gain moved from the second pair into the buffer (2.3 cell units a
       finger, 121 ohm load), and every cross-coupled capacitor raised to
       just below its pair's Cgd (50, 38 and 78 fF).
     - 2.97 GHz and 52.2% at ss_cold, ac and eye.
   * - Start-up 172 ns at ss_hot
     - The gp net carries every PMOS gate of the cell and its copies, about
       13 pF at L = 1 um, and the cell's own loop settles slowly near its
       operating point.
     - PMOS length 0.7 um (half the gate area).
     - 80 ns at ss_hot, startup.
   * - Tail currents read 30% high at ss_hot
     - The sensing units in the startup bench held their drains at the tt
       tail voltages.
     - Each sensing drain follows its stage's tail node.
     - 3.94 mA against 3.97 mA in the pair, startup, ss_hot.
   * - First replica loop gain of 13 dB at ss_cold in the loop bench
     - The bench held the first pair's inputs 0.38 V below VDD, 0.12 V under
       the real common-gate output at 1.08 V, so the replica's tail sat in
       triode.
     - Inputs held at 0.8 V, within 60 mV of the common-gate output at every
       corner.
     - 29 dB, loop, ss_cold.
   * - Wider buffer for better tracking at ss_hot
     - 32 fingers at 2.0 cell units gave 0.4 dB more transimpedance but
       loaded the second pair's output.
     - Rejected.
     - 2.75 against 2.97 GHz at ss_cold, ac.
   * - Lower cell density for more gain per volt of drop
     - At 21 uA/um the buffer lost current with the cell, and the slower
       pairs cost bandwidth.
     - Rejected.
     - 56.1 dBohm at ss_hot, 2.65 GHz at ss_cold, ac.

   * - Transimpedance 55.5 dBohm with ss devices and bcs passives at 85 C,
       1.08 V
     - The bcs resistors raise the gm cell's current by 30%, so the pairs run
       denser and their tails fall to 0.10 V, and the common-gate stage loses
       1.7 dB, more than its load's spread. The buffer makes up 0.7 dB.
     - Open, listed as a crossing below the specification's 56 dBohm. It gave
       53.8 dBohm before this work.
     - ac at that crossing, outside CI.

The transimpedance now spreads 2.3 dB over the four corners, against 8.1 dB
before. The remaining loss at ss_hot is mostly in the buffer, whose gm at
56 uA/um falls faster with temperature than the cell's at 24 uA/um. At the
other crossings it is 56.1 dBohm (ff, 85 C, 1.08 V, against 56.8 before),
57.7 dBohm (ss with bcs passives, 0 C) and 58.0 to 58.5 dBohm (tt with either
passive extreme), all from the ac deck outside CI.

2 Attempts at the bandwidth row
===============================

The bandwidth row (at least 5 GHz with the 1.5 pF photodiode, every corner)
is missed after the four attempts below. Each attempt was analysed before it
was simulated. Attempts 2 to 4 ran on the whole front end with the real bias,
loop and DAC, through ``signoff sim`` of the ac bench at the four corners.
Each attempt has a record in runs/ (bandwidth_attempt_1.txt to
bandwidth_attempt_4.txt) with what was changed, the commands that were run
and the figures at every corner as they were recorded then.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Attempt
     - Idea and expected figure
     - Simulated figure (schematic)
   * - 1
     - First cut as planned: 80-finger common-gate stage, two pairs near
       their best fT within a 0.3 V drop, buffer at 9 mA, overlap-sized
       neutralisation, ladder retuned for R_in near 31 ohm.
     - 3.55 GHz at 56.4 dBohm on the block bench at tt. With the real bias
       3.54, 2.28, 2.32 and 3.82 GHz at tt, ss_cold, ss_hot and ff_cold, and
       52.1 dBohm at ss_hot, because the constant-gm reference gives 67 to
       79 uA per unit at the slow corners while the pairs, denser than the
       reference, lose 22 to 24% of their gm.
   * - 2
     - Spend the unused power: more buffer current (its load is the fixed
       50 ohm, so current buys gain), wider tails, ladder retuned at ss_hot.
       When current and width scale together a self-loaded pair's pole does
       not move, so the expected gain is in transimpedance, with 3.1 to
       3.3 GHz at ss_hot.
     - 3.47, 3.13, 3.20 and 3.61 GHz, 56.4 dBohm at ss_hot, 1.04 dB of
       peaking at ff_cold.
   * - 3
     - Device choice at the limiting poles. The common-gate output holds
       355 fF, 230 fF of it the common-gate device's own drain, and the
       second pair's output carries the buffer's 220 fF. Expected 3 to 5%.
     - 3.55, 3.15, 3.22 and 3.72 GHz. Halving the common-gate width raised
       R_in as much as it saved, and a narrower buffer starved its tail.
   * - 4
     - A new gain split from a gain-bandwidth budget: gain where it costs
       least (buffer 2.0, first pair 3.7), the second pair kept at 2.5 since
       the buffer loads it, and the common-gate stage at 5.2 mA into 74 ohm.
       At 56 dBohm at ss_hot the three amplifier poles average about 5.2 GHz,
       so 3.3 to 3.5 GHz is the ceiling of any split. Ladder retuned for the
       eye (L_int 0.7 nH), because a ladder tuned for the -3 dB point closed
       the eye to 34%.
     - 3.74, 2.77, 2.83 and 4.14 GHz, transimpedance at least 56.3 dBohm and
       eye opening at least 51.8% at every corner, 39.4 mW at tt.

After the later changes to the bypass gates and the comparator's input
filter, the whole run of signoff/guidewave.toml gave 3.78, 2.83, 2.89 and
4.17 GHz with 56.2 dBohm at ss_hot. With every stage's current made to
track the rppd loads (section 1.5) and the core extracted with its C_int
resized (section 4), the ac bench gives 3.89, 3.08, 3.09 and 4.24 GHz at
tt, ss_cold, ss_hot and ff_cold (``signoff run signoff/guidewave.toml``,
core extracted; 3.15, 2.31, 2.31 and 3.86 GHz with ``signoff sim ...
--schematic``). These changes were repairs of other findings and are not
counted as attempts at this row.
With the sink mirror of section 5.2.7 the sign-off run gives 3.91, 3.10,
3.12 and 4.25 GHz (core extracted), and the schematic 3.17, 2.32, 2.32 and
3.88 GHz (runs/schematic_ac.txt).

2.1 Why the row is out of reach
-------------------------------

The amplifier alone is measured by the drive bench (benches/drive.sp). A
test current enters INP with no photodiode or pad on the pin, so it passes
L_int unchanged and flows straight into INA, and the ladder takes no part.
The bench prints the -3 dB corner of the common-gate node, of the gain
stage's output and of the whole amplifier, each against its own 100 MHz
level, and the input node's resistance (from the real part of its
admittance at 100 MHz) and capacitance (from the imaginary part at 1 GHz).
The figures below are from ``signoff sim signoff/guidewave.toml drive``
at each corner, with the core extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common-gate node (GHz)
     - Gain stage output (GHz)
     - Whole amplifier (GHz)
     - R_in (ohm)
     - C_in (pF)
     - Z_in at 4 GHz (ohm)
   * - tt
     - 4.51
     - 2.61
     - 2.62
     - 20.9
     - 1.25
     - 14.5 - j8.5
   * - ss_cold
     - 4.08
     - 2.46
     - 2.45
     - 24.4
     - 1.21
     - 15.9 - j10.6
   * - ss_hot
     - 4.00
     - 2.44
     - 2.43
     - 23.8
     - 1.30
     - 15.2 - j10.3
   * - ff_cold
     - 5.03
     - 2.74
     - 2.74
     - 18.1
     - 1.21
     - 13.5 - j7.0

A third-order Butterworth ladder with its corner at 6.5 GHz is 0.8 dB down
at 5 GHz, so the amplifier behind it may lose at most 2.2 dB there. Three
equal real poles lose 2.2 dB at 5 GHz when each sits at 11.7 GHz, which is
an amplifier bandwidth of 6.0 GHz. The amplifier reaches 2.4 to 2.7 GHz,
about 2.3 times too little. The ladder is retuned to peak against this droop
(L_int 0.7 nH), which lifts the whole response to the figures of the ac
bench, but no further than 1 dB of peaking at ff_cold and an open eye
allow.

The amplifier's poles are bounded by the devices. The kit's NMOS carries
0.6 fF/um of gate-drain overlap and reaches 30 GHz fT at the 35 uA/um that
a 0.3 V load drop allows at 1.08 V, so a pair that drives a pair like
itself gives about 14 GHz of gain-bandwidth. Behind a 74 ohm common-gate
load, 56 dBohm needs a chain gain near 10 at the worst corner. Poles of
11.7 GHz at the first landing's pair gains of 3.7 and 2.5 would need 43 and 29 GHz of
gain-bandwidth from the two pairs, two to three times what they give, and
a chain of real poles with the gain that 56 dBohm needs peaks near 3.4 GHz
at any stage count. The common-gate node is not the limit: a 140 um
common-gate device halves the input node's capacitance at the same R_in
and lifts that node from 4.0 to 6.5 GHz, yet the whole then reaches only
3.3 to 3.6 GHz, because the pairs still limit it.

The row therefore stays printed as unmet with its best figure. Inductive
peaking or a different device (the npn13G2 input stage of later work)
would be needed, and the specification allows neither in this design.

3 CPU time of the benches
=========================

The time of one run of each long bench is given below. It is the wall time
of each run in the whole ``signoff run signoff/guidewave.toml`` with the
core extracted, in which eight runs shared the eight cores, so it stands
close to the CPU time. The first landing's figures were measured with
``signoff sim`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - First landing
     - Now
   * - eye
     - 65 s
     - 2.6 min
   * - wake
     - 2.8 min
     - 3.0 to 3.3 min
   * - system
     - 2.8 min
     - 8.1 to 8.9 min

The wake run is capped at a 0.5 ns step, which took it from 3.4 to
2.2 CPU-minutes on the first landing's circuit (section 5.1). About 60% of
its Newton iterations follow the sequencer's clock edges. The system run
grew with its 3 us of mean light, which lets the full filter settle at
every corner before the pattern starts. The whole guidewave run took
24 minutes on the 8 cores, about 170 CPU-minutes, of which the 36 wake and
4 system runs take about 150. The aims of 1.5 CPU-minutes a wake run and
150 CPU-minutes for the whole of CI are missed and pending.

A wake run took about 9200 time points over its 1.6 us, 5200 to 6300 a
microsecond in every part of the run, in power-down, during the search and
after READY alike. The clock's 50 ps edges set the step, about 20 points an
edge. Two further attempts were made on one nominal tt run each, with the
core extracted and two runs sharing the machine:

.. list-table::
   :header-rows: 1

   * - Attempt
     - CPU time a run
     - Result
   * - The sequencer's clock gated by READY in the analog top (an
       sg13g2_lgcp_1 after an inverter on READY)
     - 185 s against 145 s
     - Slower, because the pin's edges still switch the gate's latch and
       the step follows them. Not kept.
   * - PD released at 20 ns in place of 100 ns, and the run ended at
       1.45 us in place of 1.6 us, which still starts the measurement's
       window 500 ns after READY
     - 172 s against 189 s
     - Kept. wake_us, offset_mv, offset_before_mv and step_mv print the
       same (0.42115 us, 0.46948, 0.47063 and 14.9 mV), and step_glitch_mv
       1.8658 against 1.8661 mV, because the operating point is already the
       power-down state.
   * - The system deck likewise released PD at 20 ns, and held the mean
       light 2 us in place of 3 us, three and a half closed-loop time
       constants at ss_hot once the sink mirror is 2 to 22 (section 5.2.7)
     - 7.8 to 8.9 min a run with the four corners side by side, against
       about 9 min a run in the CI run before
     - Kept. No bit error at any corner, eyes 58.1, 52.4, 54.2 and 58.6%
       at tt, ss_cold, ss_hot and ff_cold, and the light's drift over the
       last 500 ns before the pattern 1.3 mV at most (ss_cold), against
       light steps of 34 to 41 mV (system, core extracted).

.ci/run now also runs the two configurations side by side, so that the
core's DRC, LVS and extraction overlap the front end's simulations.

With both kept, the model bench, the flow and the new fault added, and the
two configurations side by side, ``bash .ci/run`` in a fresh clone with an
empty HOME took 26 min 21 s on 8 cores. The run times of the guidewave
configuration's simulations, each from its start to its log's end, added
up to about 186 minutes: 36 wake runs 122, 4 system runs 36, 4 eye runs
10, the three faults 5, the flow 2.3 (two threads) and the rest 10. Runs
that shared cores count their waiting there.

With the shorter system deck of the table above, .ci/run took 24 min 30 s
on 8 cores, within the 25-minute aim, and 165 CPU-minutes (164.0 user and
1.4 system, printed by .ci/run from the shell's ``times``). A later run of
the same benches, with only a Python refactor between them and the same
figures, took 22 min 21 s and 150.1 CPU-minutes (148.8 and 1.3). The
150-minute aim stays missed and pending, by a margin that lies within the
machine's spread from run to run.

4 Drawn core
============

4.1 Layout
----------

The core is one cell, ``core``, drawn by layout/core.py from the kit's
PCells. Its schematic is spice/core.spice, which holds both input stages and
the gain stage. Every device size and net is kept in one table at the top
of the script, and the GDS is rebuilt with ``make layout``.

The NMOS devices stand in six rows, listed below from the bottom, each closed
by its own ptap guard ring. The rows share their ring sides, so the rings
form one grounded mesh. Each matched device is split into two multi-finger
instances a side and placed in common-centroid order, with a shorted dummy
finger at each end of the row. The side at the ends of a row gets the longer
buses, so the order alternates between rows (A B B A in the cg row, B A A B
in the others) and each pair of nets carries about the same wiring.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Row
     - Instances, left to right
     - Notes
   * - tail2
     - 56 fingers of 4/0.5 um
     - shared, centred, gate on vt2
   * - tail1
     - 72 fingers of 4/0.5 um
     - shared, centred, gate on vt1
   * - sink
     - B 28, A 28, A 27, B 27 units of 4/0.5 um
     - 55 units a side cannot split evenly, so the centroids differ by half
       a unit
   * - cg
     - A 55, B 55, clamp A, clamp B, B 55, A 55 fingers of 5/0.13 um
     - the clamps are mirrored about the centre line
   * - pair1
     - B 9, A 9, A 9, B 9 fingers of 5/0.13 um
     - L = 0.13 um
   * - pair2
     - B 7, A 7, A 7, B 7 fingers of 5/0.13 um
     - L = 0.13 um, beside the capacitors

Sources and drains are strapped in Metal2 over each instance and tapped onto
Metal3 buses that run along the row, gates are joined by a poly bar with a
Metal1 strap above the fingers, and sources on VSS run straight down in
Metal1 to the ring. Vertical Metal4 trunks join the rows and the passives.
Side A trunks lie left of the centre line and side B trunks mirror them on
the right. Shared nets (vcg, vss, vbn, tail1, tail2) have a trunk on each
side and stand between the gain nodes as shields.

The capacitors (cap_cmim) stand beside the two pair rows, which are
narrower than the trunks' reach, the side A set left and the side B set
right, with each plate brought down through a kit via stack. A band of
Metal3 tracks above them joins them and the rppd loads above the band to
the trunks. Tracks of the gain nodes are separated by grounded tracks, and
side A and side B nets that never cross the centre share a track.

Every port is labelled on metal in the top cell: the trunk nets on Metal4,
pd, vt1 and vt2 on their Metal3 buses, vdd on its Metal2 rail. The core
measures 142.3 x 75.5 um (core.area_um2 = 10744). The C_int capacitors,
drawn 11.25 x 20 um to stand as tall as the gate decoupling capacitors,
widen it by 7 um against the first landing.

4.2 Checks
----------

signoff/core.toml checks the cell with the kit's KLayout deck, Magic and
netgen, and runs its one row on the whole front end with the core extracted
(benches/core_ac.sp, the other blocks from their schematics). The netlist
that it simulates is signoff's extraction with the fingers merged
(section 4.5).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC
     - no violation
   * - LVS
     - 134 devices and 15 ports match
   * - Extraction
     - capacitance only, 711 fF of wiring in all
   * - Layout fault
     - tests/faults/core_finger_swap.patch, caught by LVS

4.3 Design failures
-------------------

The failures below were met while the core was drawn. DRC and LVS are from
``signoff run signoff/core.toml --only drc,lvs``, and bandwidth figures from
``signoff sim signoff/core.toml ac --corner tt`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - 40 Cnt.g, 34 Cnt.h and M1.a, M1.c, M1.c1, M1.d, V1.c1 errors
     - Single 0.13 um fingers (the clamps and the dummies of the 0.13 um
       rows) got a gate bar no wider than the gate, so their contacts stood
       outside the poly and Metal1.
     - The gate bar and its strap reach 0.2 um beyond the outer contacts.
     - 0 errors, drc.
   * - 28 V3.c1 errors
     - The Metal3 pad under the VSS trunk's pair of Via3 was 0.5 um wide.
     - Pad widened to 0.8 um.
     - 0 errors, drc.
   * - V1.a and V2.a, one error each
     - Via corners were snapped to the grid one by one, which made a
       0.185 um via.
     - The centre is snapped first.
     - 0 errors, drc.
   * - LVS short between cga and gain_p, and between cgb and gain_n
     - Once the buses were trimmed, a Metal2 stub of the rd load met the
       Metal2 stub of a c2 plate in the band.
     - The low end of each load is strapped in Metal2 along its pin, and its
       stubs stay inside the trunks' reach, clear of every capacitor stub.
     - match, lvs.
   * - One M2.b error at the clamp
     - With the buses spread, the clamp's inb strap came within 0.085 um of
       its own gate stub.
     - The spread is limited so that every strap clears the gate stubs.
     - 0 errors, drc.
   * - Bandwidth 1.94 GHz extracted against 3.78 GHz on the schematic
     - Every bus ran the full width of the core, and the band put gain nodes
       side by side (cga to gain_n 19 fF, across a gain of about 9).
     - Buses trimmed to their outermost taps, grounded tracks between the
       gain nodes in the band.
     - 2.62 GHz, core ac, tt, extracted.
   * - Bandwidth 2.66 GHz extracted
     - Buses 0.3 um apart in the rows (ina to inb 20 fF, cga to cgb 11 fF)
       and trunks of the gain nodes side by side.
     - Row buses spread as far as the shortest device allows, band tracks
       1.3 um apart, trunks 2.0 um apart with shared nets between the gain
       nodes.
     - 2.84 GHz, core ac, tt, extracted.
   * - Eye 34.2% at ss_cold and 35.6% at ss_hot with the core extracted,
       against 50%
     - The wiring adds about 100 fF to cga and cgb, half of it in the
       common-gate device's own strips, and 40 fF to the pair-1 outputs.
       The extraction's one device a finger adds drain capacitance in the
       kit's model as well (section 4.5). The bandwidth falls from 2.83 to
       2.14 GHz at ss_cold.
     - None in the layout. The layout key stays out of the models
       configuration until the schematic has the margin.
     - eye, ss_cold and ss_hot, extracted (make core-extracted).
   * - ``make layout`` stopped at the port labels once the gain stage was
       re-biased
     - The tails moved from vbn to their own gates (vt1, vt2) with 72 and
       56 fingers, and the loads and cross-coupled capacitors changed, while
       the script's device table still held the first sizes. No bus carried
       vt1 or vt2.
     - Device table brought to spice/core.spice (r1 3.15 um, r2 2.52 um,
       c1 5.7 um, c2 5.0 um). The fault patch was regenerated at the moved
       lines.
     - 0 errors, match, fault caught, ``signoff run signoff/core.toml``.
   * - Eye 45.4% at ss_cold and 46.1% at ss_hot on the schematic, once its
       wire estimates followed the extraction (51.0% at tt)
     - The estimates grew by 67 fF from ina to cga, by 30 fF on cga and on
       midp and midn, and by 27 fF on gain_p and gain_n. The bandwidth fell
       from 3.81 to 3.36 GHz at tt and to 2.53 GHz at ss_cold. The
       amplifier alone (drive) reaches 2.10 GHz at ss_hot, against 2.59 GHz
       extracted.
     - None found in the ladder: C_int from 3 to 11 um square gave 46.7 to
       45.4% at ss_hot, and L_int of 0.55 and 0.85 nH gave 44.8 and 41.4%.
       Open (section 4.4).
     - eye, ss_hot, schematic, C_int and L_int edited in a copy.
   * - Bandwidth 3.31 GHz extracted against 2.53 GHz on the schematic at
       ss_cold, with the same wiring
     - signoff's extraction gives every device pre_layout = 0. The kit's
       model then drops 9 nm of gate overlap (0.14 fF/um a side) because it
       expects the extraction to supply the gate-to-contact fringe, and
       Magic's netlist holds little of it (cga to vcg 10 fF over 550 um of
       common-gate fingers). The schematic with pre_layout = 0 on every core
       device gives 3.33 GHz.
     - None. The schematic is the pessimistic bound and the extraction the
       optimistic one, and both are reported.
     - ac, ss_cold, schematic and extracted.
   * - Input node 1.03 pF on the extracted core at ss_hot against the
       ladder's 1.27 pF
     - The 67 fF from ina to cga appears negative at ina through the
       stage's gain of +3.4, and pre_layout = 0 takes the common-gate
       device's source overlap (about 75 fF) off the node as well.
     - C_int from 8 to 15 um square (1.27 pF at tt, drive). The eye rose
       from 53.3 to 55.8% at ss_cold and from 54.9 to 57.4% at ss_hot
       (12 um gave 54.7 and 56.2%). The core grew from 10253 to 11310 um2,
       and to 10744 um2 once the same area was drawn 11.25 x 20 um.
     - eye, ss_cold and ss_hot, extracted.
   * - Bias and start-up benches stopped on the extracted core
     - The bias bench probed the gain tails at their place before the core
       was formed, and the start-up bench loaded vt1 and vt2 with the
       gain_stage subcircuit, which the extracted netlist does not hold.
     - The start-up bench loads the bias with the whole core. Both benches
       read the tails by the spelling of the netlist in use, which
       core_wires tells apart.
     - 0.82 V and 0.147 V at ss_cold (bias), 57 ns at tt and 80 ns at
       ss_hot (startup), extracted.

4.4 Extracted figures
---------------------

signoff/guidewave.toml simulates the core from its layout (section 4.5), and
``signoff sim signoff/guidewave.toml BENCH --schematic`` simulates its
schematic with the wire estimates below. ``make core-extracted`` runs ac and
eye both ways at every corner into runs/core_extracted.txt, from which the
table below is taken. signoff/core.toml gives the same transimpedance.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - zt_dbohm schematic
     - zt_dbohm extracted
     - bw_ghz schematic
     - bw_ghz extracted
     - opening_pct schematic
     - opening_pct extracted
   * - tt
     - 58.25
     - 58.26
     - 3.27
     - 3.97
     - 52.5
     - 61.3
   * - ss_cold
     - 58.36
     - 58.37
     - 2.38
     - 3.21
     - 43.1
     - 55.8
   * - ss_hot
     - 56.79
     - 56.79
     - 2.39
     - 3.24
     - 43.9
     - 57.4
   * - ff_cold
     - 59.11
     - 59.11
     - 3.93
     - 4.29
     - 54.9
     - 60.1

Every eye run gave 0 bit errors. The extracted core peaks by 0.07 dB at
ff_cold, and its coil gain (ladder, tt) is 1.88. The bias bench gives the
same operating point both ways at ss_cold: 0.82 V at the common-gate output
and 0.147 V on the lowest tail.

The schematic misses the eye limit at both ss corners, and the extracted
core meets it with 5.8 points to spare. The two differ in the device model
only. signoff's extraction gives every device pre_layout = 0, with which the
kit's model leaves out 9 nm of gate overlap that it expects the extraction
to supply as gate-to-contact fringe, and Magic's netlist holds little of it.
The common-gate device alone then carries about 75 fF less at each of its
source and drain. C_int was sized for that extracted core, and with 8 um
the schematic was still at 45.4% and 46.1%. The figures of this section
belong to that revision. The kit expects an extractor to supply the
fringe, and Magic does not, so the sign-off netlist now keeps
pre_layout = 1 on every MOS and every extracted figure since comes from
it (section 11).

The table below gives the wiring capacitance of each core net in the
extraction (all of it, to every other net) against the estimate that
spice/afe.spice now carries. Estimates marked core count only where
core_wires = 1, and the others also cover the way to the next block.

.. list-table::
   :header-rows: 1
   :widths: 16 18 30 36

   * - Net
     - Extracted (fF)
     - Estimate (fF)
     - Largest part
   * - ina, inb
     - 126, 127
     - 67 to cga, 58 to vss, core
     - cga 68 fF, vss 26 fF, vbn 11 fF
   * - cga, cgb
     - 108, 105
     - 67 to ina, 40 to vss, core
     - ina 68 fF, vss 13 fF, vcg 10 fF
   * - midp, midn
     - 41, 39
     - 40, core
     - vss 17 fF, tail1 12 fF
   * - gain_p, gain_n
     - 27, 26
     - 27 core and 10
     - vss 11 fF, tail2 9 fF
   * - vcg
     - 111
     - 110 core and 50
     - vss 67 fF
   * - vbn
     - 76
     - 75 core and 100
     - vss 54 fF
   * - vt1, vt2
     - 49, 38
     - 50 and 40 core, 30 each
     - vss 36 fF, 28 fF

Most of the coupling between cga and ina lies in the common-gate device
itself. Its Metal1 source and drain strips stand 0.35 um apart along all
550 um of each side's fingers, and Magic counts about 0.1 fF/um there, so
about 55 fF of it does not depend on the wiring. The same holds for the pair
strips (midp to tail1 12 fF, gain_p to tail2 9 fF). The wiring that a
redrawn bus or trunk could still save is about 25 fF on cga and 15 fF on
each gain node, a few percent of those nodes. It was not redrawn, since the
extracted eye meets the limit and the schematic's shortfall comes from the
device model.

4.5 Fingers in the extracted netlist
------------------------------------

Magic gives every finger as a device of its own (ng = 1) with its share of
the junction areas. With the kit's PSP model such a device carries more
drain capacitance than the same fingers as one instance. A deck of the
common-gate device alone (tt, drain at 0.8 V, gate at 0.8 V, source at
0.2 V, 1 GHz) gives 326 fF at the drain for one instance with ng = 110 and
437 fF for 110 instances with ng = 1, at the same total areas and the same
11.4 mA. The kit's model notes that an extractor must adjust given areas
for ng itself.

``make extracted`` therefore runs ``signoff extract`` and
layout/merge_fingers.py, which writes build/extracted/core_merged.spice. It
merges the fingers of each device that the schematic holds as one
multi-finger instance (the common-gate devices, pairs and tails) into one
instance with its finger count, the summed width and the summed junction
areas, taking each finger's drain and source by the schematic's
orientation. Devices that the schematic holds apart stay apart, so the 110
sink units keep their own mismatch draws, and every wiring capacitor,
resistor, capacitor and dummy of Magic's netlist is kept as it is. The
netlist also sets core_wires = 0. The core's configurations name it by
their extracted key, and signoff checks that it matches the schematic and
holds at least half of Magic's capacitance (it holds all 711 fF).
tests/test_merge_fingers.py checks the merge on a known netlist.

The table below compares the two netlists with C_int at 8 um, at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Core netlist
     - opening_pct
     - Eye run, CPU s
     - Wake run, CPU s
   * - schematic with wire estimates
     - 51.0
     - 102
     - 275
   * - Magic's extraction, one device a finger
     - 47.4
     - 212
     - 625
   * - same, fingers merged
     - 59.2
     - 105
     - 290

With C_int at 15 um square (the area drawn now), Magic's netlist as it is
gives the figures below on the whole front end (``-D core_netlist=`` with a
copy of it that sets core_wires = 0), against the merged netlist.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - bw_ghz, one device a finger
     - bw_ghz, merged
     - opening_pct, one device a finger
     - opening_pct, merged
   * - tt
     - 2.90
     - 3.97
     - not run
     - 61.3
   * - ss_cold
     - 2.16
     - 3.21
     - 36.1
     - 55.8
   * - ss_hot
     - 2.15
     - 3.24
     - 36.8
     - 57.4
   * - ff_cold
     - 3.78
     - 4.29
     - not run
     - 60.1

The eye runs of Magic's netlist took 239 and 205 s of CPU at ss_cold and
ss_hot, against 126 and 112 s merged. The transimpedance is the same within
0.01 dB.

The merged netlist costs 3% more CPU than the schematic in an eye run and
5% more in a wake run (nominal, tt), against 2.1 and 2.3 times for Magic's
netlist. The wake run's cost is set by the wake deck's 0.1 ns step, as
before.

5 Trim path and wake run
========================

5.1 Design failures
-------------------

The failures below were met on the trim path, the comparator and the wake
and system benches. Every figure is from the schematic (transistor level
with estimated wire loads) and from ``signoff sim`` of the bench and corner
named. Sample N is the run with the fixed mismatch seed N.

.. list-table::
   :header-rows: 1
   :widths: 20 30 28 22

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - Offset after trim 4.5 mV rms at ss_hot against about 2 mV at tt,
       worst 6.7 mV (wake, ss_hot, sample 4, 4.0 mV before trim)
     - The comparator's own offset at ss_hot. In every sample the search's
       decisions give one consistent threshold, and the offset after trim
       lies inside that threshold's bracket, so the search ends where the
       comparator flips. The code each sample ends on is off the ideal
       code (from the offset before trim and the measured LSB) by the
       threshold over the LSB, up to 8 codes. Eight fixed-seed samples of
       the comparator alone at the macro's common mode give 4.9 mV rms at
       ss_hot.
       At 1.08 V the input pair gives the latch little gain, so the 2u/0.13u
       precharge devices (4.3 mV threshold draw) dominate.
     - Precharge devices 16u/1u at the same W/L. Latch devices of four
       times the area, an input pair of four times the area, a 16 um tail
       and a tail delayed behind the precharge were tried on the comparator
       alone and gave 4.0 to 7.8 mV rms on 4 to 8 samples.
     - Comparator alone (comparator_offset, ss_hot, cmdrop 0.185 V, 8
       samples): 4.9 to 1.8 mV rms. Wake, ss_hot, same 8 samples: 4.5 to
       1.35 mV rms, worst 6.7 to 2.57 mV (section 5.2).
   * - Memory from the last decision suspected
     - The precharge was thought to need 70 ns.
     - None needed. The nodes precharge in under 1 ns, and the threshold
       after a high and after a low decision agree within the bisection's
       0.19 mV step in every sample.
     - comparator_offset, ss_hot, 8 samples, memory_mv = 0. Ramp of
       +-6 mV up and down at tt: same flip point within 0.24 mV.
   * - Trials not settled at ss_hot
     - The DAC current enters after the loop filter, so each code step
       first moves the output by about (1 + T) times its final change and
       then settles with the search loop's time constant, 5.5 ns at tt but
       18 ns at ss_hot, where the bypass gates are weakest. 60 ns leave up
       to a third of a 16 LSB step at the strobe.
     - Open. In all 32 samples the offset after trim still lies inside the
       threshold bracket read at the strobes, so no sample ended on another
       code because of it, and the last trials settle within 0.6 mV. A
       bypass whose resistance is set by an rppd resistor, with the gates
       only switching it, would hold the search loop's speed over the
       corners.
     - wake, ss_hot, sample 1: code 56 read -4.9 mV at its strobe and
       settles at -3.1 mV.
   * - DAC step 12 times its final change at tt (step_peak_mv 178 for
       step_mv 14.7, wake, tt, sample 1)
     - Not a switching glitch. The output follows the DAC current through
       the mirrors within 2 ns, before the bypassed filter can respond, and
       the peak over the final change follows the loop gain (about 14 at
       tt, 5 at ss_hot, 25 at ff_cold). With the drive made make-before-break the peak is still
       13 to 17 times the step over the 8 tt samples (12 to 16 before), so
       the switching itself is not what shows.
     - Switch gates from a cross-coupled NAND pair per bit, so one switch
       closes before the other opens. The plan's target (glitch no larger
       than the final change) is not met, and needs the DAC ahead of the
       filter's pole.
     - wake, tt and ss_hot, step_mv and step_peak_mv in section 5.2.
   * - DAC step still 13 to 17 times its final change with the
       make-before-break drive
     - The DAC current entered at the PMOS diodes, after the loop filter,
       as found above.
     - The DAC units now sink from nodes sena and senb, which sit behind a
       trim resistor from each output and ahead of the filter. Filter and
       sensing gates draw no DC current, so the DAC current flows in the
       trim resistors only and shifts the sensed output. A code step then
       enters like a reference step and settles with the loop's own
       response. A bit's high current goes to side B, so a higher code
       still lowers OUTP.
     - Peak within 0.5 % of the final change at every corner (wake,
       nominal run of each corner, section 5.2.4).
   * - Loop sinks at 619 uA a side at tt (342 uA before) and no loop range
       once the DAC left the PMOS diodes
     - The replica returned the whole pair current, so the DAC's mid-code
       current had been the diodes' standing bias. Returning 60 % of the
       pair current left 69 uA in each diode, nine times that in each sink,
       and the sinks out of saturation.
     - The replica's return devices are 80 um of the replica diode's 100
       um, which leaves 20 % of the pair current in each diode.
     - Sinks 619 uA a side and range 0 with 60 um. Sinks 338 uA and
       range 549 uA with 80 um (loop_block, tt, schematic, outputs 0.23 V
       below VTERM).
   * - LSB from 0.70 mV (ss_cold) to 1.19 mV (ff_cold) with an rppd trim
       resistor, span 44 mV at ss_cold
     - The DAC unit follows the constant-gm bias, whose current goes as
       1/(mu R^2), so unit current times an rppd goes as 1/(mu R). The
       former injection, through the pair's gm, spread 0.82 to 1.06 mV
       over the 32 samples.
     - The trim resistor is a PMOS in triode with its gate at VSS. Its
       resistance rises at the slow, low-supply corners, where the unit
       current falls. With its well at VDD rather than at its source the
       spread narrows further.
     - loop_block, schematic, outputs 0.23 V below VTERM, dac_lsb_mv at
       ss_cold, tt, ff_cold: rppd 2u/3u 0.70, 0.95, 1.19. PMOS 20u/0.5u,
       well at source: 0.93, 1.07, 1.12. Well at VDD: 1.06 at ss_cold,
       1.21 at ff_cold, 1.28 at ss_hot.
   * - LSB 1.37 to 1.54 mV on the whole front end with the PMOS sized on
       the stand-in (26u/0.5u)
     - The triode resistance follows its source, the output common mode.
       The macro's outputs sit 0.32 to 0.49 V below VTERM, the stand-in's
       0.23 V, so the PMOS had less gate drive in the macro.
     - PMOS 42u/0.5u. The stand-in's outputs now follow the macro's level,
       0.74 V at 1.08 V to 0.84 V at 1.32 V. A fixed 0.42 V below VTERM
       left them 0.1 V low at the ss corners, where loop_block then gave
       1.24 and 1.31 mV an LSB and a 4 MHz search crossing.
     - wake, nominal, schematic, 26u/0.5u: step_mv 24.62 at ff_cold and
       21.85 at ss_hot for 16 LSB (peak 24.79 and 21.85).
   * - Eye opening 43.5 % at ss_cold in the system bench (50.6 % before)
       with a 42u/0.5u trim PMOS
     - The triode's channel, about 150 fF to its grounded gate (an
       estimate from the gate area), hangs on each output, whose node otherwise carries 80 fF of pad and wiring.
     - Trim PMOS 11u/0.13u at the same W/L, 15 times less gate area.
     - system, ss_cold, schematic: bit_errors 0, opening_pct 43.5 with
       42u/0.5u, bit_errors 0, opening_pct 49.7 with 12.5u/0.13u (section 5.2.3).
   * - Trim span 41.5 mV at ss_cold with a 42u/0.5u trim PMOS, short of
       50 mV
     - The LSB spread 1.45 to 1 over the corners (0.66 mV at ss_cold,
       0.95 mV at ff_cold), wider than the 1.26 to 1 that an LSB of at most
       1 mV with a span of at least 50 mV allows.
     - Trim PMOS at minimum length (11u/0.13u), whose resistance follows
       the unit current more closely, then widened to 12.5u to centre the
       LSB.
     - wake, nominal, schematic, 11u/0.13u: step_mv 16.64 at ss_cold,
       16.71 at tt and 15.64 at ff_cold for 16 LSB. 42u/0.5u: 10.54, 14.26
       and 15.22. Final figures in section 5.2.5.
   * - Wake run 3.4 CPU-minutes
     - ``.tran 0.1n 1.6u`` without a step cap takes tstep as the cap.
     - Cap 0.5 ns. On one tt sample, where the 0.5 ns cap took 123 s, a 1 ns
       cap took 119 s, Gear integration 130 s and more, KLU 121 s, trtol 7
       130 s and a smooth clock with no breakpoints 135 s. About 60 % of the Newton iterations follow the clock's
       320 edges (6056 iterations in the first 300 ns with the clock, 2263
       without), so the 1.5 CPU-minute aim is missed.
     - wake, tt, 8 samples: 204 s to 130 s a run, results in
       runs/wake_step.txt. Final circuit 160 s (section 5.2.2).
   * - d_cosim stopped on a time reversal with a 0.5 ns cap
     - With a 10 ps output delay, an output that Icarus makes inside a
       longer step makes d_cosim cut the step back to it. When the retry
       also fails, ngspice lands before Icarus's time.
     - Sequencer output delay 1 ns, longer than any step, so the output is
       posted after the step and no step is cut back.
     - No "time reversal" and no "XSPICE time is behind vtime" in any wake
       or system run since (section 5.2). Before, 2 to 19 messages of the
       latter in every 0.1 ns run.
   * - Mean light too short in the system bench
     - 1 us of mean light is 1.5 closed-loop time constants of the full
       filter at ss_hot (about 0.7 us with wcs passives, an estimate from
       the loop gain and R_F C_F), so about a fifth of the light's step was
       left when the pattern started.
     - 3 us of mean light.
     - system, every corner, light_drift_mv in section 5.2.

5.2 Results
-----------

5.2.1 Offset after trim
~~~~~~~~~~~~~~~~~~~~~~~

``make offset-spread`` runs the wake bench at the four corners, each with
its nominal run and 8 fixed-seed mismatch samples, and writes every
sample's search to runs/offset_spread.txt. The signed offsets after trim
are summarised below (wake, schematic). The threshold bracket of every
sample contains its offset after trim, and no sample's decisions disagree
with each other.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset after trim, rms
     - Worst
     - Worst before trim
     - Worst wake-up
   * - tt
     - 1.91 mV
     - 3.83 mV
     - 17.0 mV
     - 0.664 us
   * - ss_cold
     - 1.88 mV
     - 3.97 mV
     - 16.7 mV
     - 0.663 us
   * - ss_hot
     - 1.35 mV
     - 2.57 mV
     - 16.7 mV
     - 0.663 us
   * - ff_cold
     - 2.08 mV
     - 4.00 mV
     - 16.2 mV
     - 0.661 us

Over all 32 samples the offset after trim is 1.82 mV rms and 4.00 mV at
worst, against the specification's 10 mV (before this work 2.8 mV rms and
7.0 mV at worst). The 12 NAND cells of the
make-before-break drive change the order of the mismatch draws, so sample
N at tt, ss_cold and ff_cold is not the circuit of the same seed before
this work. At ss_hot the draws were taken after that change, so the
comparator's precharge is the only difference between the two sets below
(wake, ss_hot, schematic).

.. list-table::
   :header-rows: 1

   * - Sample
     - Before trim (mV)
     - After trim, 2u/0.13u precharge (mV)
     - After trim, 16u/1u precharge (mV)
   * - 1
     - 16.71
     - -2.08
     - -0.52
   * - 2
     - -11.14
     - -0.78
     - -0.78
   * - 3
     - 7.01
     - 5.67
     - 2.57
   * - 4
     - 4.02
     - 6.74
     - 0.07
   * - 5
     - -12.81
     - 2.14
     - 2.14
   * - 6
     - -1.78
     - 5.88
     - -0.24
   * - 7
     - 0.67
     - -5.97
     - -1.17
   * - 8
     - 10.28
     - -2.54
     - -0.99

The spread above is of the circuit with the DAC at the PMOS diodes. It was
not run again with the DAC ahead of the filter. Only the nominal run of each
corner (section 5.2.4) and samples 1 and 2 at ss_hot exist so far. These two
samples end at 2.78 and 0.03 mV after trim (4.48 and 6.43 mV before), with
first steps of 16.64 and 18.76 mV (wake, ss_hot, schematic).

5.2.2 Wake run cost
~~~~~~~~~~~~~~~~~~~

The wake run was timed on the 8 tt samples at the same circuit, before
and after the step cap, while other simulations shared the machine
(runs/wake_step.txt). wake_us moved by at most 1 ns (the sequencer's new
output delay), offset_mv by 0.1 uV and offset_before_mv by 10 uV.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU time a run
     - Co-simulation messages
   * - ``.tran 0.1n 1.6u``, 10 ps output delay
     - 204 s
     - 2 to 19 "XSPICE time is behind vtime" a run
   * - ``.tran 0.1n 1.6u 0 0.5n``, 1 ns output delay
     - 130 s
     - none

A run of the final circuit, with the make-before-break cells and the larger
precharge devices, took 160 s at tt (nominal run, on the same shared
machine). The 1.5 CPU-minute aim is missed, because the clock's edges, not
the cap, now set the step.

5.2.3 System bench
~~~~~~~~~~~~~~~~~~

Each corner was run once (system, schematic). light_step_mv is the output's
first step when the mean light comes on, and light_drift_mv its change over
the last 500 ns before the pattern. A run now takes 6.4 to 8.7
CPU-minutes against 2.8 before, most of it for the 2 us of extra mean light
(runs/system_corners.txt).

.. list-table::
   :header-rows: 1

   * - Corner
     - bit_errors
     - opening_pct
     - light_step_mv
     - light_drift_mv
     - CPU time
   * - tt
     - 0
     - 56.8
     - 54.7
     - 0.002
     - 386 s
   * - ss_cold
     - 0
     - 50.6
     - 40.7
     - 0.445
     - 521 s
   * - ss_hot
     - 0
     - 52.4
     - 32.3
     - 0.381
     - 467 s
   * - ff_cold
     - 0
     - 57.5
     - 72.0
     - 0.000
     - 499 s

With the DAC ahead of the filter and the 12.5u/0.13u trim PMOS, ss_cold was
run again (system, schematic): bit_errors 0, opening_pct
49.7, light_step_mv 41.2 and light_drift_mv
0.347.

5.2.4 First trim step
~~~~~~~~~~~~~~~~~~~~~

step_mv is the output's change over the first trial (code 32 to 48 or 16),
step_peak_mv its largest distance from the starting level and
step_glitch_mv its largest excursion outside the span between the two
levels. The table gives them with the DAC at the PMOS diodes and with the
DAC ahead of the filter and the 12.5u/0.13u trim PMOS (wake, nominal run of
each corner, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - step_mv, at the diodes
     - step_peak_mv, at the diodes
     - step_mv, ahead of the filter
     - step_peak_mv, ahead of the filter
     - step_glitch_mv, ahead of the filter
     - wake_us, ahead of the filter
     - offset_mv, ahead of the filter
   * - tt
     - 15.3
     - 226.4
     - 14.70
     - 14.71
     - 1.89
     - 0.422
     - 0.46
   * - ss_cold
     - 13.3
     - 110.4
     - 14.62
     - 14.62
     - 1.35
     - 0.430
     - 0.50
   * - ss_hot
     - 15.9
     - 90.6
     - 15.91
     - 15.91
     - 1.37
     - 0.441
     - 0.56
   * - ff_cold
     - 16.6
     - 424.5
     - 13.77
     - 13.83
     - 2.36
     - 0.418
     - 0.43

The step now settles without overshoot beyond 0.5 % of its final change.
The remaining glitch, 1.4 to 2.4 mV, is of the size of the moved DAC current
in the two 50 ohm loads (about 2 mV at tt), which the outputs see directly at the
instant of the step, against the final change. The wake-up time fell from
0.58 us to 0.42 to 0.44 us, because no trial leaves the output more than 5 mV
from its final level after the search. No wake or system log of this work
holds "time reversal".

5.2.5 Trim span and LSB
~~~~~~~~~~~~~~~~~~~~~~~

The LSB on the whole front end is step_mv over 16 (wake, nominal, schematic)
and the span is 63 LSB. loop_block gives the same figures on the stand-in
signal chain with its outputs at the macro's level (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - LSB, wake
     - Span, wake
     - dac_lsb_mv, loop_block
     - dac_span_mv, loop_block
   * - tt
     - 0.919 mV
     - 57.9 mV
     - 0.936 mV
     - 59.0 mV
   * - ss_cold
     - 0.914 mV
     - 57.6 mV
     - 1.109 mV
     - 69.9 mV
   * - ss_hot
     - 0.994 mV
     - 62.6 mV
     - 1.028 mV
     - 64.7 mV
   * - ff_cold
     - 0.861 mV
     - 54.2 mV
     - 0.864 mV
     - 54.4 mV

In the nominal runs the LSB is at most 1 mV and the span at least 50 mV
at every corner, but the LSB at ss_hot has less than 1 % of margin, and
the two mismatch samples at ss_hot give 1.04 and 1.17 mV from their first
steps (section 5.2.1), so the LSB target is still missed there. The former
injection gave up to 1.09 mV over the same corner's samples. The
stand-in reads more at the ss corners. Its outputs sit about 16 mV below
the macro's there, where the triode has the least gate drive, so its DAC
figures are a check of the block, and the wake bench's are the ones that
count. A 13u trim PMOS would move
every LSB down by about 4 %, to about 0.96 mV at ss_hot and 0.83 mV at
ff_cold (an estimate from the 11u and 12.5u runs).

5.2.6 Loop margins
~~~~~~~~~~~~~~~~~~

The loop bench was run at every corner with the DAC ahead of the filter
(loop, schematic). The trim resistors add no visible pole.

.. list-table::
   :header-rows: 1

   * - Corner
     - dc_loop_gain
     - pm_deg
     - pm_search_deg
     - pm_tail_deg
   * - tt
     - 13.48
     - 94.5
     - 87.0
     - 93.4
   * - ss_cold
     - 10.23
     - 95.9
     - 92.3
     - 93.7
   * - ss_hot
     - 8.37
     - 97.1
     - 94.1
     - 97.0
   * - ff_cold
     - 19.77
     - 93.1
     - 74.2
     - 93.1

The DC loop gain stays under the target of 10 at ss_hot. It was 7.51
there before this change (loop, ss_hot, schematic, pm_deg 97.9), so the
shortfall is not the trim path's. With the sensing-pair mirrors crossed
(the loop polarity fault) the loop bench prints pm_deg and pm_search_deg
of -180 deg at every corner, a failing margin.

The eye at ss_cold opens 50.8 % (eye, ss_cold, schematic, bit_errors 0),
against the datasheet's 51.9 %, because each trim PMOS still hangs about
10 fF of channel on its output.


5.2.7 Loop gain
~~~~~~~~~~~~~~~

The sink mirror went from 2 to 18 to 2 to 22, four more 4/0.5 sink units a
side at the same 19 uA each, so every unit keeps its drain headroom. The
DC loop gain at ss_hot rose from 8.37 to 10.22 and the search margin at
ff_cold fell from 74.2 to 68.0 deg (loop, schematic blocks, core
extracted). The extra 75 uA a side flows through the common-gate devices,
which moved the input stage's output at ss_cold from 0.820 to 0.816 V and
the lowest tail from 0.1470 to 0.1466 V (bias), the transimpedance at ss_hot
from 56.79 to 56.78 dBohm (ac), the loop range at tt from 720 to 860 uA
(range) and the eye at ss_cold from 54.0 to 54.1% (eye). The system bench
gave no bit error at ss_cold and ss_hot (52.6 and 54.0%), and the wake
bench's 8 samples at ss_hot an offset after trim of at most 5.05 mV. The
figures of every corner are those of the sign-off run in the README: DC loop
gain 16.5, 12.5, 10.2 and 24.2 at tt, ss_cold, ss_hot and ff_cold.

6 Behavioural model
===================

6.1 Structure
-------------

model/guidewave.va is a continuous-time Verilog-A module compiled by
OpenVAF (make model). Its ports are INA, INB, OUTP and OUTN, so the
photodiode, bond, pad and L_int stay the bench's own SPICE, and
model/afe_model.spice puts it in place of the analog top with the same
ports. The signal path is differential:

.. list-table::
   :header-rows: 1

   * - Part
     - Equation in the model
     - Fitted from
   * - Input stages
     - I_A = Y_D (V_A - V_B) / 2 + Y_C (V_A + V_B) / 2, each admittance
       G_inf + (G_0 - G_inf) / (1 + s tau) + s C
     - V(ina) - V(inb) and V(ina) + V(inb) per unit current into INA,
       50 MHz to 10 GHz
   * - Input stages and first pair
     - a_1 (1 + s tz_1) / (1 + s t0_1 / q_1 + (s t0_1)^2) on V_A - V_B
     - V(midp) - V(midn) over V(ina) - V(inb)
   * - Second pair
     - a_2 / (1 + s tp_2)
     - V(gain_p) - V(gain_n) over V(midp) - V(midn)
   * - Buffer
     - a transconductance gm_b with drain admittance go_b + s co_b and its
       idle current into the board's loads
     - two runs, one driven at INA and one at the drains, solved together
   * - Comparator input
     - s cx and a series branch gx, tau_x (its input filter)
     - the comparator's input current
   * - Offset loop
     - R_t, then R_F (with R_byp in parallel when bypassed) into C_F, the
       sensing node's capacitance c_sen, and sinks gm_l / (1 + s tau_l)
       on V(fltp) - V(fltn)
     - the loop input's admittance with the filter full and bypassed, the
       sinks' current for a differential drive of the gates, and the DAC
       currents and trim drops at the operating point
   * - Trim DAC
     - i_unit (1 + e_k) 2^k a bit, to side B when set
     - the DAC currents at code 32

Offsets before trim enter as ios_sink (sinks, at the inputs), vos_mid and
vos_gain (pairs, at their outputs), vos_b (buffer), vos_s (sensing pair)
and e0 to e5 (DAC bits). The comparator's offset is added by the search.

6.2 Fit
-------

model/fit.py wires the blocks as the architecture connects them, not through
spice/afe.spice, so that a slip in the analog top is not absorbed by the
fit. The loop is closed at DC through 1 MH coils and opened at AC by 1 F
capacitors on the sensing gates, so the fit sees the macro's own operating
point and the forward path alone. One deck holds bias, core, buffer, loop,
DAC and comparator with the analog top's wire estimates outside the core,
the board's output loads and IBIAS from its PMOS mirror. It is simulated
three times at the corner (drive at INA, drive at the sensing gates, drive
at the buffer's drains) and once more with the filter bypassed.

The model bench (model/bench.py) then runs the ac bench's own deck twice at
the same corner, on the transistors and on the model, and prints both
figures, bw_error_pct and zt_error_db. A bench run takes about 25 s.

6.3 Design failures
-------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - Model bandwidth 7.4% low at ss_hot
     - Each stage fitted alone as real poles and a zero (common gate two
       poles and a zero, pairs one pole), each 1 to 1.8% low near the edge,
       and the errors added up.
     - The input stages and the first pair fitted together up to midp and
       midn as one biquad with a zero, which the linearised fit found with
       poles at 4.1 +- 2.6j GHz (tt). A grid start and a fixed-step simplex
       replaced the single start, and the fit weighs 0.5 to 8 GHz three
       times.
     - bw_error_pct 2.3, 3.4, 7.4 and 0.4 before, 0.18, 0.26, 0.09 and 0.01
       after at tt, ss_cold, ss_hot and ff_cold (model bench, core
       extracted).
   * - Model bandwidth 5% low after the loop's input capacitance was added
       at the output
     - The 64 fF that the loop's input shows at GHz sits behind the 430 ohm
       trim resistor, not on OUTP.
     - c_sen on the sensing node behind r_t.
     - Part of the figures above.
   * - Filter capacitance fitted as 93 pF
     - A series RC read the DAC drains' 0.5 uS at the sensing node as part
       of the filter.
     - The fit holds a conductance beside the series RC (11.1 pF and
       403 kohm at tt).
     - fit_error_filter 0.034.

6.4 Agreement
-------------

The table gives the model bench at every corner (core extracted), from
``signoff run --release signoff/guidewave.toml`` in the CI's fresh clone.
zt_error_db is 0.021 to 0.041 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, dBohm
     - Model, dBohm
     - Transistors, GHz
     - Model, GHz
     - bw_error_pct
   * - tt
     - 58.26
     - 58.23
     - 3.905
     - 3.901
     - 0.11
   * - ss_cold
     - 58.36
     - 58.34
     - 3.099
     - 3.094
     - 0.15
   * - ss_hot
     - 56.78
     - 56.76
     - 3.117
     - 3.123
     - 0.20
   * - ff_cold
     - 59.11
     - 59.07
     - 4.250
     - 4.251
     - 0.02

The model's DC loop gain follows from its parameters as gm_l / Y_D(0)
times the DC gain of the chain and the buffer into its load. At tt it is
15.5 with the 2 to 22 mirror, against 16.5 from the loop bench of the same
run (12.8 against 13.5 with the 2 to 18 mirror), a check that the loop's
parts are in place.

6.5 Long runs
-------------

Each long run fits the model at its corner first (tools/model_runs.toml)
and is recorded with its command in runs/.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - Record
   * - PRBS15 at 10 Gb/s, 100 uA pp, loop settled at the 50 uA mean, 31767
       bits judged
     - ss_cold: eye 50.8%, no bit error, wander 2.64 mV (4.5% of the
       58.1 mV swing). tt: 54.4%, none, 3.23 mV (5.2%)
     - make model-prbs15, runs/model_prbs15.txt
   * - 1000 fixed-seed draws, search by the sequencer's algorithm
     - Before trim 3.95 to 4.57 mV rms, at worst 15.2 mV (ss_hot). After
       trim 1.80 to 1.86 mV rms, at worst 6.11 mV (tt), none of the 4000
       draws over 10 mV, and no code at a rail
     - make model-offsets, runs/model_offsets.txt, runs/offset_draws.csv
   * - Bandwidth against R_s, 0 to 10 ohm, tt
     - 4.16 GHz at 0 ohm to 2.92 GHz at 10 ohm, within 0.3% of the
       transistors' 4.17 and 2.93 GHz (make rs-sweep)
     - make model-rs-sweep, runs/model_rs_sweep.txt

Baseline wander is the spread of the decision level (midway between the
mean one and the mean zero) over windows of 511 bits. The draws' sigmas
come from the kit's mismatch terms (A_VT over the root of the area, 2 nm of
length and 4 nm of width an instance) applied to each device's size and
gm/ID in spice/, except the comparator's 1.74 mV, which its own bench
measured. The sigmas at the output before trim are checked against the
transistors' 32 samples in 6.6.

6.6 Offsets against the transistors
-----------------------------------

The table sets the model's 1000 draws at each corner against the
transistors' 8 samples of the same sign-off run (runs/model_offsets.txt and
runs/offset_spread.txt).

.. list-table::
   :header-rows: 1

   * - Corner
     - Before trim, rms, model / transistors (mV)
     - After trim, rms, model / transistors (mV)
     - After trim, worst, model / transistors (mV)
   * - tt
     - 4.16 / 3.14
     - 1.81 / 1.57
     - 6.11 / 2.88
   * - ss_cold
     - 4.54 / 7.76
     - 1.82 / 2.31
     - 5.81 / 5.38
   * - ss_hot
     - 4.57 / 6.28
     - 1.86 / 2.15
     - 6.10 / 5.05
   * - ff_cold
     - 3.95 / 3.80
     - 1.80 / 1.67
     - 5.66 / 2.56

The offsets after trim agree. Before trim the slow corners' transistor
figures are higher, mostly from sample 8, which gives -18.5 mV at ss_cold
and -15.3 mV at ss_hot. Without it ss_cold's rms is 4.5 mV. The model's
sigmas take the devices' gm/ID at tt, so they do not follow the lower loop
gain of the slow corners beyond what the fitted gains carry.

6.7 Planted fault
-----------------

The common-gate sink mirror halved, the slip first planned, cannot move a
figure of the model: the fit follows the patched block, and only the
bandwidth row, already out of reach, moves. The planted slip is therefore
in the analog top: the buffer's tail on the second pair's tail line vt2 in
place of vtb (tests/faults/buffer_tail_line.patch). It lowers the
transistors' transimpedance by 1.0 to 1.6 dB but moves their bandwidth by
only 0.7 to 1.1%, because the buffer's pole lies far above the band, so
model_agreement cannot see it. model_transimpedance, a row of the
project's own, holds zt_error_db within 1 dB, and the patched copy gave
1.64, 1.54, 1.03 and 1.41 dB at tt, ss_cold, ss_hot and ff_cold (model
bench, core extracted), against 0.02 to 0.03 dB unpatched.

7 Sequencer bench and flow
==========================

tb/test_gw_sequencer.py is a cocotb bench of rtl/gw_sequencer.sv in Icarus
around tb/gw_loop_model.py, a Python model of the loop, DAC and comparator
(output offset falling by the LSB per code, per-bit unit errors, a
comparator with its own offset that resolves some ns after the strobe, and
first-order settling within the trial). Its seven tests make 2964 checks
with fixed seeds and print failures = 0. The planted sense fault gives 595.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - An unresolved comparator made the trim code unknown
     - DECIDE stored comp as it came, so an X or Z at the strobe went into
       the code and through d_cosim to the DAC.
     - Only a clean high keeps the bit, so an unresolved comparator clears
       it.
     - test_unresolved_comparator, 6 failures before and 0 after.

flow/run.sh takes the sequencer through OpenROAD-flow-scripts on
ihp-sg13g2 at 100 MHz and times the routed block with the slow and fast
Liberty and a 5% derate on the flow's SPEF: setup slack 4.60 ns (PD's
5 ns bound), hold slack 0.075 ns at fast, no routing violation, 141 cells
(runs/flow.txt). The flow extracts one SPEF, which both corners share.

8 Tails and bias cells
======================

The tails were widened and the gain-stage gm cell resized for matching before
the eye attempts of section 11. Figures in this section come from that
circuit, with the core from its merged extraction (pre_layout = 1), unless
named otherwise. The third eye attempt then moved current into the gain
pairs, and section 11.3 gives the tails' margins and the transimpedance over
the mismatch samples on the final circuit.

8.1 Tail headroom
-----------------

The two gain pairs' tails (XMT1 and XMT2, in the drawn core) and the buffer's
tail (XMTB) keep their finger counts, but each finger is now 16 um wide in the
core (four times the 4 um unit) and 24 um in the buffer (six times). The tail
replicas XR1T, XR2T and XRBT in the bias cell have the same finger, so each
replica still holds its stage's share of the tail. The buffer's replica feed
XGP6 went from 37 to 36 fingers (4.5 cell units), because the saturated buffer
tail now carries its replica's full current.

8.1.1 Measurement
~~~~~~~~~~~~~~~~~

The extracted core's devices are renumbered and merged, so a tail's own
operating point cannot be read there. The bias bench holds a copy of each tail
with the same model, width, length and finger count. After the transient the
copy's gate source is set to the settled tail bias (vt1, vt2 or vtb) and its
drain source to the settled tail node, and an operating point of the copies is
solved. The bench prints each tail's VDS less the model's VDSAT (the PSP
operating-point value vdss) and the least of the three, which the
tail_headroom row holds to at least 50 mV at ss_cold. The copies read the same
with the core extracted and from its schematic. tests/test_tail_sizes.py checks
that each copy equals its tail and that each replica has the tail's finger.

8.1.2 Margins
~~~~~~~~~~~~~

The margins below are from the bias bench with the core extracted
(``signoff sim signoff/guidewave.toml bias --corner CORNER``). The figures
before the change come from the same bench on the previous tails.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - First pair tail, VDS / margin (V)
     - Second pair tail, VDS / margin (V)
     - Buffer tail, VDS / margin (V)
   * - ss_cold, before
     - 0.160 / -0.036
     - 0.147 / -0.052
     - 0.153 / -0.078
   * - ss_cold
     - 0.160 / 0.025
     - 0.144 / 0.010
     - 0.154 / 0.019
   * - tt
     - 0.200 / 0.048
     - 0.254 / 0.104
     - 0.261 / 0.111
   * - ss_hot
     - 0.130 / -0.046
     - 0.119 / -0.059
     - 0.127 / -0.050
   * - ff_cold
     - 0.267 / 0.124
     - 0.373 / 0.231
     - 0.371 / 0.228

Every tail is now in saturation at ss_cold, with VDSAT between 0.134 and
0.135 V on all three, but the row's 50 mV is missed (9.5 mV on the second
pair's tail), and at ss_hot every tail is still in triode.

8.1.3 Failures and attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - The tail_headroom row read met with every tail in triode
     - It judged the least tail voltage against 0.13 V, while the 4 um units
       need about 0.2 V at ss_cold.
     - The row judges VDS less VDSAT on copies of the tails.
     - -0.078 V on the buffer's tail before the change, bias, ss_cold,
       extracted.
   * - 50 mV over VDSAT is out of reach from the tails' width alone
     - In weak inversion the model's VDSAT does not fall below about
       4 kT/q, 0.099 V at 0 C (a 4/0.5 um device at ss, 0 C and VDS 0.15 V
       gives 0.123 V at 1.9 uA/um and 0.099 V at 20 nA, in a device deck
       outside the project's benches). The second pair's
       tail sits at 0.144 V at ss_cold, so no width gives it more than
       45 mV. The rest must come from the tail node itself, that is from
       the pairs' gate-source voltage or the load drops, which are not
       part of this change.
     - Open. The tails are widened to the point where every tail is
       saturated at ss_cold.
     - Eight times the unit (32 um fingers everywhere, previous gain cell):
       0.039, 0.017 and 0.017 V, bias, ss_cold, schematic. Chosen sizes:
       0.025, 0.010 and 0.019 V, extracted.
   * - Every tail in triode at ss_hot
     - The VDSAT floor rises with 4 kT/q to about 0.12 V at 85 C, while
       the tail nodes fall to 0.12 to 0.13 V.
     - Open, as above. The row is judged at ss_cold only.
     - -0.059 V on the second pair's tail, bias, ss_hot, extracted.
   * - Tail nodes fell as the tails widened
     - The tails in triode had carried less than their replicas asked. Once
       saturated they carry the full share, and the pairs' gate-source
       voltage rises with it.
     - None needed. The transimpedance gains from it (next item).
     - Second pair's tail 0.147 to 0.144 V at ss_cold, bias, extracted.
   * - Power 44.62 mW at tt with six-unit buffer fingers
     - The buffer's tail, no longer on the edge of triode at tt, carried
       2.7% more (16.26 against 15.83 mA, bias, tt), all of it drawn from
       VTERM.
     - XGP6 cut from 37 to 36 fingers, 15.84 mA.
     - 44.16 mW, eye, tt, extracted (44.0 mW before).
   * - Power-down current 208 uA at ff, 85 C
     - The wider tails leak at VGS = 0. 145 uA of it comes from VTERM,
       through the buffer's tail, and 63 uA from VDD.
     - Open. The stretch row was already missed at 21.1 uA.
     - 208.0 uA, pd, ff_cold at 85 C, extracted; 21.1 uA before,
       schematic.

8.2 Bias-cell matching
----------------------

The gain-stage gm cell sets every stage's current through the tail replicas,
and the transimpedance moves by about 0.15 dB for each percent of that current
at ss_hot. Its 5/0.13 um devices sit at the pairs' density, so their area is
fixed by the cell's current, and a threshold draw across the old cell's 84 mV
resistor drop moved the current by 1.3% per mV.

The cell now runs its diode side (XGN1A to XGN1C) at three units in three
separate 5 um fingers and its resistor side (XGN2A to XGN2D, 16 fingers in four
instances) at one unit, a density ratio of 16 against 4 before. The fingers
stay at the pairs' density, so gm still follows the rppd. The resistor is four
separate rppd segments, because the kit draws 1.5% of sheet resistance per
instance whatever its size. The resistor's drop is 150 mV at ss_hot and a
1 mV draw moves the current by 0.75%. The cascode gate branch runs at a
quarter unit, which returns about 90 uA of the 235 uA that the diode side
adds at tt.

8.2.1 Results
~~~~~~~~~~~~~

The transimpedance over the offset row's 8 fixed-seed samples at ss_hot is
recorded by ``make zt-mismatch`` in runs/zt_mismatch_ss_hot.txt, and the bias
bench over the same samples by ``make bias-mismatch`` in
runs/bias_mismatch_ss_hot.txt. The table compares them with the previous
circuit, core extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Before
     - Now
   * - Transimpedance at ss_hot, nominal
     - 56.78 dBohm
     - 57.51 dBohm
   * - Transimpedance over 8 samples at ss_hot
     - 55.76 to 58.57 dBohm, sigma 0.80 dB
     - 56.98 to 57.59 dBohm, sigma 0.22 dB
   * - Transimpedance at tt, ss_cold, ff_cold
     - 58.25, 58.36, 59.11 dBohm (schematic)
     - 58.26, 58.38, 59.10 dBohm
   * - Buffer idle current over the samples at ss_hot, a side
     - 5.1 to 7.5 mA (4 samples, operating point of the model's fit)
     - 7.08 to 7.40 mA
   * - Outputs' common mode over the samples at ss_hot
     - 0.69 to 0.82 V (as above)
     - 0.703 to 0.717 V
   * - Active power at tt
     - 44.0 mW
     - 44.16 mW
   * - Start-up at ss_hot
     - 80.0 ns
     - 70.3 ns (42.5 to 70.3 ns over the corners)
   * - Tail replica loops' margin at ff_cold
     - 93.1 deg (schematic)
     - 93.8 deg

8.2.2 Failures and attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - 55.76 dBohm on sample 6 at ss_hot
     - With every device other than the bias block and the standard cells
       held at its nominal (mm_ok = 0) the sample still gave 55.83 dBohm. The gain cell's current was
       6% low, the master's 10% low. A 1 mV offset on XGN1's gate moved
       the cell by 1.3% and the transimpedance by 0.18 dB, while the
       master's 10% moved it by 0.10 dB only.
     - Gain cell resized as above. The master cell is left as it was.
     - ngspice on copies of the ac run decks of the 8-sample run, with an
       operating point added, ss_hot, extracted.
   * - Holding chosen devices at nominal shifted every later draw
     - With mm_ok = 0 an instance takes no random draw, so every instance
       expanded after it draws another value.
     - Only devices expanded after the last one studied were held at
       nominal.
     - Bias block alone: 55.83 against 55.76 dBohm, sample 6.
   * - Two diode fingers and a density ratio of 16: sigma 0.63 dB, least
       sample 56.28 dBohm
     - The cell's current still spread 3.8% (schematic), and each stage's
       tail a further 4%, because the replica pairs' draws (one 5/0.13 um
       finger a side) move the replica tail's VDS against the real tail's,
       and a tail in triode at ss_hot follows its VDS.
     - A third diode finger, and the cascode gate branch cut to a quarter
       unit to pay for it. The cell's spread fell to 1.2%.
     - make zt-mismatch at each step, ss_hot, extracted.
   * - Every sample's cell current lies below the nominal, by 1.8% on
       average
     - Partly the kit's rppd mismatch, which takes its draws as
       gauss(1, 1, ...) standard deviations and so does not centre on the
       nominal. 200 instances of the 2/2.2 um segment at tt read 0.75%
       above their nominal resistance on average, in a device deck outside
       the project's benches.
     - Open. The samples' mean lies 0.27 dB under the nominal.
     - Cell currents 103.0 to 107.3 uA against 107.1 uA nominal, ss_hot,
       extracted.

9 Offset loop, centred search and loop range
============================================

Figures in this section come from the circuit before the eye attempts of
section 11, with the core from its merged extraction (pre_layout = 1).
The final circuit's loop figures are in section 11.3.

9.1 Design
----------

The offset loop's DC gain is raised so that 50 uA of mean light leaves at
most 2.5 mV at the output, the trim search is centred by half an LSB, and
the loop range is judged on an absolute criterion. Figures below come from
``signoff sim`` on the whole front end with the core from its merged
extraction (pre_layout = 1), except where the loop_block bench (schematic
blocks on a 950 ohm stand-in chain) is named.

9.1.1 Loop gain
~~~~~~~~~~~~~~~

The signal current of the sensing pair now passes a PMOS fold of 1 to 2
and an NMOS mirror of 2 to 26 (formerly 1 to 1 and 2 to 22). The replica's
return devices grow from 80 to 91.8 um of the replica diode's 100 um, so
each PMOS diode keeps about 16 uA and each sink unit about 16 uA in the
dark. C_F doubles to 20.5 pF of cmim per side (117 x 117 um, 0.027 mm2 for
both sides) and R_F grows from 135 to 175 um of rhigh (about 510 kohm),
so the closed-loop corner stays under 1 MHz at ff_cold.

The following table gives the loop bench's figures at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC loop gain
     - Closed-loop corner (MHz)
     - pm_deg
     - pm_search_deg
   * - tt
     - 30.5
     - 0.433
     - 91.9
     - 80.2
   * - ss_cold
     - 23.3
     - 0.228
     - 92.6
     - 86.8
   * - ss_hot
     - 18.6
     - 0.223
     - 93.2
     - 88.5
   * - ff_cold
     - 45.6
     - 0.885
     - 91.2
     - 62.4

Each row comes from ``signoff sim --out DIR signoff/guidewave.toml loop
--corner CORNER``. The loop_block bench at ff_cold (bcs passives) gives a
closed-loop corner of 0.863 MHz, a DC loop gain of 44.5 and a search
crossing of 31.0 MHz.

9.1.2 Search centring
~~~~~~~~~~~~~~~~~~~~~

A half-size trim unit (0.3 x 10 um against the LSB unit's 0.3 x 5 um, on
vbn) sits in the offset loop beside the trim resistors. Its switches are
driven by byp and bypb, so the unit sinks from sena while bypass is high
and from senb once bypass falls. A unit on side A raises OUTP, so during
the search the output sits half an LSB above the output at the same code
once bypass is low. The search ends on the last code whose search output
is above the comparator's threshold, 0 to +1 LSB above it, and the final
output then lies within -1/2 to +1/2 LSB of the threshold. The unit lives
in offset_loop.spice because that block already receives byp and bypb,
which keeps the port lists of trim_dac and offset_loop unchanged.

As bypass falls the unit's move of half an LSB settles with the full
filter's closed-loop time constant (about 0.7 us at the slow corners), so
the wake bench's offset window, 0.6 us after bypass falls, still holds
about 40 % of it there.

9.1.3 Loop range
~~~~~~~~~~~~~~~~

benches/range.sp first opens the loop with the sensing gates held at their
dark levels and takes the transimpedance Zt from a 20 uA step. It then
sweeps the closed loop from 0 to 6 mA in 10 uA steps. One copy of a sink
unit a side sits in the bench with its gate on the loop's mirror node and
its drain held at the input node, and its VDSAT is read by name. The range
is the last current at which both copies keep VDS above VDSAT and the
slope stays under 2 Zt / (1 + 17). A limit already in the dark, and a sweep
that ends without a limit, print 0.

The following table gives the range bench's figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - range_ua
     - Dark margin (mV)
     - Loop gain in the dark
     - shift_50ua_mv
   * - tt
     - 2570
     - 94.8
     - 30.6
     - 1.31
   * - ss_cold
     - 1430
     - 64.9
     - 23.4
     - 1.72
   * - ss_hot
     - 1240
     - 59.7
     - 18.7
     - 1.78
   * - ff_cold
     - 4240
     - 124.0
     - 45.6
     - 0.98

Each row comes from ``signoff sim --out DIR signoff/guidewave.toml range
--corner CORNER``. At tt side B's sinks run out of current near 860 uA,
after which side A alone holds the input at about half the loop gain
(slope 45 to 60 ohm against the 92 ohm limit) until its sinks leave
saturation at 2570 uA.

9.1.4 Offset, light and the eye
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table gives the whole-sequence benches on the final circuit.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figures
   * - system, ss_cold
     - lit_shift_mv 1.15, lit_settled_mv 1.95, dark 0.80 mV, bit_errors 0,
       opening 39.4 %, light_decay 0.60
   * - system, ss_hot
     - lit_shift_mv 1.15, lit_settled_mv 2.04, dark 0.89 mV, bit_errors 0,
       opening 40.1 %, light_decay 0.60
   * - wake, tt, 8 samples
     - offset 0.11 to 2.16 mV (mean -0.03, rms 1.33), wake_us 0.265 to
       0.421, nominal 0.423 us
   * - wake, ss_hot, 8 samples
     - offset 1.61 to 3.58 mV (mean +0.68, rms 2.57), wake_us 0.354 to
       0.470, nominal 0.449 us
   * - eye, ss_cold
     - opening_pct 40.27 (40.3 before), bit_errors 0, power 29.3 mW
   * - range, ff at 1.08 V and 85 C (tools/crossings.toml)
     - range_ua 2140, dark margin 87 mV, loop gain 25.0 in the dark

The runs were ``signoff sim --out DIR signoff/guidewave.toml BENCH --corner
CORNER``, with ``-j 2 --samples 8`` for wake and ``signoff sim
tools/crossings.toml range --corner ff_hot_low`` for the crossing. The
four extra sink units a side leave the ss_cold eye where it was.

At ss_hot the wake bench's samples 1 and 4 still drift after bypass falls,
by -1.3 and +1.6 mV between 0.70 and 1.44 us, and sample 4 is still rising
by about 1.3 mV/us in the offset window. The cause is the filter
capacitors' common mode. In power-down the outputs, and with them sena,
senb and both capacitors, sit at VTERM. After release the common mode
falls toward about 0.72 V only through the bypass gates, with a time
constant near 0.3 us against 20.5 pF, and at ss_hot it is still about 65
mV high when bypass falls (1.08 V at 0.02 us, 0.81 V at 0.5 us, 0.768 V at
0.7 us, 0.760 V at 1.44 us). The capacitors' discharge current through the
two sides' mismatched bypass gates, and then through the mismatched R_F,
leaves a differential drop between sena - senb and the filter outputs
that changes as bypass falls (0.24 to 0.81 mV before, 1.4 to 1.5 mV just
after, in samples 1 and 2), and the output follows it at the full loop's
pace. The common mode then settles with R_F C_F, about 10 us. Doubling
C_F made this about six times worse than with 10.3 pF. The offset row is
still met (3.58 mV at worst at ss_hot), but the capacitors need a
precharge to the outputs' working level, or a faster common-mode path, in
the next revision. The figures come from a wake run at ss_hot with two
samples on a copy of the project whose wake deck also wrote the filter and
sensing nodes (``signoff sim -j 2 --out DIR signoff/guidewave.toml wake
--corner ss_hot --samples 2``).

The loop_block bench at the same crossing still finds no range, because
its stand-in holds the inputs at 0.2 V, below the level that the whole
front end gives them.

9.1.5 Output offset with light on
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make offset-lit`` runs the system bench over the offset row's fixed-seed
samples at every corner and writes runs/offset_lit.txt: each sample's dark
mean, settled lit output and shift, the lit output at 200 uA with the
shift scaled in proportion, and the worst lit output against 10 mV. The
target was tried on two samples at ss_cold (``make offset-lit
LIT_CORNERS=ss_cold LIT_SAMPLES=2``, 14 min on two cores, 7.1 CPU-minutes a
run). The lit outputs were -2.21 and +3.01 mV and the 200 uA figures -3.00
and +5.75 mV. The shifts of the samples read 0.26 and 0.91 mV against 1.15
mV nominal and 1.72 mV from the DC sweep, because each sample's dark
window also holds its own drift after bypass falls (section 9.1.4). The lit
outputs are settled values and carry no such error, but the 200 uA figures
inherit it through the shift.

The full run over the 32 samples was made on the final circuit (section
11.3) with the corners side by side, 36 system runs in about 40 minutes on
8 cores (runs/offset_lit.txt). The lit output is at most 4.63 mV (ss_cold,
sample 1), against the offset row's 10 mV, and no sample failed. The
shifts span 0.25 to 2.35 mV, and the nominal runs' lit_shift_mv reads 0.64
to 1.30 mV. Scaled to 200 uA, the same sample reaches 11.6 mV, over the
10 mV of the offset row. On that sample the offset stays within 10 mV up
to about 160 uA of mean light, by the same linear scaling.

9.1.6 Faults and the model
~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault loop_sinks_starved (the NMOS mirror's diode units drawn
40 um wide) gives range_ua 0 at every corner, with a loop gain of 1.13,
0.53, 0.69 and 1.93 in the dark at tt, ss_cold, ss_hot and ff_cold. The
rewritten loop_polarity patch gives pm_deg and pm_search_deg of -180 at
ss_hot and ff_cold. Both ran as ``signoff sim`` on a patched copy of the
project. The model bench meets model_agreement and model_transimpedance at
every corner on the new loop (bw_error_pct 1.79, 1.22, 1.07 and 0.50 at
tt, ss_cold, ss_hot and ff_cold, zt_error_db at most 0.026).

9.2 Failures and attempts
-------------------------

The following failures were met on the way, each with the run that showed
it. All are on the whole front end with the core extracted unless the
loop_block bench is named.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - DC loop gain 16.3 at ss_hot with a 1 to 22 NMOS mirror (one diode
       unit), short of 17
     - The PMOS diode at half its former current has half the
       conductance, and the return device's output conductance at L =
       0.26 um takes a larger share of the signal current at dioa.
     - 26 sink units a side.
     - 16.3 and then 18.6 at ss_hot (loop, ss_hot).
   * - pm_search_deg 54.1 at ff_cold with the 1 to 26 NMOS mirror
     - One NMOS diode unit against 26 sink gates put a pole near 60 MHz,
       under the search crossing of 61 MHz.
     - The PMOS fold takes a factor of 2 (20 um diode, 40 um mirror) and
       the NMOS mirror is 2 to 26, which doubles the mirror node's
       conductance at the same gain.
     - 62.4 deg at ff_cold, crossing 71 MHz (loop, ff_cold).
   * - Closed-loop corner 0.975 MHz at ff_cold with C_F doubled and a
       gain of 38.7
     - 26 sink units raised the gain by a further 18 %.
     - R_F from 135 to 175 um of rhigh (30 %). The slow corners' closed
       loop is slower for it (0.22 MHz, about 0.7 us).
     - 0.863 MHz (loop_block, ff_cold) and 0.885 MHz (loop, ff_cold).
   * - Range bench found no limit to 800 uA at tt on saturation alone
     - Single-ended light steers the pair until side B's sinks run dry
       near 860 uA, while side A's sinks stay saturated. The loop then
       holds at about half gain on side A.
     - The slope is also held against 2 Zt / (1 + 17), and the sweep
       reaches 6 mA, because at ff_cold the sinks leave saturation only
       at 4240 uA.
     - range_ua 2570 at tt, 0 at ff_cold with a 4 mA sweep, 4240 with
       6 mA (range, tt and ff_cold).
   * - The open-loop sweep held the gates 1 V high
     - ngspice's E source read "{closed} * v(flt_p) + {1 - closed} *
       {hold_p}" as one volt above v(flt_p).
     - The constant is written as one expression, {(1 - closed) *
       hold_p}.
     - Gate and filter within 1 uV in the dark (range, tt).
   * - First two planted sink faults not caught
     - The replica's return left at 80 um (every sink asked for 2.5
       times its current), and side A's return drawn on diob, both leave
       the sinks saturated, because the loop resets the sinks' currents
       and the input node has more headroom than the stand-in's 0.2 V.
     - The fault is a stray zero in the NMOS mirror's diode width (40 um
       for 4 um), which leaves each sink a tenth of its current and the
       loop gain 0.5 to 2.
     - Return at 80 um: 2540, 1400, 1100 uA at tt, ss_cold, ss_hot.
       Return on diob: 2320, 1240, 660, 3970 uA. Diode at 40 um: 0 at
       every corner (range on the patched copy).
   * - System bench's lit shift 1.15 mV at ss_cold and ss_hot against
       1.72 and 1.78 mV from the DC sweep
     - The dark window sits 50 to 80 ns after bypass falls, where most of
       the centring unit's half-LSB move is still settling, so the dark
       mean reads high.
     - Both figures are judged against 2.5 mV. The DC one carries no
       settling error.
     - system and range, ss_cold and ss_hot.
   * - The light's drift over the last 500 ns before the pattern grew
       from 1.3 to 2.6 mV at ss_cold
     - R_F's 30 % slows the slow corners' closed loop.
     - The settled lit output is taken from three equally spaced windows
       as one exponential (decay ratio 0.60 per 350 ns).
     - system, ss_cold and ss_hot.
   * - One mismatch sample of the cocotb bench lost its monotonic DAC
       once the centring unit was drawn
     - The extra draw moved every later draw of the shared generator.
     - The centring unit is drawn from a generator of its own.
     - sh tb/run.sh check, failures = 0.

10 Model offset draws
=====================

The tables of this section were first made on the circuit before the eye
attempts of section 11. ``make model-offset-check`` and ``make
model-offsets`` were run again on the final circuit, and section 10.2
gives that record.

10.1 Offset draws
-----------------

The behavioural model draws the front end's offsets before trim as seven
sources: ios_sink (current at INA less INB), vos_mid and vos_gain (at the
pairs' outputs), vos_b (buffer input), vos_s (sensing pair), the DAC bits'
errors e0 to e5 and the DAC's common error e_dac. model/offsets.py takes
each source's sigma at the run's corner from the PDK's own mismatch terms
and from simulations of the same netlists that the transistor benches use.
No gm/ID or current is typed in by hand.

10.1.1 Device sensitivities
~~~~~~~~~~~~~~~~~~~~~~~~~~~

model/fit.py simulates the blocks at the corner (core extracted) and
prints the DC level of every net that a matched device sits on. Each
matched device is then copied into a deck of its own with its terminals
held at those levels. The PDK's MOS terms are read from
sg13g2_moslv_mismatch.lib at run time (threshold and mobility over the
square root of the area, 4 nm of width and 2 nm of length on each
instance), and each is applied to the copy at its one-sigma size with
ngspice's alter. The current change of the copy is the device's
sensitivity at the corner. Pair devices are fed at their side's current
instead, taken from a copy of their rppd load, and their gate-voltage
change is read. The rppd loads use the resistor model's own mismatch terms
(sheet resistance, width and length), switched on one at a time.

The sources are put together as the table below gives. Device counts are
the netlists'.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Source
     - Parts
     - Sensitivity taken from
   * - ios_sink
     - 55 main sinks a side, 22 loop sinks on 2 diode units, the PMOS fold
       (1:1), the replica return into the fold, the common-gate device
       through the sinks' output conductance
     - copies at the levels of INA, vbn, mira, dioa and rep; the loop's
       current gain from the copies' currents; the sinks' conductance from
       a 1 mV step of their drains
   * - vos_mid
     - first pair, the input stages' rppd loads (times the first pair's
       gain), the first pair's rppd loads
     - pair copy at its load's current; load drop over each rppd copy
   * - vos_gain
     - second pair (times its gain), its rppd loads
     - as above
   * - vos_b
     - buffer pair
     - pair copy at the fitted idle current
   * - vos_s
     - sensing pair (four units a side), the trim resistors carrying the
       DAC's current at code 32
     - unit copy (its gm from the threshold step); triode copy between
       OUTP and sena
   * - e0 to e5
     - one instance a bit
     - bit copies at vbn and their drains' levels
   * - e_dac
     - the bias cells that set vbn (constant-gm core, its PMOS mirrors, the
       vbn diode, the rppd)
     - the bias block and the trim DAC simulated together, each term of
       each device applied in turn to the block itself
   * - comparator
     - threshold, mean included, at the macro's common mode
     - comparator_offset bench (section 10.1.3)

The filter resistors and the bypass gates carry no DC current, so their
spread does not move the offset.

10.1.2 Centred search
~~~~~~~~~~~~~~~~~~~~~

The search in model/offsets.py takes the half-size trim unit as a
parameter, --centre in LSB. While the filter is bypassed the unit sinks
from side A, and after the search from side B, so the output during the
search sits centre/2 LSB above the code's own and ends centre/2 LSB below.
With --centre 0 the residual spans 0 to +1 LSB, with 0.5 it spans -1/2 to
+1/2 LSB. tools/model_runs.toml runs --centre 0, because the circuit in
spice/ has no such unit yet. Once the unit lands, the command is changed
to --centre 0.5 and the fit's DAC instance gets its steering input.

10.1.3 Comparator
~~~~~~~~~~~~~~~~~

The comparator's threshold is taken at the macro's output common mode,
VTERM less the mean of OUTP and OUTN at the fit's operating point. The
table below gives the drop and the threshold over 16 fixed-seed samples of
the comparator alone (schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Drop below VTERM (V)
     - Mean (mV)
     - Sigma (mV)
   * - tt
     - 0.410
     - -0.45
     - 1.39
   * - ss_cold
     - 0.324
     - -0.45
     - 1.42
   * - ss_hot
     - 0.357
     - -0.41
     - 1.37
   * - ff_cold
     - 0.485
     - -0.43
     - 1.35

The runs are ``signoff sim tools/model_runs.toml comparator_offset
--corner CORNER --samples 16``, which sets cmdrop as a corner parameter.
The drop comes from the fit's blocks at the same corner (``signoff sim
tools/model_runs.toml block_offset --corner CORNER --samples 0``, printed as
out_cm_drop_v). The threshold moves little with the common mode: at
ss_cold and ss_hot each of the 16 samples gave the same threshold, within
the bisection's 0.19 mV step, at 0.410 V as at the corner's own drop.

10.2 Model offset check
-----------------------

``make model-offset-check`` (outside CI) holds the model's offset before
trim against the transistors'. The transistor side is the wake bench cut
short about 50 ns after the first strobe (benches/first_strobe.sp), whose
offset before trim is the differential output at the strobe's first
rising mid-supply crossing, as the wake bench takes it, with its sign. It
runs 32 fixed-seed samples at each of tt, ss_cold, ss_hot and ff_cold
(core extracted, other blocks from their schematics). Its first 8 samples
at tt reproduce the wake bench's offset before trim to the printed digit.
The model side is the 1000 draws of ``make model-offsets`` at the same
corner. model/offset_check.py prints the model's rms over the
transistors' and the rank of the worst transistor sample among the
model's draws, and fails when a ratio lies outside 0.75 to 1.33.

The table below gives the check as recorded in runs/model_offset_check.txt
(core extracted, model fitted at each corner, search uncentred). The rank
counts the model's draws at least as large as the worst transistor sample,
plus one.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 12 22 22

   * - Corner
     - Transistors, rms (mV)
     - Model, rms (mV)
     - Ratio
     - Worst sample (mV)
     - Rank among 1000 draws
   * - tt
     - 4.08
     - 4.63
     - 1.135
     - 9.92 (sample 15)
     - 38
   * - ss_cold
     - 6.92
     - 4.86
     - 0.701, outside
     - -18.48 (sample 8)
     - 1, beyond every draw
   * - ss_hot
     - 6.31
     - 4.95
     - 0.785
     - 17.45 (sample 15)
     - 1, beyond every draw
   * - ff_cold
     - 3.89
     - 4.46
     - 1.145
     - -8.29 (sample 8)
     - 69

The transistor samples took about 44 CPU-seconds each (128 runs). The
model's four corners took 22 minutes on one core. ss_cold stays outside
the window for the reason given in section 10.3.

On the final circuit (section 11.3), with the search centred, the check
gives the record below. It is outside the window at three corners.

.. list-table::
   :header-rows: 1
   :widths: 14 16 14 12 22 22

   * - Corner
     - Transistors, rms (mV)
     - Model, rms (mV)
     - Ratio
     - Worst sample (mV)
     - Rank among 1000 draws
   * - tt
     - 5.85
     - 4.00
     - 0.684, outside
     - 13.51 (sample 24)
     - 1, beyond every draw
   * - ss_cold
     - 7.38
     - 4.04
     - 0.548, outside
     - 17.63 (sample 24)
     - 1, beyond every draw
   * - ss_hot
     - 8.07
     - 4.14
     - 0.514, outside
     - 19.27 (sample 24)
     - 1, beyond every draw
   * - ff_cold
     - 4.50
     - 3.94
     - 0.877
     - 10.02 (sample 27)
     - 10

The same blocks' settled DC offset over the same 32 samples spreads
4.20 mV rms at tt and 4.02 mV at ss_hot, at most 10.7 mV
(``signoff sim -j 4 tools/model_runs.toml block_offset --corner
tt,ss_hot``), against the model's 4.00 and 4.14 mV. The model therefore
holds the settled offset, and the transistors' output at the first strobe
is not settled. The loop filter's capacitors, doubled with the loop gain
(section 9.1.1), start from VTERM and reach their working level through the
bypass gates only, so the transistors' output at the first strobe carries
part of that start-up (section 9.1.4). The first strobe's figure is
reported, not judged, and the offset after trim is met at every sample.
The check stays on the pending list until the filter is precharged or the
first trial waits for it.

With the new draws, ``make model-offsets`` gives an offset after trim of
1.59 to 1.72 mV rms and 4.88 to 5.36 mV at worst over the corners, none of
the 4000 draws over 10 mV, with the LSB between 0.76 and 1.37 mV
(build/model_runs/offsets_CORNER/spec/offsets/CORNER/command.log).

10.3 Failures and attempts
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 30 28 20

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - Model offset before trim 4.54 / 4.57 mV rms at ss_cold / ss_hot
       against the transistors' 7.76 / 6.28 (8 samples); ss_cold sample 8
       at -18.5 mV beyond all 1000 draws
     - Hand gm/ID and currents for every device; no load, bias-cell,
       trim-resistor or common-gate source
     - Sensitivities from device copies at the blocks' operating point and
       from the bias block itself (section 10.1)
     - 4.86 / 4.95 mV rms at ss_cold / ss_hot against 6.92 / 6.31 over 32
       samples (section 10.2)
   * - Comparator sigma taken at another common mode
     - comparator_offset ran 0.245 V below VTERM, where the macro's output
       sits 0.410 V below at tt (0.324 to 0.485 V over the corners), and
       one tt figure served every corner
     - The bench's default is the macro's tt drop, model_runs.toml gives
       each corner's drop, and the model's table holds each corner's mean
       and sigma
     - 1.74 mV (11 samples at 0.245 V, tt) against 1.39 mV (16 samples at
       0.410 V, tt). The common mode itself moves the threshold by less
       than the 0.19 mV bisection step (section 10.1.3)
   * - --at cmdrop had no effect on comparator_offset
     - signoff writes a --at parameter ahead of the deck, so the deck's own
       .param cmdrop wins. Corner parameters are written after the deck.
     - cmdrop is a corner parameter in tools/model_runs.toml
     - The first runs at ss_cold, ss_hot and ff_cold with --at all ran at
       0.410 V and were discarded
   * - DAC common error of 15.7 % taken from the transistors' first trial
       step
     - That step is read 60 ns after the code change, where the search
       loop has not fully settled at the slow corners, so it holds more
       than the DAC's own spread
     - The bias cells' effect on the DAC's current, simulated on the bias
       block
     - 4.4 % (ff_cold) to 6.8 % (ss_cold), runs/model_offsets.txt
   * - Model offset before trim below the transistors' at ss_cold and
       ss_hot (section 10.2)
     - The output has not settled at the first strobe. In 8 fixed-seed
       samples at ss_cold the differential output still decays toward its
       DC level with a time constant of about 100 to 130 ns when the first
       strobe comes, 237 ns after PD release: sample 1 reads 9.97 mV at the
       strobe and 10.32, 10.81 and 11.38 mV 16, 36 and 56 ns before, for a
       DC level near 7.5 mV; sample 7 reads 2.12 mV against about 0.9 mV, and
       sample 8 reads -18.5 mV at the strobe, -25.0 mV 107 ns before, and
       extrapolates to about -13 mV.
       The blocks of the fit at DC with the PDK's mismatch on give 4.75 mV
       rms over 32 seeds at ss_cold, where the model's draws give 4.8, so
       the model follows the blocks' DC offset, and the gap lies in the
       wake bench's timing.
     - Not fixed here. The wait before the first trial (16 cycles of bias
       wait and 6 of trial wait) is shorter than the loop's settling from
       power-down at ss_cold. The model does not hold that transient.
     - DC: ``signoff sim tools/model_runs.toml block_offset --corner
       ss_cold`` (32 samples, core extracted, other blocks schematic).
       Waveforms: the first-strobe deck with its outputs written, 8 samples
       at ss_cold (core extracted)

11 Eye on the realistic netlist
===============================

signoff's extraction writes pre_layout = 0 on every MOS, with which the
kit's model leaves out about 0.15 fF/um of gate overlap a side and expects
the extractor to supply it as gate-to-contact fringe. Magic's netlist
holds little of it. One first-pair device (90 um, 18 fingers, 2.75 mA)
gives 52.6 fF of gate-drain capacitance with pre_layout = 1 and 36.3 fF
with 0 at ss_cold, and 53.1 and 36.6 fF at tt (overlap bench of
tools/blocks.toml, runs/blocks.txt). layout/merge_fingers.py therefore
writes pre_layout = 1 on every MOS of the sign-off netlist, merged or kept
apart, and tests/test_merge_fingers.py checks it. On that netlist the
landed design opened the eye 40.3% at ss_cold, where 54.1% had been signed
off (eye, ss_cold), and its bandwidth fell to 2.30 GHz.

11.1 Where the bandwidth goes at ss
-----------------------------------

The ac bench on the landed design, with the realistic netlist, splits the
loss from tt (3.14 GHz) to ss_cold (2.30 GHz) as the table below gives.
Each row is one ``signoff sim`` run of the ac bench (tools/crossings.toml
for the crossings).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - bw_ghz
     - Cause
   * - tt
     - 3.14
     -
   * - tt at 1.08 V
     - 2.93
     - lower overdrive
   * - tt devices, wcs passives
     - 2.56
     - rppd loads 10% higher, and the constant-gm current lower with them
   * - ss devices, bcs passives
     - 3.30
     -
   * - ss_cold
     - 2.30
     - all of the above

The passives' corner costs most. The constant-gm bias holds each stage's
gm R over the corners, so the gain stays flat while every pole moves with
the rppd. The amplifier alone (drive, ss_cold) gives 2.0 GHz against
3.2 GHz at the common-gate node, so the two pairs limit the chain. The
neutralising capacitors already match the devices' gate-drain capacitance
with the overlap kept (about 49 fF of cmim at tt and 54 fF at wcs, against
52.6 to 53.1 fF), so no more may be cancelled there without peaking.

On the landed design, every change that traded transimpedance for bandwidth at fixed currents
gave about 5% of bandwidth per dB: the pairs' loads cut by 12% gave 2.50
against 2.30 GHz at ss_cold with the gm cell 10% stronger to hold the
transimpedance (48.2 mW at tt), and a buffer of 100 um in place of 140 um
gave 2.47 GHz at 1.5 dB less. About 2.9 GHz at ss was needed.

11.2 Attempts
-------------

Three attempts were recorded, each on the circuit with the tails, bias
cells and loop of sections 8 and 9 in place. Each record in runs/ gives
the change, the commands and the figures at ss_cold and ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 8 44 16 16 16

   * - No.
     - Change
     - ss_cold (%)
     - ss_hot (%)
     - Kept
   * - 1
     - C_int cut from 0.35 pF to 60 fF, ladder retuned
       (runs/eye_attempt_1.txt)
     - 42.7
     - 43.8
     - yes
   * - 2
     - Pairs' loads cut by 6%, spending the transimpedance margin
       (runs/eye_attempt_2.txt)
     - 45.2
     - 46.3
     - no, 0.5 dB left at ss_hot where the mismatch samples need 0.53
   * - 3
     - Current moved from the buffer into the pairs at the same load drops,
       R_D raised 3%, L_int 0.65 nH (runs/eye_attempt_3.txt)
     - 51.8
     - 53.1
     - yes

The third attempt works because a pair's gain at a fixed drop is gm/ID
times the drop, which falls only slowly with density, while its node's R
falls with its current. The pairs take 25% more current (2.75 and 2.1 mA
a side) and loads a fifth lower, and the buffer gives up 11% (7.0 mA a
side) so that the power at tt stays at 44.7 mW. L_int was retuned last,
because the faster amplifier moved the ladder's best point from 0.7 to
0.65 nH (49.9% and 51.5% at ss_cold). The cost is headroom: the denser
pairs need more gate-source voltage, and their tails drop into triode at
ss_cold (section 11.3).

11.3 Final circuit
------------------

The table below gives the final circuit at every corner, core from its
merged extraction (``signoff sim signoff/guidewave.toml eye``, ``ac``,
``ladder``, ``bias``, ``loop`` and ``range``, and ``make zt-mismatch``).
runs/signoff_guidewave.txt holds the same figures from the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Eye opening (%)
     - 58.2
     - 51.8
     - 53.1
     - 61.2
   * - Bandwidth (GHz)
     - 3.66
     - 2.75
     - 2.78
     - 4.15
   * - Transimpedance (dBohm)
     - 57.38
     - 57.43
     - 56.72
     - 58.26
   * - DC loop gain
     - 27.2
     - 20.4
     - 18.3
     - 40.9
   * - Loop margin, full filter and search (deg)
     - 92.2, 82.7
     - 92.9, 87.2
     - 93.2, 88.7
     - 91.4, 68.5
   * - Loop range (uA)
     - 2580
     - 590
     - 770
     - 4240
   * - DC shift with 50 uA of light (mV)
     - 1.33
     - 1.76
     - 1.81
     - 0.99

The power is 44.70 mW at tt, the coil gain 1.88 at tt, and the response
peaks by 0 dB at ff_cold. Over the 8 mismatch samples at ss_hot the
transimpedance spans 56.08 to 56.87 dBohm (runs/zt_mismatch_ss_hot.txt).
The common-gate outputs sit at 0.807 V at ss_cold. Over the same 8 samples
at ss_hot the outputs' common mode spans 0.740 to 0.754 V and the lower
common-gate output 0.712 to 0.778 V (``make bias-mismatch``,
runs/bias_mismatch_ss_hot.txt). The tails' margins
over VDSAT at ss_cold are -9, -26 and +30 mV for the first pair, the
second pair and the buffer (bias), so the tail_headroom row is missed and
stays on the pending list.

``make crossings`` on the final circuit (runs/crossings.txt) gives at the
four crossings a transimpedance of 56.31 to 57.78 dBohm, an eye of 53.5%
(tt with wcs passives) to 63.5%, a loop range on the whole front end of
1560 to 2670 uA, start-up within 68 ns and comparator decisions within
1.32 ns. loop_block still finds no range at ff, 1.08 V, 85 C, because its
stand-in holds the inputs at 0.2 V (section 9.1.4), while the whole front
end gives 2120 uA there. ``make range-run`` (runs/range_run.txt) opens the
eye 57.6 to 58.4% over the 8 mismatch samples at tt with the pattern's mean
light on, with no bit error. Over those samples the power spans 42.8 to
45.7 mW, so the nominal 44.7 mW leaves no room for the mismatch, although
the specification states the power at the typical corner alone.

Three attempts at that row were recorded before the eye's third attempt
spent the headroom. Tails four times the unit width gave 25, 10 and 19 mV
(section 8.1.2), tails eight times the unit 39, 17 and 17 mV on the
schematic (section 8.1.3), and the four-times tails with both pairs' loads
8% shorter gave 26, 29 and 32 mV at 56.19 dBohm at ss_hot (bias and ac, on
a copy of the project with the loads changed in the schematic and the
merged extraction). The model's VDSAT stops near 4 kT/q, so the rest can
come only from the tail nodes, that is from the pairs' gate-source voltage
or the loads' drops, and both are spent on the eye and the transimpedance. The eye keeps 1.8 of the 2 points held for the
wiring of the blocks drawn next at ss_cold, and 3.1 at ss_hot.

12 Eye over the swing, mismatch samples and the fifth corner
=============================================================

The eye row is now judged over the output swing, as the specification asks,
and the opening over the eye's amplitude is kept as rows of the project's
own (eye_amplitude at every corner, eye_samples over the 8 samples at
ss_cold, eye_system on the whole sequence). A fifth corner, ss_hot_bcs
(slow devices, 1.08 V, 85 C, bcs passives), joins the four. Figures are
from the core's merged extraction with pre_layout = 1 and every other block
from its schematic, unless a run names another.

12.1 Eye over the swing and the bandwidth
-----------------------------------------

The eye row is judged over the output swing, as the lowest one less the
highest zero over the highest one less the lowest zero at the best sampling
phase. Sampled at that phase, the output is the sum of the pulse response's
cursors h(k), one for each one among the bits around the sampled bit. With D
the sum of the magnitudes of every cursor but the main one h(0), the opening
is (h(0) - D) / (h(0) + D), so half the swing needs D to be at most a third
of h(0). When no cursor is negative, D is the step S less h(0), and the rule
becomes h(0) = 0.75 S, an isolated one reaching three quarters of the swing.
The amplitude figure divides the same inner eye by mean one less mean zero,
which is h(0) for a balanced pattern. It reads 1 - D / h(0), so 50% of the
swing is 66.7% of the amplitude.

12.1.1 Measured pulse response
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cursors of the landed design were fitted by least squares to the eye
bench's samples at the best phase, two ahead of the main cursor and twelve
after it (``python3 tools/eye_swing.py cursors`` on the eye_wave.txt of
each ``signoff sim signoff/guidewave.toml eye`` run, core extracted). PRBS7
holds every run of up to seven bits, and the fit leaves 0.06 mV rms. The
table below gives the cursors in mV and the opening that they predict
beside the bench's own figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - h(-1)
     - h(0)
     - h(1)
     - h(2)
     - h(3)
     - h(4) to h(12), magnitudes
     - D / h(0)
     - From the cursors (%)
     - Bench (%)
   * - ss_cold
     - 11.95
     - 50.05
     - 11.02
     - -0.07
     - 0.86
     - 0.69
     - 0.49
     - 34.1
     - 34.7
   * - ss_hot
     - 9.75
     - 46.64
     - 10.66
     - 0.06
     - 1.02
     - 0.72
     - 0.48
     - 35.5
     - 36.0
   * - tt
     - 15.04
     - 54.04
     - 3.95
     - -1.07
     - 1.67
     - 1.38
     - 0.43
     - 40.1
     - 40.8
   * - ff_cold
     - 16.80
     - 64.34
     - -0.10
     - -2.54
     - 3.37
     - 2.69
     - 0.40
     - 43.2
     - 43.9
   * - ss_hot_bcs
     - 12.02
     - 44.04
     - 1.68
     - -0.27
     - 1.19
     - 1.00
     - 0.37
     - 46.4
     - 47.0

At ss_cold an isolated one reaches +14.1 to +15.4 mV at the best phase and
the highest one +38.3 mV, on a step of 74.2 mV, so the main cursor is
0.675 of the step where 0.75 is needed. Nearly all of D sits in the
cursors just ahead of and just after the main one, and the cursors from
the fourth on add 1% of the step at ss and 3.3% at ff_cold. The eye is
lost within one bit either side, to the width of the pulse and not to slow
settling. At ss the pulse is close to symmetric. At tt and ff_cold the
ladder's peaking removes the post-cursor but leaves the pre-cursor and
adds undershoot at the second cursor and overshoot at the third.

12.1.2 Ideal responses
~~~~~~~~~~~~~~~~~~~~~~

``python3 tools/eye_swing.py model`` passes the eye bench's stimulus
(PRBS7 at 10 Gb/s with 20 ps edges) through responses of unit DC gain, each
scaled to a given -3 dB bandwidth, and judges the settled output with
measure/eye.py. The table below gives the bandwidth at which each response
opens half the swing, and its opening at the bandwidths reached at ss_cold
and tt and at the bandwidth row's 5 GHz.

.. list-table::
   :header-rows: 1

   * - Response
     - 50% of the swing at (GHz)
     - Opening at 2.75 GHz (%)
     - Opening at 3.66 GHz (%)
     - Opening at 5 GHz (%)
   * - 1 real pole
     - 2.39
     - 59.0
     - 74.6
     - 88.0
   * - 2 equal real poles
     - 2.71
     - 51.1
     - 72.2
     - 88.4
   * - 3 equal real poles
     - 2.84
     - 47.0
     - 70.5
     - 88.0
   * - 4 equal real poles
     - 2.91
     - 45.0
     - 69.4
     - 88.0
   * - 5 equal real poles
     - 2.94
     - 43.8
     - 68.5
     - 87.9
   * - Butterworth, third order
     - 3.98
     - 7.9
     - 38.2
     - 85.8
   * - Bessel, third order
     - 3.15
     - 37.9
     - 64.0
     - 89.5

A chain of real poles needs 2.4 to 2.9 GHz, more with every pole added. The
Butterworth response rings and needs 4.0 GHz, and the Bessel response of
the same order, with its flat group delay, needs 3.15 GHz. Every shape
opens 86 to 90% at 5 GHz, so the eye row asks for much less than the
bandwidth row's figure.

12.1.3 Landed response
~~~~~~~~~~~~~~~~~~~~~~

For the landed shape, the ac bench's differential output was written as
real and imaginary parts (ac_complex.txt, which the ac deck writes), normalised to its 100 MHz level and stretched in
frequency, which scales the pulse in time and keeps its shape.
``python3 tools/eye_swing.py stretch`` judges it as above and reproduces
the eye bench within 0.3 points at every corner. The table below gives the
bandwidth that the landed shape needs for half the swing (``signoff sim
signoff/guidewave.toml eye`` and ``ac`` at each corner, core extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth reached (GHz)
     - Eye bench (%)
     - From the ac response (%)
     - Bandwidth for 50% (GHz)
     - Needed over reached
   * - tt
     - 3.66
     - 40.76
     - 41.01
     - 3.84
     - 1.05
   * - ss_cold
     - 2.75
     - 34.66
     - 34.83
     - 3.17
     - 1.15
   * - ss_hot
     - 2.78
     - 35.95
     - 36.12
     - 3.17
     - 1.14
   * - ff_cold
     - 4.15
     - 43.92
     - 44.19
     - 4.28
     - 1.03
   * - ss_hot_bcs
     - 3.83
     - 47.02
     - 47.24
     - 3.88
     - 1.01

Stretched as a whole, the landed response gains about 1.1 points of
opening per percent of bandwidth at ss_cold and 1.9 at tt.

12.1.4 What the eye row needs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the landed shape, half the swing at 10 Gb/s needs 3.84 GHz at tt and
3.17 GHz at ss_cold, 5% and 15% more than the 3.66 and 2.75 GHz reached,
and far less than the bandwidth row's 5 GHz. The landed shape lies between
a chain of real poles and the Butterworth response. The amplifier's poles
are real, and the ladder lifts the -3 dB point by peaking, which narrows
the pulse less than it lifts the corner. Three real poles at the 2.75 GHz
reached would open 47% of the swing.

At fixed currents each dB of transimpedance buys about 5% of bandwidth, so
the 15% at ss would cost about 3 dB, where ss_hot holds 0.72 dB above the
56 dBohm row. The eye row at ss is therefore missed for the same cause as
the bandwidth row, the gain-bandwidth of the pairs (section 2.1), but by
15% of bandwidth rather than by a factor of 1.8. At tt, ff_cold and the
fifth corner the landed shape is within 5% of what it needs.

12.1.5 Attempts
~~~~~~~~~~~~~~~

Three attempts were recorded on the circuit of section 11.3, core from its
merged extraction, each with its eye and ac runs at the five corners.
Each record in runs/ (eye_swing_attempt_1.txt to eye_swing_attempt_3.txt)
gives the change, the commands and the figures beside the baseline's. The
table below gives the opening over the swing in %.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 9 25

   * - Change
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_hot_bcs
     - Cost
   * - Landed design
     - 40.8
     - 34.7
     - 36.0
     - 43.9
     - 47.0
     -
   * - 1, C_int cut from 61 fF to 1.7 fF, L_int 0.60 nH
     - 43.0
     - 35.3
     - 36.2
     - 47.0
     - 49.5
     - bandwidth 0.9 to 1.6% lower except at ff_cold
   * - 2, 8 of the 55 sink units removed a side, R_D 2.85 um, both pairs
       15% more current at the same drops
     - 42.6
     - 34.1
     - 34.7
     - 45.9
     - 47.9
     - bandwidth 1 to 6% lower, R_in 11% higher, 0.25 mW more
   * - 3, every load 2.5% shorter, L_int 0.60 nH
     - 44.7
     - 36.6
     - 37.5
     - 48.8
     - 51.1
     - transimpedance 0.5 to 0.6 dB lower, 56.11 dBohm at ss_hot

The first attempt's gain comes from the smaller coil, not from C_int.
Without C_int at the landed 0.65 nH the bandwidth holds and the eye closes
at every corner, so the ladder trades -3 dB bandwidth for eye. It has
little range, because the input node holds 1.1 to 1.2 pF of device
capacitance against the 0.5 pF that a Butterworth ladder on the 1.5 pF
photodiode wants. The input stage's current sets R_in, which the second
attempt raised until the ladder lost more than the pairs gained. The third
attempt bought 3% of bandwidth for 0.6 dB, but before the coil was retuned
it opened the eye at ss by only 0.3 to 1.4 points, where the stretched
response promises about 3.5, because the ladder stays put while the
amplifier's poles move.

12.2 Transimpedance at the fifth corner
---------------------------------------

The chain's gain is the common-gate load R_D, an rppd, times the pairs'
gm R, times the buffer's gm into 25 ohm. The pairs' tails and the buffer's
follow the gain-stage gm cell, whose gm goes as 1/R at the pairs' density,
so the pairs hold gm R, and the buffer's gm was meant to go as 1/R and
cancel R_D's spread. Measured over the resistor corners, the buffer's tail
current goes about as R^-1.34 and its gm at 48 uA/um only as R^-0.55,
because the buffer runs near velocity saturation at twice the cell's
density. From ss_hot to ss_hot_bcs the rppd falls 18%: the common-gate
stage loses 1.67 dB with it, the buffer makes up 0.92 dB, and the pairs
lose 0.56 dB, because the higher currents leave the second pair's tail at
42 mV of drain-source voltage. The drive bench now prints each stage's
gain (``make blocks``), and the table gives them at the five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common gate (dBohm)
     - First pair (dB)
     - Second pair (dB)
     - Buffer (dB)
     - Total (dBohm)
   * - tt
     - 36.99
     - 8.36
     - 4.83
     - 7.22
     - 57.40
   * - ss_cold
     - 37.72
     - 8.33
     - 4.91
     - 6.54
     - 57.49
   * - ss_hot
     - 37.59
     - 8.24
     - 4.89
     - 6.19
     - 56.91
   * - ff_cold
     - 36.26
     - 8.58
     - 5.20
     - 8.18
     - 58.21
   * - ss_hot_bcs
     - 35.91
     - 7.84
     - 4.60
     - 7.12
     - 55.47

The figures are from the drive bench, a test current straight into INA
(``make blocks``, runs/drive_corners.txt).

Three attempts are recorded in runs/zt_bcs_attempt_1.txt to
zt_bcs_attempt_3.txt, each on the circuit before the master cell's change.
The results below were read from the ac bench at the five corners, and
the eye, bias and loop benches where named.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Attempt
     - ss_hot_bcs (dBohm)
     - Why it was not kept
   * - A 4:1 gm cell at the buffer's own density (48 uA/um) for its tail
     - 55.54
     - The cell's own devices are velocity saturated, so its current
       follows R hardly more steeply, and devices that small would
       mismatch the current by about 10%.
   * - Current moved from the buffer into the second pair at the power
       of tt (its replica feed from 20 to 26 PMOS fingers, the buffer's
       from 32 to 29)
     - 55.88
     - Every corner gains 0.45 to 1.0 dB and the ss_cold eye rises to
       52.3%, but the second pair's tail falls deeper into triode at
       ss_hot_bcs and its replica loop loses its gain there (-4.1 dB),
       so the loop rows read no margin.
   * - A wider buffer at the same current (30 fingers), and separately a
       common-gate load 8% longer
     - 56.05 and 56.00
     - The wider buffer costs the ss_cold eye (51.32% against 51.77%) and
       the second pair's replica loop gain (0.35 dB). The longer load
       costs 5% of the ss_cold bandwidth (2.61 against 2.75 GHz) where
       the eye holds under 2 points.

Other cells were tried on the way and rejected: a gain cell with a
density ratio of 8 in place of 16 (55.51 dBohm, the gap from ss_hot
widened), a square-law cell at L = 1 um (its current followed R less and
the process more), narrower replica input devices (an error by design
that helps only where a tail is in triode), and the buffer's current
raised 25% (its outputs leave the offset loop's input range, the trim
resistance rising to 1.6 kohm). The master cell's change of section 12.3
moved the corner from 55.42 to 55.47 dBohm. The row stays missed at
ss_hot_bcs and is pending. The gain that is left lies in the second pair's
headroom at that corner, which needs the drawn core (a lower drop on the
first pair's load or a lower gate-source voltage in the second pair), or
in an offset-loop input that works down to about 0.55 V of output common
mode so that the buffer can take more current at low R.

12.3 Input-stage current over the mismatch samples
--------------------------------------------------

The eye_samples row asks for the eye's amplitude figure at 50% or more on
each of the 8 fixed-seed mismatch samples at ss_cold. The samples that
missed it drew 10% less current in the input stages than the nominal run,
and that current follows the master constant-gm cell through the vbn
diode and the 55 sink units a side. The cell's 5/0.13 um units sat in
moderate inversion with only 70 mV across the rppd at ss_cold, so a few
millivolts of threshold draw between the diode and the resistor side moved
the current by 9% (one sigma). The master's units are now 40/0.26 um in
weak inversion, two and eight separate instances over two rppd segments,
and its PMOS mirrors are two 32/1 um instances a device. The vbn diode and
the vcg replica are left as they were, because the input stages' current
over the vbn diode's spreads by less than 5% over the samples, and a second
diode unit would cost about 0.1 mA at tt, where 0.3 mW of the power row is
left. Every figure below is from the core's merged extraction with
pre_layout = 1 and the bias block's schematic.

12.3.1 Failures and attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - Eye under 50% on 5 of the 8 samples at ss_cold (49.1 to 52.0%)
     - The master cell's current spread 57.9 to 75.2 uA against 66.2 uA
       nominal, and the input stages' current 2.92 to 3.76 mA against
       3.31 mA. The resistor drop is 70 mV, and the 5/0.13 um units draw
       about 5 mV of threshold between the two sides.
     - Master units made long and wide, each a separate instance (entries
       below).
     - bias and eye, ss_cold, 8 samples (runs/bias_samples_ss_cold.txt,
       runs/eye_samples_ss_cold.txt).
   * - IBIAS set part of the reference once the master was long
     - With 10/0.5 um units vn fell to 0.41 V at ss_cold, where XMKD could
       not take IBIAS. The kick node rose to 0.46 V and XMKS added 10.6 uA
       to the resistor side, so the diode side ran 79 uA against 68 uA.
     - XMKD's gate moved from vn to vcg, which sits at 0.76 to 0.82 V once
       the cell runs and at 0 V in power-down.
     - Kick node at 3 to 4.4 mV, XMKS at most 1.2 nA, every corner, bias.
   * - Transimpedance 55.25 dBohm at ss_hot_bcs with 10/0.5 um units
     - Long units make the cell's current climb faster with temperature
       than the short ones did. With the tt current held, ss_hot ran at
       95 uA (79 uA before) and ss_hot_bcs at 119 uA (99 uA), and the
       lower common-gate output left the pairs' tails in triode. Units of
       40/0.5 um in weak inversion gave the same slope (121 uA at
       ss_hot_bcs for 104 uA at tt).
     - Rejected. L held at 0.26 um, where ss_hot_bcs runs at 110 uA.
     - ac and bias at the five corners.
   * - Worst sample at 50.34% with 5/0.26 um units
     - The drop across the rppd stayed at 68 mV at ss_cold, so the
       current still spread 62.6 to 72.8 uA.
     - Units widened into weak inversion.
     - eye, ss_cold, 8 samples, 50.34 to 52.23%.
   * - Ratio 8:1 for a larger drop
     - 16 resistor-side units raised the drop to 91 mV, but the current's
       temperature slope rose too (ss_hot_bcs 1.17 times tt, against
       1.13).
     - Rejected.
     - bias at the five corners.
   * - Worst sample at 50.90% with 20/0.26 um units
     - Four times the gate area halved the threshold term, while the drop
       fell only to 51 mV at ss_cold. The current spread 64.6 to 71.3 uA.
     - Units widened to 40 um.
     - eye, ss_cold, 8 samples, 50.90 to 52.11%.
   * - An rppd length edit reached the gain-stage cell's segments
     - A text substitution on the master's segment length matched the
       gain-stage cell's rppd lines, which have the same length. One ac
       and bias run and one bias run over the samples were made with them
       changed.
     - Segments restored and the run repeated.
     - That run's figures were dropped.

12.3.2 Final circuit
~~~~~~~~~~~~~~~~~~~~

The master's units are 40/0.26 um, with 2 x 2.18 um of rppd, and the cell
runs at 100.7 uA at tt. The table below gives the figures at the five
corners (``signoff sim signoff/guidewave.toml ac bias``, ``eye --samples 0``
and ``startup``). The figures of section 11.3 are from the circuit before
this change.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_hot_bcs
   * - Master current (uA)
     - 100.7
     - 69.2
     - 92.4
     - 116.2
     - 110.4
   * - Transimpedance (dBohm)
     - 57.40
     - 57.49
     - 56.91
     - 58.22
     - 55.47
   * - Bandwidth (GHz)
     - 3.65
     - 2.78
     - 2.98
     - 4.07
     - 3.94
   * - Eye's amplitude figure (%)
     - 58.21
     - 51.89
     - 54.60
     - 61.28
     -
   * - Start-up (ns)
     - 56
     - 100
     - 95
     - 48
     - 94

The power at tt is 44.69 mW. Over the 8 samples at ss_cold the eye's
amplitude figure spans 51.26 to 52.08% and the lower common-gate output
0.777 to 0.802 V. Over the 8 samples at ss_hot the transimpedance spans
56.11 to 57.29 dBohm. The wake run at ss_cold wakes in 0.43 us with
0.41 mV of offset, and its 8 samples in 0.28 to 0.42 us with 0.08 to
2.25 mV. The loop margins are 91.5 deg (full filter), 69.4 deg (search)
and 92.6 deg (tail replicas) at worst over the five corners.

Start-up after power-down now takes 100 ns at ss_cold against 66 ns,
because vn carries about 30 times and vp 4 times the gate area they
carried, and the kick now follows vcg. The input resistance of 30 common-gate units at the vcg
replica's current (startup bench) moves from 33.6 to 29.9 ohm between
ss_hot and ss_hot_bcs, following the rppd by 11% against 13.5% before,
and it falls 7% from ss_cold to ss_hot, where it held within 1% before.
The higher current at the hot corners raised the transimpedance at ss_hot
from 56.72 to 56.91 dBohm and the bandwidth there from 2.78 to 2.98 GHz.
The master's resistor side, 320 um of NMOS held off with VDD across it in
power-down, adds 5 uA of leakage at fast, 85 C (pd, 213.0 against
208.1 uA), where the stretch row of 10 uA was already missed.

12.4 Eye bench against the whole sequence
-----------------------------------------

The eye bench runs from a settled operating point with static controls at
code 32, while the system bench wakes, trims and takes the mean light
before its pattern. On the amplitude figure the two disagreed by 1.0 to
1.5 points at every corner, which is more than the 0.3 points within which
the eye row could stay on the eye bench alone. The system bench now steps
its pattern window at the eye bench's 5 ps, through a source whose corners
put a breakpoint every 5 ps from the pattern's start, and its run costs the
same (210 s at ss_cold on this machine, both ways). The causes below were
checked on the circuit before the master cell's change, at tt unless a
corner is named.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Candidate cause
     - Test
     - Result
   * - The system bench's 0.5 ns step cap
     - The same run with the 5 ps window
     - 56.94% before, 56.82% after at tt, 50.76% and 50.84% at ss_cold;
       the eye bench gives 58.23% and 51.77%
   * - The trimmed code
     - The eye bench at code 31, the code that the wake run trims to at
       tt, in place of 32
     - 58.22% against 58.23%
   * - The loop still settling from the light's step
     - The system's window less the eye bench's, bit for bit
     - A constant 1.08 mV (the trimmed offset), the same in both halves
       of the window, so no drift within it
   * - The clock, which runs during the system's pattern
     - The difference folded at the 10 ns clock period
     - 0.04 mV rms, nothing synchronous with the clock
   * - The eye bench's own step
     - The eye bench with a 2 ps cap
     - 58.54% against 58.23%, so the eye bench's step moves it by
       0.3 points

What is left of the difference between the two waveforms is 0.39 mV rms
at the bit rate. It averages out within 1 ns and is larger on the edges,
and fitted against the pattern's last eight bits it shows as a small
change of the first three post-cursors (+0.14, -0.17 and +0.09 mV against
a main cursor of 27 mV at tt). Its cause was not found. Because the two
benches do not agree within 0.3 points, the whole sequence's eye is judged
too, by the eye_system row (the amplitude figure at 50% or more at every
corner). runs/eye_system.txt gives both benches side by side on both
figures at the five corners, from the nominal runs of the clean-clone sign-off (runs/signoff_guidewave.txt).

The table gives both benches on both figures at the five corners, in %
(runs/eye_system.txt).

.. list-table::
   :header-rows: 1

   * - Corner
     - Eye bench, over the swing
     - System bench, over the swing
     - Eye bench, over the amplitude
     - System bench, over the amplitude
   * - tt
     - 40.74
     - 39.21
     - 58.21
     - 56.82
   * - ss_cold
     - 34.76
     - 33.57
     - 51.89
     - 50.78
   * - ss_hot
     - 37.28
     - 36.23
     - 54.60
     - 53.91
   * - ff_cold
     - 43.92
     - 42.17
     - 61.28
     - 59.92
   * - ss_hot_bcs
     - 47.63
     - 45.82
     - 64.89
     - 63.40

At ss_hot_bcs the system bench's dark window reads 1.77 mV and its lit
shift 0.03 mV, where the range bench's DC sweep gives 1.19 mV. That fits
an output still drifting after bypass falls, the filter start-up fault
that stays pending (filter_startup), and the lit_offset_shift row holds
there only because the drift and the light's shift cancel.

12.5 Supply rejection
---------------------

With the tails in triode at ss_cold the gain follows VDD, so the supply
rejection is given in the datasheet rather than held by a row. The supply
bench of tools/blocks.toml drives VDD and then VTERM with 1 V of ac in
turn and prints the differential and common-mode output per volt from
1 MHz to 5 GHz. On the nominal circuit only the extracted core's
asymmetry turns a supply ripple into a differential output, so the bench
also runs over the 8 mismatch samples (``make blocks``, runs/blocks.txt).

The table gives the output per volt of each supply in dB, nominal and as
the range over the 8 samples (runs/blocks.txt).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, nominal
     - tt, samples
     - ss_cold, nominal
     - ss_cold, samples
   * - VDD to differential output, 1 MHz
     - -62.8
     - -53.8 to -21.2
     - -61.9
     - -42.0 to -19.4
   * - VDD to differential output, 100 MHz
     - -49.9
     - -44.1 to -20.7
     - -47.8
     - -42.0 to -19.3
   * - VDD to differential output, largest to 5 GHz
     - -30.4
     - -29.4 to -18.4
     - -31.2
     - -29.9 to -16.8
   * - VDD to output common mode, 1 MHz
     - -16.1
     - -16.4 to -15.6
     - -20.5
     - -22.6 to -18.9
   * - VTERM to differential output, largest to 5 GHz
     - -53.5
     - -56.1 to -39.2
     - -52.6
     - -59.6 to -38.7
   * - VTERM to output common mode
     - -0.11
     - -0.12 to -0.11
     - -0.10
     - -0.11 to -0.09

A part's mismatch sets the differential figure: the worst sample passes
about 11% of a VDD ripple below 100 MHz to the differential output
(-19.4 dB at ss_cold). VTERM reaches the outputs almost whole in common
mode, through the 50 ohm loads, and little of it differentially.

12.6 Comparator at the macro's common mode
------------------------------------------

The comparator's offset bench took the outputs' common mode from the model
fit's block deck, 25 to 43 mV under the macro's own level. The wake bench
now prints out_cm_drop_v, VTERM less the mean of OUTP and OUTN over its
last 100 ns, and ``make blocks`` passes each corner's figure to
comparator_offset with --at. The deck no longer sets a default, so a run
without it fails.

The table gives the outputs' common mode below VTERM from the wake runs
and the comparator's threshold over 8 samples at each corner
(runs/blocks.txt). The bisection steps 0.19 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode below VTERM (V)
     - Threshold over 8 samples (mV)
     - Sigma (mV)
   * - tt
     - 0.367
     - -3.28 to 1.03
     - 1.25
   * - ss_cold
     - 0.287
     - -3.28 to 0.84
     - 1.21
   * - ss_hot
     - 0.335
     - -3.28 to 1.03
     - 1.25
   * - ff_cold
     - 0.442
     - -3.09 to 1.03
     - 1.22
   * - ss_hot_bcs
     - 0.432
     - -3.28 to 1.03
     - 1.25

The thresholds after a high and after a low decision agree on every
sample, so the comparator keeps no memory at the search's strobe spacing.
The model's comparator spread was run again at these levels over its 16
samples a corner (tools/model_runs.toml, runs/model_comparator.txt): the
mean moved from -0.45 to -0.43 mV at tt and by at most 0.03 mV elsewhere,
and the sigma by at most 0.02 mV, so the threshold hardly follows the
common mode over this range. model/offsets.py takes the new figures. The
model's records of 1000 draws (runs/model_offsets.txt) were made with the
old ones and were not made again.

12.7 CI time
------------

The fifth corner adds a fifth of every corner-bound bench, the eye_samples
row adds 8 eye runs at ss_cold, and the wake runs at five corners with 8
samples each are the largest part. .ci/run now prints the simulation time
of each bench from the run folders (tools/bench_times.py), which is close
to its CPU time because every ngspice run holds one thread.

The table gives the simulation time of each bench in the clean-clone
sign-off of the five corners, as .ci/run printed it in two runs of the same
circuit and benches on one machine, which gave the same figures
(runs/signoff_guidewave.txt holds the second). The eight cores were busy
throughout, so a run took longer than alone: a wake run at tt took
1.2 minutes by itself on the same machine, and 1.7 and 2.2 minutes on
average here.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes, second run
     - Minutes, first run
   * - wake (8 samples at each corner)
     - 45
     - 77.9
     - 97.6
   * - system
     - 5
     - 16.9
     - 23.9
   * - eye (with 8 samples at ss_cold)
     - 13
     - 16.0
     - 22.7
   * - loop
     - 5
     - 3.8
     - 4.3
   * - startup
     - 5
     - 2.5
     - 2.6
   * - the four planted faults, every corner
     - 10 and 2 commands
     - 5.9
     - 5.7
   * - the rest (ac, range, noise, bias, pd, ladder, the core's ac, and
       the model, logic and flow commands)
     - 23 and 3 commands
     - 6.5
     - 7.9

The whole CI took 18 min 53 s and 129.6 CPU-minutes in the second run and
23 min 41 s and 159.3 CPU-minutes in the first. A third run, of the commit
that only moved the model's comparator figures, took 23 min 33 s and
162.0 CPU-minutes, 97.9 of its simulation minutes in the wake runs, with
the same figures. Every run is within the specification's aim of 30
minutes, and two of the three are over the plan's 150 CPU-minutes. The
wake run's step is held by the 0.5 ns cap that the co-simulation needs
(section 5.2.2) and by the clock's 50 ps edges. On the circuit before the
master cell's change, a nominal wake run at tt took 71 s alone and 88 to
89 s with trtol = 20 or without it side by side, with identical figures,
and 122 s with method = gear while other runs shared the machine, so
neither setting is kept and the wake_cpu and ci_time targets stay pending.

12.8 Review of the revision
---------------------------

The netlist of the bias cell and the benches changed here were read again
beside their comments and the rows they feed, and the waveforms of the
wake and system benches were drawn from the clean-clone sign-off at
tt, ss_hot and ss_hot_bcs. The table gives what was found.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Finding
     - Cause
     - Action
   * - The trim LSB is 2.61 mV at ss_hot_bcs against 0.72 to 1.08 mV at
       the other corners (the wake runs' first step, step_mv, over 16)
     - The trim PMOS resistors' gate drive is the output level, and the
       outputs sit lowest there, 0.432 V under VTERM.
     - Listed under dac_lsb. The offset row holds with 3.52 mV at worst.
   * - The system bench's lit shift reads 0.03 mV at ss_hot_bcs against
       1.19 mV from the DC sweep
     - The output still falls with the filter's drift after bypass (about
       2.1 mV at 0.73 us and 1.77 mV in the dark window, 0.79 to
       0.82 us), so the dark reference lies above the level that it
       settles to.
     - The row's comment gives the error. The precharge is the fix
       (filter_startup).
   * - The wake run's worst sample (ss_hot, sample 4) drifts from -2.5 to
       -3.9 mV between READY and the end of the run
     - The same filter start-up, seen on the offset row's figure.
     - Listed under filter_startup.
   * - The bench-time summary printed no runs for command benches
     - It counted only decks' run logs.
     - Command benches' logs are counted too.

