.. ============================================================================
.. design_review.rst    Review findings and the runs that cover them
.. ============================================================================

==========================
guidewave design review
==========================

1 Findings on the plan
======================

The plan was read against the specification before any design work, and its
budgets were recomputed with worked cases at the worst corner. Each finding
below is held by a test or run of the project, or by a pending entry that
names the part which will bring it. Status is that of the latest
``signoff run signoff/guidewave.toml`` on the schematic (transistor level, with
estimated wire loads).

The table gives each finding, its failing case, severity, fix and coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 7 20 23

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR1
     - The ladder budget ignored the photodiode's series resistance and the
       coil's loss.
     - With R_s = 10 ohm and 2.5 ohm of coil loss the current into R_in is
       4.7 dB down at 5 GHz, and no series arm above 9 ohm allows 5 GHz.
     - fatal
     - Ladder loss budgeted with the coil's loss. The bench photodiode has
       R_s = 2 ohm, stated as a condition of use. Ladder retuned with every
       pole in place.
     - ``ac`` (bandwidth row, exists, missed at every corner with 2.83 to
       4.17 GHz, pending) and ``ladder`` (coil_gain row, exists, met with
       1.97). ``make rs-sweep`` records bandwidth against R_s from 0 to
       10 ohm in runs/rs_sweep.txt (4.07 to 2.70 GHz at tt).
   * - DR2
     - Stage poles of 15 GHz could not be built at the planned gains.
     - A 200 ohm load at 15 GHz allows 53 fF, while the next pair, the
       common-gate drain and a PMOS source present about 200 fF.
     - fatal
     - No PMOS on the input-stage output (R_D near 95 ohm), two resistively
       loaded pairs, node capacitances from the gm/ID tables.
     - ``ac`` rows and the tables of ``make tables`` (both exist). The finding
       held further than the fix: with the kit's 0.5 fF/um gate-drain overlap
       each pair reaches only about 18 GHz of gain-bandwidth, so the amplifier
       poles sit near 5 GHz and the bandwidth row is missed (pending, four
       attempts recorded in the design notes).
   * - DR3
     - The headroom row forced a PMOS source that no budget held.
     - 3 mA through 219 ohm leaves the input-stage output at 0.42 V at
       ss_cold.
     - serious
     - R_D near 95 ohm and no PMOS, so the output sits near 0.77 V.
     - ``bias`` bench, headroom row at ss_cold (exists, met with 0.82 V).
   * - DR4
     - R_in drifts with temperature at a fixed current.
     - At ss_hot R_in rises from 24.5 to 28 ohm and the ladder alone loses
       2.8 dB at 5 GHz.
     - serious
     - Every stage current comes from a constant-gm cell referenced to an
       rppd, with a start-up circuit.
     - ``startup`` row at every corner (exists, met, at most 91 ns), ``ac``
       at ss_hot (transimpedance met with 56.2 dBohm, bandwidth missed) and
       ``ac`` peaking_db at ff_cold (0 dB). The reference holds gm only at
       its own current density, so the denser pairs lose gain at the slow
       corners, and the gain margin sits in the buffer.
   * - DR5
     - The offset loop had too little gain and range for its current.
     - Loop gain 10 needs 0.6 to 1.3 mA in the sinks alone, and 126 uA of
       range is needed against 100 uA.
     - serious
     - Loop budgeted at 1.8 mA with 200 uA of differential range, long sinks
       in separate instances, DAC span at least 50 mV.
     - ``loop`` bench prints dc_loop_gain at every corner (7.3 at ss_hot and
       9.4 at ss_cold, below the plan's 10, pending entry loop_gain). Offset
       rows of ``wake`` exist and are met. ``make range-run`` runs the eye bench with light on at all 8
       mismatch samples of the wake run, the worst offset among them, and
       records no bit error in runs/range_run.txt. ``make crossings`` finds
       the loop block's range at zero at ff, 1.08 V, 85 C (pending entry
       crossing_loop_range).
   * - DR6
     - The loop's phase margin could not be measured with one probe.
     - One probe opens one of the two filter paths, so the measured gain is
       (L/2)/(1 + L/2) and never crosses 0 dB.
     - serious
     - Both filter outputs are broken together with probes in antiphase.
     - ``loop`` bench (loop_stability rows, exist, met with at least
       68.8 deg) and tests/test_loop.py, whose one-pole differential loop has
       a known margin (passes).
   * - DR7
     - The last trim step landed in the full filter.
     - Bit 0 changes as R_F switches in, and the output settles with a
       324 ns time constant at ss, so wake-up reaches 1.01 us.
     - serious
     - Bypass held 6 cycles after the last decision, final window at least
       500 ns after ready.
     - ``wake`` row at every corner (exists, met with 0.58 us; the
       measurement fails when its window starts within 500 ns of ready), and
       the cycle counts of bypass and ready in the sequencer's cocotb bench
       (logic_bench row).
   * - DR8
     - Power-down left IBIAS and the inputs without a defined path.
     - A shorted IBIAS diode sinks 100 uA, an opened one lets an ideal source
       drive the pin far above the supply, and with light on INA charges at
       25 V/us.
     - minor
     - Series switch on IBIAS, bench IBIAS from a kit PMOS mirror on its own
       supply, NMOS clamps on INA and INB.
     - ``pd`` bench with 100 uA of light (stretch row pd_current, exists,
       missed with 20.5 uA of tail leakage, pending) and the ``startup``
       bench, which prints the IBIAS current in power-down (below 1 nA at
       tt).

