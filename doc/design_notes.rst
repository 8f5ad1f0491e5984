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
     - tb/run.sh.
   * - Reset never fired in the testbench
     - pd initialised high at time 0 gives no edge.
     - The bench raises pd at 0.5 ns. The RTL was not at fault.
     - tb/run.sh.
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

2 Attempts at the bandwidth row
===============================

The bandwidth row (at least 5 GHz with the 1.5 pF photodiode, every corner)
is missed after the four attempts below. Each attempt was analysed before it
was simulated. Attempts 2 to 4 ran on the whole front end with the real bias,
loop and DAC, through ``signoff sim`` of the ac bench at the four corners,
and attempt 4 is the design now in spice/.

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
filter, the whole run of signoff/guidewave.toml gives 3.78, 2.83, 2.89 and
4.17 GHz with 56.2 dBohm at ss_hot.

Reaching 5 GHz needs every amplifier node near 8 to 10 GHz at the gains
above, three to four times the gain-bandwidth that a resistively loaded
pair on sg13_lv devices gives within a 0.3 V load drop at 1.08 V. The row
stays open with its best figure.

3 CPU time of the benches
=========================

The CPU time of one run of each bench is given below, measured with
``signoff sim`` on an 8-core machine while other simulations shared its
cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time of one run
   * - ac, ladder, loop, noise, bias
     - 4 to 10 s
   * - pd
     - 13 s
   * - startup
     - 9 s
   * - loop_block, comparator
     - 15 to 26 s
   * - seq_smoke
     - 50 s
   * - eye
     - 65 s
   * - system
     - 2.8 min
   * - wake
     - 2.8 min (25 min for the 9 runs at tt, nominal and 8 mismatch samples)

A wake run takes about 2.8 CPU-minutes, more than the 2 minutes aimed at,
because the 1.6 us run follows every clock and strobe edge of the sequencer
while the whole front end is solved with 10 GHz poles. A whole
``signoff run signoff/guidewave.toml`` took 41 to 56 CPU-minutes and 6.5 to
9 minutes on the 8 cores.
