.. ============================================================================
.. datasheet.rst    guidewave transimpedance front end datasheet
.. ============================================================================

==============================================
guidewave 10 Gb/s transimpedance front end
==============================================

1 Description
=============

guidewave is a pseudo-differential transimpedance front end for a 10 Gb/s
short-reach optical receiver in IHP SG13G2. It is a hard macro on sg13_lv
devices for 1.08 to 1.32 V and 0 to 85 C, with power-down, a defined wake-up
and a start-up offset calibration.

The photodiode on INP and a matching dummy on INN drive two common-gate input
stages through the bond wire, the pad and a lumped coil L_int. The photodiode
capacitance, the coil and the capacitance of the input node form a third-order
low-pass ladder that is terminated by the common-gate input resistance, so the
1.5 pF of the photodiode is isolated from the amplifier. Two resistively
loaded pairs and an open-drain buffer drive OUTP and OUTN into 50 ohm to VTERM
off the macro. An offset loop removes the mean photocurrent, and a sequencer
trims the loop's residual offset with a 6-bit current DAC and a StrongARM
comparator at every wake-up.

The block diagram shows the macro with the parts of its conditions of use.
The drawn core holds both input stages with their C_int and the gain pairs.

.. code-block:: text

    photodiode  R_s  bond    pad   L_int          core (drawn)
    I, 1.5p ---/\/--UUU--+---||--+--UUU-- INA --[common gate A]--+
                                                                 +--[pair]--[pair]--[buffer]--> OUTP/OUTN
    dummy 1.5p -/\/--UUU-+---||--+--UUU-- INB --[common gate B]--+                      |   (50 ohm to VTERM)
                                           ^                                            |
             NMOS sinks <-- sensing pair <-- rhigh/cap_cmim low-pass <-- trim R <-------+
                                                             trim DAC --^   comparator <-+
                                                    code[5:0] -- sequencer <-------------+

2 Pins
======

The macro has the pins below. Digital pins swing from VSS to VDD.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - analog in
     - Photodiode and dummy, through bond wire, pad and L_int
   * - OUTP, OUTN
     - analog out
     - Open drains, each loaded by 50 ohm to VTERM off the macro. OUTP rises
       when current flows into INP.
   * - IBIAS
     - analog in
     - 100 uA sunk by the macro from an external PMOS mirror, used to start
       the bias. Opened in power-down.
   * - CLK
     - digital in
     - 100 MHz sequencer clock
   * - PD
     - digital in
     - Power-down, active high, asynchronous
   * - READY
     - digital out
     - Calibration done and full filter in
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

PD must be held high while VDD rises and may be released only once VDD is
within 1.08 to 1.32 V, because PD is the sequencer's only reset.

3 Operation
===========

3.1 Signal path
---------------

Each common-gate stage runs at about 5.2 mA from a constant-gm bias
referenced to an rppd resistor, into a 76 ohm rppd load. The input node
shows 21.9 ohm and 1.19 pF at tt, and 19.7 to 25.2 ohm and 1.12 to
1.34 pF over the five corners (``make blocks``, drive bench, core
extracted, runs/drive_corners.txt). The two gain pairs (2.75 and 2.1 mA a
side into 119 and 97 ohm) and the buffer (7.0 mA a side into 50 ohm) are
resistively loaded NMOS pairs. Their tails follow a second constant-gm cell
through a tail replica per stage, so each pair's gm R holds over the
corners. The buffer's gm follows the rppd only as about R^-0.55, so it
makes up about half of the common-gate load's spread, and the
transimpedance spreads 2.7 dB over the five corners, from 55.47 dBohm at
ss_hot_bcs to 58.22 dBohm at ff_cold. Cross-coupled
capacitors no larger than the gate-drain overlap cancel the pairs' Miller
capacitance. The buffer's open drains sit about 0.4 V below VTERM.