2 Second reading of the plan
============================

A second reading worked three more cases through the plan without
simulation. Each held and is entered below.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 7 20 23

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR9
     - Amplifier noise can corrupt the single-shot trim decisions, and
       transient runs cannot show it.
     - About 3.5 mV rms of broadband noise at the buffer output is sampled
       once per decision. A part whose code-48 trial sits 6.5 mV beyond the
       comparator's offset keeps a wrong bit in about 3% of wake-ups and ends
       outside the 10 mV limit with READY high.
     - serious
     - Each comparator input is fed through a matched rppd resistor that
       limits the bandwidth to about 200 MHz. The noise still sampled is
       estimated from .noise and added to the offset result.
     - ``noise`` bench prints out_rms_mv, the differential output noise in
       the filter's 82 MHz noise bandwidth (1.29 mV at tt, an estimate). The
       filter was first built at 190 MHz, where three times the sampled noise
       (6.3 mV) and the worst offset sample exceeded 10 mV, and was narrowed
       to 52 MHz. The datasheet adds three times the estimate to the worst
       offset sample: 9.6 mV.
   * - DR10
     - Bit errors judged against the samples' own mean pass a loop that
       removed none of the mean photocurrent.
     - With 50 uA of mean light left in the output, zeros sit at 0 mV and
       ones at +95 mV, and the mean threshold still finds no error.
     - serious
     - Each bit is judged by the sign of OUTP - OUTN. The ``system`` bench
       holds 50 uA after READY for 1 us, so that the loop settles with its
       full filter, and then starts the pattern.
     - measure/eye.py and tests/test_eye.py (an offset output counts sign
       errors, passes), ``system`` and ``eye`` benches (exist, no bit error),
       and ``make range-run``, the eye with light on at every mismatch sample
       (no bit error, runs/range_run.txt).
   * - DR11
     - Powering up with PD low leaves the sequencer without a reset.
     - Flip-flops start in arbitrary states, and the sequencer can start in
       its finished state with READY high and no search run.
     - serious
     - PD must be high while VDD rises and may be released only once VDD is
       within range. The rule is stated in the datasheet's pin table.
     - No bench. The ``wake`` and ``system`` benches start with PD high, as
       the rule requires.

3 Findings on the first landing
===============================

