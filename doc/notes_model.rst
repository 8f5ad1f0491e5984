.. ============================================================================
.. notes_model.rst    Offset draws of the model against the transistors
.. ============================================================================

==================================
guidewave model notes: offset draws
==================================

1 Offset draws
==============

The behavioural model draws the front end's offsets before trim as seven
sources: ios_sink (current at INA less INB), vos_mid and vos_gain (at the
pairs' outputs), vos_b (buffer input), vos_s (sensing pair), the DAC bits'
errors e0 to e5 and the DAC's common error e_dac. model/offsets.py takes
each source's sigma at the run's corner from the PDK's own mismatch terms
and from simulations of the same netlists that the transistor benches use.
No gm/ID or current is typed in by hand.

1.1 Device sensitivities
------------------------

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
     - comparator_offset bench (section 1.3)

The filter resistors and the bypass gates carry no DC current, so their
spread does not move the offset.

1.2 Centred search
------------------

The search in model/offsets.py takes the half-size trim unit as a
parameter, --centre in LSB. While the filter is bypassed the unit sinks
from side A, and after the search from side B, so the output during the
search sits centre/2 LSB above the code's own and ends centre/2 LSB below.
With --centre 0 the residual spans 0 to +1 LSB, with 0.5 it spans -1/2 to
+1/2 LSB. tools/model_runs.toml runs --centre 0, because the circuit in
spice/ has no such unit yet. Once the unit lands, the command is changed
to --centre 0.5 and the fit's DAC instance gets its steering input.

1.3 Comparator
--------------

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

2 Model offset check
====================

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
the window for the reason given in section 3.

With the new draws, ``make model-offsets`` gives an offset after trim of
1.59 to 1.72 mV rms and 4.88 to 5.36 mV at worst over the corners, none of
the 4000 draws over 10 mV, with the LSB between 0.76 and 1.37 mV
(build/model_runs/offsets_CORNER/spec/offsets/CORNER/command.log).

3 Failures and attempts
=======================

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
       from the bias block itself (section 1)
     - 4.86 / 4.95 mV rms at ss_cold / ss_hot against 6.92 / 6.31 over 32
       samples (section 2)
   * - Comparator sigma taken at another common mode
     - comparator_offset ran 0.245 V below VTERM, where the macro's output
       sits 0.410 V below at tt (0.324 to 0.485 V over the corners), and
       one tt figure served every corner
     - The bench's default is the macro's tt drop, model_runs.toml gives
       each corner's drop, and the model's table holds each corner's mean
       and sigma
     - 1.74 mV (11 samples at 0.245 V, tt) against 1.39 mV (16 samples at
       0.410 V, tt). The common mode itself moves the threshold by less
       than the 0.19 mV bisection step (section 1.3)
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
       ss_hot (section 2)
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