The ladder was synthesised as a third-order Butterworth low-pass with a
0.8 nH coil, 0.5 pF on the input node and 24.5 ohm, for a 6.5 GHz corner. It
is retuned against the droop of the gain pairs, which limit the chain, to
L_int = 0.65 nH (1.15 nH with the bond), 1.19 pF on the input node and
22.0 ohm at tt. L_int is chosen for the eye at ss_cold rather than for the
-3 dB corner, and C_int is only 60 fF, because the common-gate device and
the sinks already bring the input node near the ladder's value.

3.2 Offset loop
---------------

Each output is low-pass filtered by about 510 kohm of rhigh and 20.5 pF of
cap_cmim. The filtered outputs drive an NMOS sensing pair that is folded
through a PMOS mirror (1 to 2) and an NMOS mirror (2 to 26) into NMOS sinks
at INA and INB, so the loop removes the mean photocurrent with a DC loop
gain of 21 to 38 and a closed-loop low corner below 1 MHz. 50 uA of mean
light moves the output by at most 1.73 mV (range bench, DC sweep, run S).
During the search a transmission gate bypasses each filter resistor, and at
the end the resistor is switched in with its capacitor already charged.

3.3 Wake-up and calibration
---------------------------

After PD falls, the sequencer releases its reset through two flip-flops and
waits 16 cycles for the bias. It then sets each trim bit from 5 down to 0,
waits 6 cycles, strobes the comparator and keeps the bit when OUTP is above
OUTN. It holds the bypass for 6 more cycles after the last decision, lowers
it, and raises READY 4 cycles later. READY rises 75 to 76 cycles after PD is
released (755 ns at 100 MHz). The trim DAC sinks its current from the loop's
sensing nodes, ahead of the loop filter. A higher trim code steers more of it
to side B and lowers OUTP. A half-size trim unit sinks from side A while the
filter is bypassed and from side B once it is switched in, so the search's
residual lies within half an LSB either side of the comparator's threshold. Each comparator input passes through an rppd and
cap_cmim low-pass of about 52 MHz, so that the amplifier's noise is sampled
in a narrow band.

3.4 Power-down
--------------

With PD high every bias gate is at its off rail, IBIAS is opened by a series
switch, NMOS clamps hold INA and INB at VSS, and the sequencer holds code 32
with the bypass on.

4 Conditions of use
===================

Every figure of this datasheet holds under the conditions below, which the
testbenches model with real source impedances and edges.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Condition
   * - Supply and temperature
     - VDD 1.08 to 1.32 V, VTERM equal to VDD, 0 to 85 C
   * - Photodiode
     - 1.5 pF with series resistance R_s = 2 ohm nominal, and a matching
       1.5 pF dummy on INN
   * - Input bond wire
     - 0.5 nH, Q = 10 at 5 GHz
   * - Input pad
     - 50 fF, an estimate because the PDK's bondpad model is empty
   * - L_int
     - 0.65 nH lumped coil outside the macro, Q = 10 at 5 GHz
   * - Output load
     - Pad, 0.5 nH bond wire and 50 ohm to VTERM on each output
   * - IBIAS
     - 100 uA from a PMOS mirror on a supply of its own
   * - CLK, PD
     - 100 MHz clock, both with 50 ps edges through 50 ohm

The bandwidth depends on R_s, which adds to the ladder's series arm. The
table gives the bandwidth at tt against R_s with the core extracted
(``make rs-sweep``, runs/rs_sweep.txt). Figure 4 in section 7 draws it
beside the behavioural model's.

.. list-table::
   :header-rows: 1

   * - R_s (ohm)
     - 0
     - 2
     - 4
     - 6
     - 8
     - 10
   * - Bandwidth (GHz)
     - 4.00
     - 3.65
     - 3.33
     - 3.05
     - 2.83
     - 2.65

5 Electrical characteristics
============================

5.1 Transistor level
--------------------

