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
shows 22.0 ohm and 1.19 pF at tt, and 19.2 to 25.6 ohm and 1.11 to
1.22 pF over the corners (``signoff sim tools/blocks.toml drive``, core
extracted, runs/drive_corners.txt). The two gain pairs (2.75 and 2.1 mA a
side into 119 and 97 ohm) and the buffer (7.0 mA a side into 50 ohm) are
resistively loaded NMOS pairs. Their tails follow a second constant-gm cell
through a tail replica per stage, so each stage's gain follows the rppd loads
and the transimpedance spreads 1.5 dB over the corners. Cross-coupled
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
gain of 18 to 41 and a closed-loop low corner below 1 MHz. 50 uA of mean
light moves the output by at most 1.8 mV (range bench, DC sweep).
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
     - 3.66
     - 3.34
     - 3.06
     - 2.84
     - 2.66

5 Electrical characteristics
============================

5.1 Transistor level
--------------------

The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V,
85 C) and ff_cold (1.32 V, 0 C), with wcs passives at the slow corners and
bcs at the fast one. The core is simulated from its merged extraction with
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
   * - L
     - ``make offset-lit``, runs/offset_lit.txt
   * - Z
     - ``make zt-mismatch``, runs/zt_mismatch_ss_hot.txt
   * - R
     - ``make rs-sweep``, runs/rs_sweep.txt

The table gives the figures judged at every corner.

.. list-table::
   :header-rows: 1
   :widths: 32 8 8 8 8 14 12 10

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
     - Source
     - Run
   * - Transimpedance at 100 MHz (dBohm)
     - 57.38
     - 57.43
     - 56.72
     - 58.26
     - at least 56
     - extracted
     - S
   * - -3 dB bandwidth, R_s = 2 ohm (GHz)
     - 3.66
     - 2.75
     - 2.78
     - 4.15
     - at least 5 (unmet)
     - extracted
     - S
   * - Eye opening, PRBS7 at 10 Gb/s, 100 uA pp (%)
     - 58.2
     - 51.8
     - 53.1
     - 61.2
     - at least 50
     - extracted
     - S
   * - Bit errors after wake, calibration and mean light, PRBS7
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - S
   * - Output shift with 50 uA of mean light, DC sweep (mV)
     - 1.33
     - 1.76
     - 1.81
     - 0.99
     - at most 2.5
     - extracted
     - S
   * - Wake-up, PD release to within 5 mV of final (us)
     - 0.42
     - 0.42
     - 0.44
     - 0.42
     - at most 1
     - extracted
     - S
   * - Offset loop phase margin, full filter (deg)
     - 92.2
     - 92.9
     - 93.2
     - 91.4
     - at least 60
     - extracted
     - S
   * - Offset loop phase margin, search (deg)
     - 82.7
     - 87.2
     - 88.7
     - 68.5
     - at least 60
     - extracted
     - S
   * - Offset loop gain at DC
     - 27.2
     - 20.4
     - 18.3
     - 40.9
     - reported
     - extracted
     - S
   * - Offset loop's closed-loop corner (MHz)
     - 0.39
     - 0.20
     - 0.22
     - 0.80
     - under 1 (design target)
     - extracted
     - S
   * - Loop range, differential (uA)
     - 2580
     - 590
     - 770
     - 4240
     - at least 200
     - extracted
     - S
   * - Bias start-up, every tail to 95% (ns)
     - 50
     - 66
     - 73
     - 44
     - at most 150
     - extracted
     - S
   * - Input-referred noise, 1 MHz to 5 GHz, estimate from .noise (uA rms)
     - 3.98
     - 3.04
     - 3.35
     - 4.83
     - at most 5 (stretch)
     - extracted
     - S
   * - Active power, buffer loaded (mW)
     - 44.7
     - 29.8
     - 35.2
     - 60.2
     - at most 45 at tt
     - extracted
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
   * - Offset after trim, dark, worst of 32 samples (mV)
     - 3.97 (ss_cold)
     - at most 10
     - extracted
     - S
   * - Offset before trim, worst of 32 samples (mV)
     - 11.3 (ss_hot)
     - reported
     - extracted
     - S
   * - Wake-up, worst of 32 samples (us)
     - 0.43 (ss_hot)
     - at most 1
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
     - 56.08 to 56.87
     - at least 56 (design target)
     - extracted
     - Z
   * - Input-stage output, lower side, ss_cold (V)
     - 0.807
     - at least 0.75
     - extracted
     - S
   * - Tails' drain-source voltage over VDSAT, least, ss_cold (mV)
     - -26 (second pair)
     - at least 50 (missed)
     - extracted
     - S
   * - Power-down current, ff at 85 C, light on (uA)
     - 208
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
     - 1.30 (ss_cold)
     - at most 10
     - model
     - S
   * - Transistors' transimpedance less the model's, worst (dB)
     - 0.021 (ss_cold)
     - at most 1
     - model
     - S
   * - Eye opening, PRBS15 at 10 Gb/s, 100 uA pp, ss_cold / tt (%)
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
``make model-offset-check`` with the same commands). The draws' sigmas come
from the PDK's own mismatch terms, applied to copies of the netlists'
devices at the blocks' operating point simulated at each corner. The DAC's
common error comes from the bias block simulated with each term applied,
and the comparator's threshold from its own bench at the macro's output
common mode. The search is centred by half an LSB, as in the circuit. The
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