The first landing was run whole from a clean clone, its netlists and
measurement code were read, and its wake, eye and system waveforms were
plotted. The findings below came from that reading, from a hand reading of
the plan for the work ahead, and from the first whole run with every
corner's mismatch samples. Figures are from the schematic unless they are
marked extracted (the drawn core simulated from its layout).

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - The offset row ran its mismatch samples at tt only.
     - serious
     - The row and the before-trim row list all four corners, 8 samples
       each.
     - offset row of ``wake`` at every corner (36 runs in CI), met.
       ``make offset-spread`` records every sample's search in
       runs/offset_spread.txt.
   * - R2
     - The every-corner main-function row ran with ideal sources in place
       of the sequencer.
     - serious
     - receive takes bit errors from the ``system`` bench (wake,
       calibration through d_cosim, mean light, PRBS7). The mean light is
       held 2 us, three and a half of the full filter's closed-loop time
       constants at ss_hot with the 2 to 22 sink mirror (3 us before).
     - receive row at every corner, met with no bit error;
       runs/system_corners.txt gives each corner's eye and the light's
       residual drift.
   * - R3
     - The bandwidth row is out of reach with this architecture.
     - serious
     - Four attempts recorded in runs/bandwidth_attempt_1.txt to _4.txt.
       The ``drive`` bench drives INA directly and prints each amplifier
       node's corner and the input node's R and C. No further attempt.
     - bandwidth row, out of reach and pending with its best figure. The
       analysis is in the design notes, section 2.1.
   * - R4
     - Gain spread 8.1 dB over the corners, 0.2 dB of margin at ss_hot.
     - serious
     - A second constant-gm cell at the pairs' own density, slaved to the
       master's start-up, and a tail replica per stage on that stage's own
       inputs set every tail (vt1, vt2, vtb). Gains re-split with the
       drops of R5.
     - transimpedance row at every corner: 58.25, 58.36, 56.79 and
       59.10 dBohm at tt, ss_cold, ss_hot and ff_cold (extracted), a
       2.3 dB spread. ``make crossings`` (runs/crossings.txt). A further
       crossing outside that set, ss at 85 C with bcs passives, gives
       55.5 dBohm on the schematic and is pending.
   * - R5
     - The second pair's tail was in triode (0.08 V at ss_cold).
     - serious
     - Drops redistributed with the gain split of R4.
     - tail_headroom, a row of the project's own on ``bias``.tail_min_v,
       met with 0.147 V at ss_cold.
   * - R6
     - The trim DAC glitches at each code step.
     - minor
     - Each unit's two steering switches are driven make-before-break from
       a cross-coupled NAND pair. That alone left the peak 13 to 17 times
       the step, because the DAC current entered after the loop filter and
       moved the output by (1 + T) times the final change at once. The DAC
       now sinks its current from the sensing nodes through a PMOS in
       triode (12.5u/0.13u) in each sensing path, ahead of the filter, so a
       code step enters like a reference step and settles with the loop's
       first-order response.
     - ``wake`` prints step_mv and step_peak_mv of the first trial. The peak
       lies within 0.5% of the final change at every corner (226 mV for a
       15 mV step at tt before), and within 3% over the offset row's 32
       samples (runs/offset_spread.txt).
   * - R7
     - The loop-polarity fault was left out, because the latched loop made
       measure/loop.py stop.
     - serious
     - measure/loop.py gives -180 deg to a loop whose gain at its lowest
       frequency lies within 45 deg of the negative real axis, with tests
       (tests/test_loop.py).
     - fault loop_polarity listed in signoff/guidewave.toml and caught by
       loop_stability at every corner (-180 deg at all four in a patched
       copy; the faults check passes in the guidewave run).
   * - R8
     - A crossing was judged on a stand-in only (loop_block's range of 0 at
       ff, 1.08 V, 85 C).
     - minor
     - The ``range`` bench sweeps the mean photocurrent on the whole front
       end and finds where the closed loop's slope doubles. It runs at the
       crossings too, with the eye.
     - loop_range, a row of the project's own (at least 200 uA), met at
       every corner with 590 uA or more, judged since R19 on the sinks'
       saturation and the closed loop's slope. ``make crossings`` runs it
       and the eye at the crossings with the core extracted
       (runs/crossings.txt, final circuit): 1560 to 2670 uA and eyes of
       53.5% or more, so the stand-in's finding does not hold on the whole
       front end.
   * - R9
     - The common-gate bias fault could not be caught.
     - serious
     - The sink-mirror slip was dropped, because the model's fit follows
       the patched block. The planted slip is in the analog top instead:
       the output buffer's tail on the second pair's tail line vt2 in place
       of vtb (tests/faults/buffer_tail_line.patch). No block fit sees it,
       and it moves the transistors' transimpedance by 1.0 to 1.6 dB but
       their bandwidth by only 0.7 to 1.1%, so model_agreement alone cannot
       catch it. model_transimpedance, a row of the project's own on the
       model bench, holds the model within 1 dB of the transistors.
     - Fault buffer_tail_line, fails = spec:model_transimpedance, run by
       signoff at every corner. Run on a patched copy before it was listed
       (model bench, core extracted): zt_error_db 1.64, 1.54, 1.03 and
       1.41 dB at tt, ss_cold, ss_hot and ff_cold, against 0.02 to 0.03 dB
       unpatched.
   * - R10
     - The layout's allowance ignored the eye's margin.
     - serious
     - Wire estimates on every amplifier node (midp and midn made ports of
       the gain stage), eye margin won on the schematic (51.9 to 52.2% at
       ss_cold), the eye run on the extracted core before its layout key
       went in, and C_int resized for the extracted input node.
     - eye row at every corner on the extracted core: 54.1% at ss_cold and
       55.6% at ss_hot. The schematic with the
       extraction's wire estimates gives 41.0% and 41.7% there
       (runs/schematic_eye.txt), because the
       kit's pre_layout switch keeps a gate overlap that Magic's extraction
       does not replace; pending as core_schematic_eye.
   * - R11
     - The model's fit would lose its blocks once the core is swapped in.
     - serious
     - model/fit.py simulates the blocks through $SIGNOFF_NETLIST, so the
       core is its extraction, and fits it as one block through its ports
       and the inner nets midp and midn. The input stages' termination is
       their fitted differential and common-mode admittance from 50 MHz to
       10 GHz, not the DC R_in.
     - model_agreement row at every corner, model bench.
   * - R12
     - The CI budget assumed 2 CPU-minutes a wake run.
     - serious
     - Step cap 0.5 ns with the sequencer's output delay at 1 ns (R15).
     - A wake run took 3.4 CPU-minutes before and 2.2 after on the same
       circuit (runs/wake_step.txt), and about 3 with the core extracted,
       2.9 once the deck ended at 1.45 us. .ci/run took 22 min 21 s on
       8 cores and 150.1 CPU-minutes (24 min 30 s and 165 in the run
       before) with the model, the flow, the configurations side by side
       and the shorter system deck. The
       1.5 CPU-minute aim and the 150 CPU-minute budget are missed and
       pending. .ci/run prints its wall and CPU time.
   * - R13
     - The gain-tracking repair adds bias loops with no start-up or
       stability cover.
     - serious
     - The new cell's start-up is pulled from the master's PMOS gate net.
       The startup bench prints every tail's current from a zero state and
       from power-down release. The loop bench opens each tail replica
       loop on a second bias block that drives its own core and buffer.
     - startup row (at most 80 ns over the corners) and
       tail_replica_stability, a row of the project's own on
       ``loop``.pm_tail_deg (at least 93 deg).
   * - R14
     - The offset after trim spread wider than the comparator's own
       offset.
     - serious
     - The comparator's precharge devices (2u/0.13u, a 4.3 mV threshold
       draw that the weak latch gain at 1.08 V lets through) became
       16u/1u. Memory from the last decision was measured and ruled out.
     - offset row at every corner; over its 32 samples 1.95 mV rms and
       5.38 mV at worst with the core extracted and the 2 to 22 sink
       mirror, 1.68 and 3.49 mV with the 2 to 18 mirror, against 2.8 and
       7.0 mV before the fix (runs/offset_spread.txt). The model's 1000
       draws a corner give 1.80 to 1.86 mV rms (runs/model_offsets.txt).
   * - R15
     - A coarser step let d_cosim reverse time.
     - serious
     - The sequencer's output delay is 1 ns, longer than any step, so
       d_cosim never cuts a step back to an output event.
     - No "time reversal" and no "XSPICE time is behind vtime" in any of
       the 36 wake and 4 system runs of ``make offset-spread`` and the
       system record; signoff voids any run that stops on it in CI.