The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V,
85 C), ff_cold (1.32 V, 0 C) and ss_hot_bcs (1.08 V, 85 C), with wcs
passives at ss_cold and ss_hot and bcs passives at ff_cold and ss_hot_bcs.
VTERM equals VDD. The core is simulated from its merged extraction with
pre_layout = 1 on every MOS, and every other block from its schematic with
estimated wire loads. The runs are named by key in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Key
     - Run
   * - S
     - ``signoff run signoff/guidewave.toml`` as ``bash .ci/run`` ran it in a
       fresh clone, figures copied into runs/signoff_guidewave.txt
   * - C
     - ``signoff run signoff/core.toml`` in the same CI run
   * - E
     - ``make eye-system`` on the nominal runs of S, runs/eye_system.txt
   * - B
     - ``make blocks``, runs/blocks.txt
   * - L
     - ``make offset-lit``, runs/offset_lit.txt, on the circuit before the
       master cell's change
   * - Z
     - ``make zt-mismatch``, runs/zt_mismatch.txt
   * - R
     - ``make rs-sweep``, runs/rs_sweep.txt

The table gives the figures judged at every corner.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 8 12 10 8

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ss_hot_bcs
     - Limit
     - Source
     - Run
   * - Transimpedance at 100 MHz (dBohm)
     - 57.40
     - 57.49
     - 56.91
     - 58.22
     - 55.47
     - at least 56 (missed at ss_hot_bcs)
     - extracted
     - S
   * - -3 dB bandwidth, R_s = 2 ohm (GHz)
     - 3.65
     - 2.78
     - 2.98
     - 4.07
     - 3.94
     - at least 5 (unmet)
     - extracted
     - S
   * - Eye opening over the swing, PRBS7 at 10 Gb/s, 100 uA pp (%)
     - 40.7
     - 34.8
     - 37.3
     - 43.9
     - 47.6
     - at least 50 (unmet)
     - extracted
     - S
   * - Eye opening over the eye's amplitude, same pattern (%)
     - 58.2
     - 51.9
     - 54.6
     - 61.3
     - 64.9
     - at least 50 (own row)
     - extracted
     - S
   * - Eye opening over the amplitude after wake, trim and mean light (%)
     - 56.8
     - 50.8
     - 53.9
     - 59.9
     - 63.4
     - at least 50 (own row)
     - extracted
     - S
   * - Bit errors after wake, calibration and mean light, PRBS7
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - S
   * - Output shift with 50 uA of mean light, whole sequence (mV)
     - 0.91
     - 1.26
     - 1.02
     - 0.73
     - 0.03
     - at most 2.5 (own row)
     - extracted
     - S
   * - Output shift with 50 uA of mean light, DC sweep (mV)
     - 1.33
     - 1.73
     - 1.64
     - 1.06
     - 1.19
     - at most 2.5 (own row)
     - extracted
     - S
   * - Wake-up, PD release to within 5 mV of final (us)
     - 0.42
     - 0.43
     - 0.44
     - 0.42
     - 0.52
     - at most 1
     - extracted
     - S
   * - Output common mode below VTERM (V)
     - 0.367
     - 0.287
     - 0.335
     - 0.442
     - 0.432
     - reported
     - extracted
     - S
   * - Offset loop phase margin, full filter (deg)
     - 92.2
     - 92.8
     - 92.9
     - 91.5
     - 92.2
     - at least 60
     - extracted
     - S
   * - Offset loop phase margin, search (deg)
     - 82.7
     - 87.0
     - 88.0
     - 69.4
     - 82.3
     - at least 60
     - extracted
     - S
   * - Tail replica loops' phase margin (deg)
     - 93.3
     - 92.6
     - 94.9
     - 93.9
     - 98.3
     - at least 60 (own row)
     - extracted
     - S
   * - Offset loop gain at DC
     - 27.2
     - 20.9
     - 20.7
     - 37.9
     - 24.3
     - reported
     - extracted
     - S
   * - Offset loop's closed-loop corner (MHz)
     - 0.39
     - 0.21
     - 0.25
     - 0.74
     - 0.58
     - under 1 (design target)
     - extracted
     - S
   * - Loop range, differential (uA)
     - 2660
     - 610
     - 1660
     - 3680
     - 1610
     - at least 200 (own row)
     - extracted
     - S
   * - Bias start-up, every tail to 95% (ns)
     - 56
     - 100
     - 95
     - 48
     - 94
     - at most 150
     - extracted
     - S
   * - Input-referred noise, 1 MHz to 5 GHz, estimate from .noise (uA rms)
     - 3.97
     - 3.07
     - 3.50
     - 4.61
     - 3.52
     - at most 5 (stretch)
     - extracted
     - S
   * - Active power, buffer loaded (mW)
     - 44.7
     - 30.0
     - 36.8
     - 58.2
     - 45.2
     - at most 45 at tt
     - extracted
     - S
   * - Model's bandwidth against the transistors' (%)
     - 1.08
     - 1.35
     - 1.31
     - 0.45
     - 0.52
     - at most 10
     - model and extracted
     - S
   * - Model's transimpedance against the transistors' (dB)
     - 0.011
     - 0.021
     - 0.018
     - 0.006
     - 0.005
     - at most 1 (own row)
     - model and extracted
     - S