The plots are drawn by ``make datasheet`` from its own bench runs and from
the records in runs/ (runs/model_rs_sweep.txt and runs/offset_draws.csv for
figures 4 and 5), and the core's picture from the GDS of ``make layout``.

.. figure:: plots/response_corners.png

   Figure 1. Differential transimpedance at the four corners, core
   extracted, R_s = 2 ohm (``make datasheet``, ac bench).

.. figure:: plots/eye_worst.png

   Figure 2. Eye at the worst corner, core extracted (``make datasheet``, eye bench).

.. figure:: plots/wake_search.png

   Figure 3. Wake-up from PD release and the trim search at tt, dark input,
   core extracted, nominal sample (``make datasheet``, wake bench).

.. figure:: plots/bw_vs_rs.png

   Figure 4. Bandwidth against R_s at tt, transistors with the core
   extracted (run R) and the behavioural model (``make model-rs-sweep``).

.. figure:: plots/offset_histograms.png

   Figure 5. Output offset before and after trim over 1000 mismatch draws of
   the behavioural model at tt, with the 10 mV limit marked (run M).

.. figure:: plots/core_layout.png

   Figure 6. Layout of the drawn core, 127.8 x 99.0 um (``make layout``).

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
   * - -3 dB bandwidth (out of reach after four recorded attempts)
     - 3.66 GHz at tt, 2.75 GHz at ss_cold (run S)
     - at least 5 GHz
   * - Tails over VDSAT at ss_cold (a row of the project's own)
     - -26 mV on the second pair's tail, -9 mV on the first's (run S)
     - at least 50 mV
   * - Eye margin held for the blocks still to be drawn
     - 1.8 points at ss_cold, 3.1 at ss_hot (run S)
     - 2 points (design target)
   * - Power-down current (stretch)
     - 208 uA at ff, 85 C (run S)
     - at most 10 uA
   * - Loop filter's start-up
     - up to 1.6 mV of drift after bypass falls at ss_hot, while the filter
       capacitors settle from VTERM (design notes, section 9.1.4)
     - none
   * - Input resistance
     - 19.2 to 25.6 ohm over the corners (runs/drive_corners.txt). It
       follows the rppd reference, whose corners spread it by about 10%.
     - 19 to 23 ohm (design target)
   * - Transimpedance at ss, 1.08 V, 85 C with bcs passives, a crossing
       outside the four corners
     - 55.42 dBohm (runs/crossing_ss_hot_bcs.txt)
     - at least 56 dBohm
   * - CI time
     - 23 min 57 s on 8 cores, 165.6 CPU-minutes (176.1 in the run before)
     - 25 minutes and 150 CPU-minutes (design target)