4 Findings with the behavioural model
=====================================

The model's fit was run on fixed-seed mismatch samples at ss_hot to see
which of its parameters the draws move. One finding came of it.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by, and status
   * - R16
     - Mismatch moves every stage's current, and the transimpedance with
       it.
     - serious
     - The gain-stage gm cell's diode side carries three units in three
       separate fingers and its resistor side one unit in 16 fingers, a
       density ratio of 16 in place of 4, over a resistor of four separate
       rppd segments with a drop of 150 mV at ss_hot. A 1 mV threshold draw
       moves the cell's current by 0.75% (1.3% before). The fingers stay
       at the pairs' own density, so gm R still follows the rppd. The
       master cell was left as it was, because its draws move the
       transimpedance by about 0.1 dB only (design notes, section 8.2).
     - ``make zt-mismatch`` (runs/zt_mismatch_ss_hot.txt): over the 8
       fixed-seed samples at ss_hot the final circuit gives 56.08 to 56.87
       dBohm, against 55.76 to 58.57 before. ``make bias-mismatch``
       (runs/bias_mismatch_ss_hot.txt) gives the buffer's idle current and
       the outputs' common mode over the same samples.

5 Findings on the signed-off front end
======================================

The signed-off front end was read again with its netlists, benches,
measurements, model and sequencer, and its core was simulated with the
kit's pre-layout switch on. Each finding below gives its fix and the test
or run that covers it. Figures are from the final circuit with the core
from its merged extraction (pre_layout = 1), unless a run names another.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by, and status
   * - R17
     - Every front-end row was signed off on a core without its
       gate-to-contact fringe.
     - serious
     - layout/merge_fingers.py writes pre_layout = 1 on every MOS of the
       core's sign-off netlist, merged or kept apart. signoff's own
       extraction writes pre_layout = 0, where the kit expects the
       extractor to supply the fringe and Magic does not: a first-pair
       device gives 52.6 fF of gate-drain capacitance with the switch on
       and 36.3 fF with it off at ss_cold (overlap bench of
       tools/blocks.toml, runs/blocks.txt). signoff/pending
       keeps this as a 'tool:' row. C_int was resized on the new netlist
       (60 fF in place of 0.35 pF) and the eye was won back (R26).
     - tests/test_merge_fingers.py; every front-end row of
       ``signoff run signoff/guidewave.toml`` now runs on that netlist.
   * - R18
     - The offset was judged in the dark only, and the search ended
       one-sided.
     - serious
     - The DC loop gain was raised to 18.3 at its lowest corner (ss_hot)
       with a PMOS fold of 1 to 2 and a sink mirror of 2 to 26. A
       half-size trim unit steered by the bypass signal centres the search
       by half an LSB. The system bench prints the lit-minus-dark shift.
     - lit_offset_shift (system bench) and lit_offset_shift_dc (range
       bench's DC sweep), rows of the project's own at every corner, at
       most 2.5 mV: 1.76 and 1.81 mV at ss_cold and ss_hot on the DC
       sweep. The cocotb bench checks every residual within half an LSB.
       ``make offset-lit`` records the lit output of the 32 samples and
       the 200 uA figure (runs/offset_lit.txt).
   * - R19
     - The loop-range bench could not fail.
     - serious
     - The range bench holds a copy of a sink unit on each side, gate on
       the mirror node and drain at the input node, and ends the range
       where a copy reaches its VDSAT or the closed loop's slope exceeds
       2 Zt / (1 + 17). A limit already in the dark, or none within the
       6 mA sweep, prints 0. Zt comes from an open-loop sweep with the
       sensing gates held at their dark levels. The closed sweep joins
       gates and filter outputs through a unity E source, which carries no
       current and so equals the macro's own connection at DC. The loop
       bench prints the DC loop gain.
     - loop_range row (590 uA at ss_cold at worst) and the planted fault
       loop_sinks_starved (the sink mirror's diode drawn 40 um wide),
       which gives 0 at every corner.
   * - R20
     - The model's offset draws were not calibrated to the transistors.
     - serious
     - model/offsets.py takes every sensitivity from copies of the
       netlists' devices at the blocks' simulated operating point, with
       the PDK's own mismatch terms, adds the loads', bias cells' and trim
       resistors' spreads, and takes the comparator's threshold at the
       macro's common mode.
     - ``make model-offset-check`` (runs/model_offset_check.txt), outside
       CI, 32 samples a corner: ratio 0.684, 0.548, 0.514 and 0.877 at tt,
       ss_cold, ss_hot and ff_cold, outside the window at three corners.
       The blocks' settled DC offset over the same samples agrees with the
       model (4.20 against 4.00 mV rms at tt), and the transistors'
       output is still settling from power-down at the first strobe.
       Pending as model_offset_check and filter_startup.
   * - R21
     - The tail-headroom row checked 0.13 V, not saturation.
     - serious
     - The row judges each tail's VDS less its VDSAT, at least 50 mV at
       ss_cold. The tails were widened to four times the unit, replicas
       alike. The kit's VDSAT does not fall below about 4 kT/q however
       wide the tail, so width alone gave at most 10 to 39 mV, and the
       eye's third attempt then spent the headroom on denser pairs.
     - tail_headroom row, missed: -26 mV on the second pair's tail at
       ss_cold (bias). Pending with its analysis.
   * - R22
     - README figures disagreed with their records.
     - minor
     - Every README and datasheet figure now names the record in runs/
       that holds it, remade on the final circuit, or says that it comes
       from an earlier revision.
     - A read of README against runs/ before landing.
   * - R23
     - .ci/run took PYTHON_EXE from its environment.
     - minor
     - .ci/run takes the first interpreter that imports klayout.db when
       PYTHON_EXE is unset, and prints which.
     - .ci/run in an environment without PYTHON_EXE.
   * - R24
     - The offset budget with light on exceeded 10 mV.
     - serious
     - The light term is held to 2.5 mV at 50 uA by a loop gain of at
       least 17, with C_F doubled to 20.5 pF and R_F raised to about
       510 kohm so that the closed-loop corner stays under 1 MHz at
       ff_cold with bcs passives (0.86 MHz, loop_block). The loop stays a
       low-pass.
     - As R18. The closed-loop corner is printed by the loop bench
       (0.80 MHz at ff_cold).
   * - R25
     - A VDSAT probe cannot run on the extracted netlist.
     - serious
     - Copies of each tail in the bias bench and of a sink unit in the
       range bench, set from the settled nets, give each operating point
       by name. tests/test_tail_sizes.py checks that each copy matches its
       device.
     - tail_headroom and loop_range rows.
   * - R26
     - The eye attempts came before the circuit changes that move the eye.
     - serious
     - The tails, bias cells and loop were changed first, and three eye
       attempts were then made on that circuit (design notes, section 11).
       The third moved current from the buffer into the pairs and met the
       eye at every corner.
     - eye row: 51.8% at ss_cold, 53.1% at ss_hot. The 2 points held for
       the wiring of the blocks drawn next are missed by 0.2 at ss_cold
       and stay pending as eye_margin.
   * - R27
     - The CI budget was already over.
     - serious
     - The block benches that hold no row (drive, loop_block, comparator,
       comparator_offset, seq_smoke) moved to ``make blocks``. The long
       checks are make targets outside CI.
     - CI time printed by .ci/run: 23 min 57 s and 165.6 CPU-minutes on 8 cores in a fresh clone (25 min 19 s and 176.1 in the run before), against 25 minutes and 150 CPU-minutes, pending as ci_time.
   * - R28
     - Block rows that capacitance cannot move, and a model check blind at
       8 samples.
     - serious
     - The model check uses 32 seeds a corner on a deck that stops after
       the first strobe. The drawn blocks' rows are set in the plan for
       the blocks still to be drawn.
     - runs/model_offset_check.txt. The blocks' rows come with their
       layouts.

6 Findings on the fourth landing
================================

The fourth landing was run whole from a clean clone and read again with its
netlists, benches and records, its eye and ac benches were run over the
mismatch samples, and the whole front end was run at the crossing of slow
devices with bcs passives. The revised plan was then read once more. The
table gives each finding with its fix and the test or run that covers it.
Figures are from ``signoff run signoff/guidewave.toml`` as ``bash .ci/run``
ran it in a fresh clone (runs/signoff_guidewave.txt), core from its merged
extraction, unless a run names another.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 33 33

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by, and status
   * - R29
     - The eye held on the nominal circuit only.
     - serious
     - The master constant-gm cell, whose 5/0.13 um units set the input
       stages' current, is now 40/0.26 um units in weak inversion, two and
       eight separate instances over two rppd segments, with its PMOS
       mirrors split. The bias bench prints the master's branches, the
       vbn diode, the vcg replica and each input stage's current over the
       samples (runs/bias_samples_ss_cold.txt). The master's current now
       spreads 65.7 to 71.0 uA against 57.9 to 75.2 uA.
     - eye_samples row: 51.26 to 52.08% over the 8 samples at ss_cold
       (49.09 to 52.00% before), met. The lowest common-gate output over
       the samples is 0.777 V (runs/bias_samples_ss_cold.txt).
   * - R30
     - The eye row's bench read above the whole sequence.
     - serious
     - The system bench steps its pattern window at the eye bench's 5 ps.
       The step cap, the trimmed code, a drift of the loop and the clock
       were each ruled out, and the remaining difference is a small change
       of the first post-cursors whose cause is not found (design notes,
       section 12.4). The two do not agree within 0.3 points, so the whole
       sequence's eye is judged too.
     - runs/eye_system.txt (``make eye-system``): the system bench reads
       0.69 to 1.49 points under the eye bench on the amplitude figure.
       eye_system row, 50.78% at ss_cold at worst, met.
   * - R32
     - The transimpedance missed at slow devices with low-resistance
       passives.
     - serious
     - The corner ss_hot_bcs is now a sign-off corner in both
       configurations, and every bench runs there. The drive bench prints
       each stage's gain at the five corners. The buffer's gm follows the
       rppd only as R^-0.55, so it makes up 0.92 of the 1.67 dB that the
       common-gate load loses. Three attempts (a gm cell at the buffer's
       density, current moved into the second pair, a wider buffer and a
       longer common-gate load) reached 55.54 to 56.05 dBohm only by losing
       the ss_cold eye, the second pair's replica loop or 5% of the ss_cold
       bandwidth (runs/zt_bcs_attempt_1.txt to 3, design notes,
       section 12.2).
     - transimpedance row in both configurations, missed at ss_hot_bcs
       with 55.47 dBohm, met at the other corners (56.91 dBohm at worst),
       pending. Every other row holds at the fifth corner.
   * - R35
     - The comparator's offset was taken at a stale common mode.
     - minor
     - The wake bench prints the outputs' common mode below VTERM
       (out_cm_drop_v), and ``make blocks`` runs comparator_offset at each
       corner's figure from the macro's own wake run. The deck has no
       default, so a run without it fails.
     - comparator_offset in ``make blocks`` (runs/blocks.txt), and the
       model's comparator spread at the same levels
       (runs/model_comparator.txt), which moved by at most 0.03 mV.
   * - R37
     - The eye row was judged over the eye's amplitude, not over the
       swing.
     - serious
     - measure/eye.py gives opening_pct over the swing and
       opening_amplitude_pct over the amplitude, each at its best phase,
       with tests on a pulse response with ISI and on an overshoot where
       the two differ. Three attempts on the restored figure (the ladder
       tuned for the eye, current moved from the input stages into the
       pairs, every load cut for bandwidth) and the analysis that ties it
       to the bandwidth are recorded (runs/eye_swing_attempt_1.txt to 3,
       design notes, section 12.1). With the landed response's shape, half
       the swing needs 3.84 GHz at tt and 3.17 GHz at ss_cold.
     - eye row, missed at every corner (34.8% at ss_cold, 47.6% at
       ss_hot_bcs), pending; eye_amplitude row, 51.9% at ss_cold at worst,
       met; eye_samples and eye_system rows as above.
   * - R42
     - The fifth corner filled CI's 30 minutes.
     - serious
     - .ci/run prints the simulation time of each bench
       (tools/bench_times.py). The wake run's step is set by the 0.5 ns
       cap that the co-simulation needs and by the clock's edges. A
       nominal run at tt took 122 s with gear integration on a shared
       machine against 71 to 89 s without it, and trtol = 20 left both the
       time and the figures as they were, so no saving landed before the
       fifth corner (design notes, section 12.7).
     - CI printed by .ci/run: 18 min 53 s and 129.6 CPU-minutes at five
       corners, and 23 min 41 s with 159.3 and 23 min 33 s with 162.0
       CPU-minutes in two other runs with the same figures, within
       30 minutes; the 45 wake runs take 77.9 of its 129.4 simulation
       minutes. The 150 CPU-minute aim, held in one run of three, and the
       wake run's 1.5 CPU-minutes stay pending (ci_time, wake_cpu).

The other findings of that review are the next work and stand on the
pending list: R31 (the slow part of the response, response_flatness), R33,
R40 and R41 (the filter's precharge, filter_startup), R34 (the power-down
leak, pd_current), R36 (the notes' figures against their records,
notes_drift), and R38 and R39 (the loop's own wander, loop_wander).