The table gives the figures judged at one corner or over the mismatch
samples.

.. list-table::
   :header-rows: 1
   :widths: 40 18 16 12 14

   * - Parameter
     - Value
     - Limit
     - Source
     - Run
   * - Coil gain, bandwidth over that with the whole coil shorted, tt
     - 1.88
     - at least 1.5
     - extracted
     - S
   * - Offset after trim, dark, worst of 40 samples (mV)
     - 3.96 (ss_hot)
     - at most 10
     - extracted
     - S
   * - Offset before trim, worst of 40 samples (mV)
     - 14.2 (ss_hot)
     - reported
     - extracted
     - S
   * - Wake-up, worst of 40 samples (us)
     - 0.53 (ss_hot_bcs)
     - at most 1
     - extracted
     - S
   * - Eye opening over the eye's amplitude, 8 samples at ss_cold (%)
     - 51.26 to 52.08
     - at least 50 (own row)
     - extracted
     - S
   * - Eye opening over the swing, same samples (%)
     - 34.23 to 34.92
     - reported
     - extracted
     - S
   * - Output offset with 50 uA of mean light, worst of 32 samples (mV)
     - 4.63 (ss_cold, sample 1)
     - at most 10
     - extracted
     - L
   * - Output offset with 200 uA of mean light, worst of 32 samples, shift
       scaled from 50 uA (mV)
     - 11.6 (ss_cold, sample 1)
     - reported
     - extracted
     - L
   * - Transimpedance over 8 mismatch samples at ss_hot (dBohm)
     - 56.11 to 57.29
     - at least 56 (design target)
     - extracted
     - Z
   * - Transimpedance over 8 mismatch samples at ss_hot_bcs (dBohm)
     - 54.88 to 55.75 (missed)
     - at least 56 (design target)
     - extracted
     - Z
   * - Input-stage output, lower side, ss_cold (V)
     - 0.799
     - at least 0.75
     - extracted
     - S
   * - Tails' drain-source voltage over VDSAT, least, ss_cold (mV)
     - -27 (second pair)
     - at least 50 (missed)
     - extracted
     - S
   * - Power-down current, ff at 85 C, light on (uA)
     - 213
     - at most 10 (stretch, missed)
     - extracted
     - S
   * - Sequencer outputs unknown after reset
     - 0
     - 0
     - RTL in Icarus
     - S
   * - Sequencer bench failures, cocotb around a model of the loop
     - 0
     - 0
     - RTL in Icarus
     - S
   * - Sequencer setup slack at 100 MHz, slow and fast Liberty, 5% derate
       (ns)
     - 4.60 (slow, PD's asynchronous bound)
     - at least 0
     - routed layout
     - S
   * - Sequencer hold slack, slow and fast Liberty, 5% derate (ns)
     - 0.075 (fast)
     - at least 0
     - routed layout
     - S
   * - Sequencer detailed-route violations
     - 0
     - 0
     - routed layout
     - S

The table gives the supply rejection, output per volt of each supply in dB
from ``.ac`` over 1 MHz to 5 GHz, nominal and over 8 mismatch samples
(supply bench, run B). Mismatch sets the differential figure, and the
tails' triode operation at ss_cold sets the common-mode one. Figure 6 in
section 7 draws the nominal responses.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Path
     - tt, nominal
     - tt, 8 samples
     - ss_cold, nominal
     - ss_cold, 8 samples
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

The comparator's threshold over 8 mismatch samples, with its inputs at the
macro's output common mode from each corner's wake run, spans -3.28 to
1.03 mV with a sigma of 1.21 to 1.25 mV at the five corners, against the
2 mV sigma that it is sized for (comparator_offset bench, run B).

The offset after trim comes from transient runs, in which ngspice devices are
silent. The noise that the comparator samples through its input filter is
estimated from .noise as 1.54 mV rms at the outputs (noise bench, tt, 82 MHz
noise bandwidth, core extracted). A trial decision can err only while the
output lies within about three times that of the threshold, so the offset
after trim can grow by up to 4.6 mV, to 8.6 mV for the worst sample.

5.2 Behavioural model
---------------------

The behavioural model (model/guidewave.va, compiled by OpenVAF) takes its
parameters from block simulations of the same netlists at each corner, the
core from its extraction, and is run for the records that are too long for
transistor runs. Its agreement with the transistors is judged at every
corner by the sign-off run (S). The table gives its figures.

.. list-table::
   :header-rows: 1
   :widths: 40 18 16 12 14

   * - Parameter
     - Value
     - Limit
     - Source
     - Run
   * - Bandwidth against the transistors' at each corner, worst (%)
     - 1.35 (ss_cold)
     - at most 10
     - model
     - S
   * - Transistors' transimpedance less the model's, worst (dB)
     - 0.021 (ss_cold)
     - at most 1
     - model
     - S
   * - Eye opening over the eye's amplitude, PRBS15 at 10 Gb/s, 100 uA
       pp, ss_cold / tt (%)
     - 48.3 / 53.4
     - reported
     - model
     - P
   * - Bit errors, PRBS15, 31767 bits at ss_cold and at tt
     - 0 / 0
     - reported
     - model
     - P
   * - Baseline wander of the offset loop, PRBS15, ss_cold / tt (mV)
     - 2.11 / 2.62
     - reported
     - model
     - P
   * - Offset before trim, 1000 draws a corner, rms / worst (mV)
     - 4.15 / 12.4 (ss_hot)
     - reported
     - model
     - M
   * - Offset after trim, 1000 draws a corner, rms / worst (mV)
     - 1.50 (ss_cold) / 4.87 (tt), none of the 4000 over 10 mV
     - at most 10
     - model
     - M

The runs are ``make model-prbs15`` (P, runs/model_prbs15.txt) and
``make model-offsets`` (M, runs/model_offsets.txt, whose draws were made by
``make model-offset-check`` with the same commands), both on the circuit
before the master cell's change and at the first four corners only. The
PRBS15 record predates the eye over the swing, and its wander figure
follows ordinary ISI rather than the loop (pending as loop_wander). The draws' sigmas come
from the PDK's own mismatch terms, applied to copies of the netlists'
devices at the blocks' operating point simulated at each corner. The DAC's
common error comes from the bias block simulated with each term applied,
and the comparator's threshold from its own bench at the macro's output
common mode (runs/model_comparator.txt). The draws were made with the
comparator's figures at the model fit's common mode, which differ by at
most 0.03 mV. The search is centred by half an LSB, as in the circuit. The
model's offset before trim matches the same blocks' settled DC offset, but
not the transistors' output at the first strobe, which is still settling
from power-down there (``make model-offset-check``,
runs/model_offset_check.txt, design notes, section 10.2).

6 Area
======

The drawn core measures 127.8 x 99.0 um, 12652 um2, with zero DRC errors in
the PDK's KLayout deck and an LVS match (run C). The offset loop's two
filter capacitors take 0.027 mm2 of cap_cmim. The sequencer, routed by
the stock OpenROAD flow on sg13g2_stdcell, holds 143 cells in 2284 um2 of
cell area (flow bench of run S, runs/signoff_guidewave.txt). The other analog blocks are
not drawn yet, so the macro's area is not known.

7 Plots
=======

The plots are drawn by tools/plots.py, which ``make datasheet`` runs on
bench runs of its own. For this revision figures 1 to 3 were drawn from the
nominal runs of the sign-off (S) and figure 6 from the supply bench's
nominal runs of ``make blocks`` (B), so that they show the same runs as the
tables. Figures 4 and 5 come from the records runs/rs_sweep.txt,
runs/model_rs_sweep.txt and runs/offset_draws.csv, the last two on the
circuit before the master cell's change, and figure 7 from the GDS of
``make layout``.

.. figure:: plots/response_corners.png

   Figure 1. Differential transimpedance at the five corners, core
   extracted, R_s = 2 ohm (run S, ac bench).

.. figure:: plots/eye_ss_cold.png

   Figure 2. Eye at ss_cold, the lowest corner on both figures, core
   extracted (run S, eye bench).

.. figure:: plots/wake_search.png

   Figure 3. Wake-up from PD release and the trim search at tt, dark input,
   core extracted, nominal sample (run S, wake bench).

.. figure:: plots/bw_vs_rs.png

   Figure 4. Bandwidth against R_s at tt, transistors with the core
   extracted (run R) and the behavioural model (``make model-rs-sweep``).

.. figure:: plots/offset_histograms.png

   Figure 5. Output offset before and after trim over 1000 mismatch draws of
   the behavioural model at tt, with the 10 mV limit marked (run M).

.. figure:: plots/supply_rejection.png

   Figure 6. Differential and common-mode output per volt of VDD and of
   VTERM at tt and ss_cold, nominal circuit, core extracted
   (run B, supply bench).

.. figure:: plots/core_layout.png

   Figure 7. Layout of the drawn core, 127.8 x 99.0 um (``make layout``).

8 Open items
============

signoff/pending lists every open item with its reason. The table gives the
ones that a user of the macro meets, with their best figures.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - Best figure
     - Target
   * - Transimpedance at ss_hot_bcs (slow devices, 1.08 V, 85 C, bcs
       passives), missed after three recorded attempts
     - 55.47 dBohm, at least 56.91 at the other corners (run S)
     - at least 56 dBohm
   * - -3 dB bandwidth (out of reach after four recorded attempts)
     - 3.65 GHz at tt, 2.78 GHz at ss_cold (run S)
     - at least 5 GHz
   * - Eye opening over the swing, missed after three recorded attempts
     - 40.7% at tt, 34.8% at ss_cold (run S)
     - at least 50%
   * - Tails over VDSAT at ss_cold (a row of the project's own)
     - -27 mV on the second pair's tail, -17 mV on the first's (run S)
     - at least 50 mV
   * - Eye margin held for the blocks still to be drawn
     - 1.89 points at ss_cold, 1.26 on its worst mismatch sample (run S)
     - 2 points (design target)
   * - Power-down current (stretch)
     - 213 uA at ff, 85 C (run S)
     - at most 10 uA
   * - Loop filter's start-up
     - up to 1.6 mV of drift after bypass falls at ss_hot, while the filter
       capacitors settle from VTERM (design notes, section 9.1.4)
     - none
   * - Input resistance
     - 19.7 to 25.2 ohm over the five corners (runs/drive_corners.txt). It
       follows the rppd reference, whose corners spread it by about 10%.
     - 19 to 23 ohm (design target)
   * - CI time
     - 18 min 53 s on 8 cores, 129.6 CPU-minutes (run S), 23 min 41 s with
       159.3 and 23 min 33 s with 162.0 CPU-minutes in two other runs
     - 30 minutes and 150 CPU-minutes (design target)
