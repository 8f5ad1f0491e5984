.. ============================================================================
.. notes_offset.rst    Design failures of the trim path and wake run
.. ============================================================================

====================================
Trim path and wake run design notes
====================================

1 Design failures
=================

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
       1.35 mV rms, worst 6.7 to 2.57 mV (section 2).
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
     - wake, tt and ss_hot, step_mv and step_peak_mv in section 2.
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
       nominal run of each corner, section 2.4).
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
       42u/0.5u, bit_errors 0, opening_pct 49.7 with 12.5u/0.13u (section 2.3).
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
       and 15.22. Final figures in section 2.5.
   * - Wake run 3.4 CPU-minutes
     - ``.tran 0.1n 1.6u`` without a step cap takes tstep as the cap.
     - Cap 0.5 ns. On one tt sample, where the 0.5 ns cap took 123 s, a 1 ns
       cap took 119 s, Gear integration 130 s and more, KLU 121 s, trtol 7
       130 s and a smooth clock with no breakpoints 135 s. About 60 % of the Newton iterations follow the clock's
       320 edges (6056 iterations in the first 300 ns with the clock, 2263
       without), so the 1.5 CPU-minute aim is missed.
     - wake, tt, 8 samples: 204 s to 130 s a run, results in
       runs/wake_step.txt. Final circuit 160 s (section 2.2).
   * - d_cosim stopped on a time reversal with a 0.5 ns cap
     - With a 10 ps output delay, an output that Icarus makes inside a
       longer step makes d_cosim cut the step back to it. When the retry
       also fails, ngspice lands before Icarus's time.
     - Sequencer output delay 1 ns, longer than any step, so the output is
       posted after the step and no step is cut back.
     - No "time reversal" and no "XSPICE time is behind vtime" in any wake
       or system run since (section 2). Before, 2 to 19 messages of the
       latter in every 0.1 ns run.
   * - Mean light too short in the system bench
     - 1 us of mean light is 1.5 closed-loop time constants of the full
       filter at ss_hot (about 0.7 us with wcs passives, an estimate from
       the loop gain and R_F C_F), so about a fifth of the light's step was
       left when the pattern started.
     - 3 us of mean light.
     - system, every corner, light_drift_mv in section 2.

2 Results
=========

2.1 Offset after trim
---------------------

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
corner (section 2.4) and samples 1 and 2 at ss_hot exist so far. These two
samples end at 2.78 and 0.03 mV after trim (4.48 and 6.43 mV before), with
first steps of 16.64 and 18.76 mV (wake, ss_hot, schematic).

2.2 Wake run cost
-----------------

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

2.3 System bench
----------------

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

2.4 First trim step
-------------------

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

2.5 Trim span and LSB
---------------------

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
steps (section 2.1), so the LSB target is still missed there. The former
injection gave up to 1.09 mV over the same corner's samples. The
stand-in reads more at the ss corners. Its outputs sit about 16 mV below
the macro's there, where the triode has the least gate drive, so its DAC
figures are a check of the block, and the wake bench's are the ones that
count. A 13u trim PMOS would move
every LSB down by about 4 %, to about 0.96 mV at ss_hot and 0.83 mV at
ff_cold (an estimate from the 11u and 12.5u runs).

2.6 Loop margins
----------------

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
