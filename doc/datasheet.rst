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
referenced to an rppd resistor, into a 74 ohm rppd load. The input node
shows 20.7 ohm and 1.27 pF at tt, and 17.95 to 24.19 ohm and 1.23 to
1.32 pF over the corners (``signoff sim signoff/guidewave.toml drive``, core
extracted, runs/drive_corners.txt). The two gain pairs (2.2 and 1.7 mA a side, gains about 2.8 and
1.8) and the buffer (7.9 mA a side, gain about 2.4 into 50 ohm) are
resistively loaded NMOS pairs. Their tails follow a second constant-gm cell
through a tail replica per stage, so each stage's gain follows the rppd loads
and the transimpedance spreads 2.3 dB over the corners. Cross-coupled
capacitors no larger than the gate-drain overlap cancel the pairs' Miller
capacitance. The buffer's open drains sit about 0.4 V below VTERM.

The ladder was synthesised as a third-order Butterworth low-pass with a
0.8 nH coil, 0.5 pF on the input node and 24.5 ohm, for a 6.5 GHz corner. It
is retuned against the droop of the gain pairs, which limit the chain, to
L_int = 0.7 nH (1.2 nH with the bond), 1.27 pF on the input node and
20.7 ohm at tt. L_int is chosen for the eye rather than for the -3 dB corner.

3.2 Offset loop
---------------

Each output is low-pass filtered by 400 kohm of rhigh and 10.3 pF of
cap_cmim. The filtered outputs drive an NMOS sensing pair that is folded
through PMOS and NMOS mirrors (2 to 22) into NMOS sinks at INA and INB, so
the loop removes the mean photocurrent with a closed-loop low corner below
1 MHz.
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
to side B and lowers OUTP. Each comparator input passes through an rppd and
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
     - 0.7 nH lumped coil outside the macro, Q = 10 at 5 GHz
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
     - 4.17
     - 3.91
     - 3.63
     - 3.37
     - 3.13
     - 2.93

5 Electrical characteristics
============================

5.1 Transistor level
--------------------

The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, 0 C), ss_hot (1.08 V,
85 C) and ff_cold (1.32 V, 0 C), with wcs passives at the slow corners and
bcs at the fast one. The source column says how the core was simulated. With
the core extracted, every other block is simulated from its schematic with
estimated wire loads. The runs are named by key in the table below.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Key
     - Run
   * - S
     - ``signoff run signoff/guidewave.toml``
   * - D
     - ``make datasheet`` (the eye bench at every corner, identical to that
       of the sign-off run)
   * - O
     - The wake runs of S, 8 fixed-seed mismatch samples at each corner,
       summarised in runs/offset_spread.txt
   * - C
     - ``signoff run signoff/core.toml``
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
     - 58.26
     - 58.36
     - 56.78
     - 59.11
     - at least 56
     - extracted
     - S
   * - -3 dB bandwidth, R_s = 2 ohm (GHz)
     - 3.91
     - 3.10
     - 3.12
     - 4.25
     - at least 5 (unmet)
     - extracted
     - S
   * - Eye opening, PRBS7 at 10 Gb/s, 100 uA pp (%)
     - 59.5
     - 54.1
     - 55.6
     - 60.0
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
   * - Wake-up, PD release to within 5 mV of final (us)
     - 0.42
     - 0.43
     - 0.44
     - 0.42
     - at most 1
     - extracted
     - S
   * - Offset loop phase margin, full filter (deg)
     - 93.7
     - 94.8
     - 95.8
     - 92.4
     - at least 60
     - extracted
     - S
   * - Offset loop phase margin, search (deg)
     - 83.6
     - 90.0
     - 91.7
     - 68.0
     - at least 60
     - extracted
     - S
   * - Offset loop gain at DC
     - 16.5
     - 12.5
     - 10.2
     - 24.2
     - reported
     - extracted
     - S
   * - Loop range, differential (uA)
     - 860
     - 480
     - 620
     - 1200
     - at least 200
     - extracted
     - S
   * - Bias start-up, every tail to 95% (ns)
     - 57
     - 69
     - 80
     - 48
     - at most 150
     - extracted
     - S
   * - Input-referred noise, 1 MHz to 5 GHz, estimate from .noise (uA rms)
     - 3.28
     - 2.65
     - 2.99
     - 3.74
     - at most 5 (stretch)
     - extracted
     - S
   * - Active power, buffer loaded (mW)
     - 44.0
     - 29.3
     - 33.2
     - 59.2
     - at most 45 at tt
     - extracted
     - S (tt), D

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
   * - Offset after trim, worst of 32 samples (mV)
     - 5.38 (ss_cold)
     - at most 10
     - extracted
     - O
   * - Offset after trim, rms of 32 samples (mV)
     - 1.95
     - reported
     - extracted
     - O
   * - Offset before trim, worst of 32 samples (mV)
     - 18.5 (ss_cold)
     - reported
     - extracted
     - O
   * - Wake-up, worst of 32 samples (us)
     - 0.46 (ss_hot)
     - at most 1
     - extracted
     - O
   * - Input-stage output, lower side, ss_cold (V)
     - 0.816
     - at least 0.75
     - extracted
     - S
   * - Lowest tail voltage, ss_cold (V)
     - 0.147
     - at least 0.13
     - extracted
     - S
   * - Power-down current, ff at 85 C, light on (uA)
     - 21.08
     - at most 10 (stretch, missed)
     - extracted
     - S
   * - Sequencer outputs unknown after reset
     - 0
     - 0
     - RTL in Icarus
     - S
   * - Sequencer bench failures, cocotb around a model of the loop, 2964
       checks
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
estimated from .noise as 0.89 mV rms at the outputs (noise bench, tt, 82 MHz
noise bandwidth, core extracted). A trial decision can err only while the
output lies within about three times that of the threshold, so the offset
after trim can grow by up to 2.7 mV, to 8.1 mV for the worst sample.

On the schematic of the core, with wire estimates taken from its extraction,
the bandwidth is 3.17, 2.32, 2.32 and 3.88 GHz at tt, ss_cold, ss_hot and
ff_cold, and the eye is 41.0% at ss_cold and 41.7% at ss_hot
(runs/schematic_ac.txt and runs/schematic_eye.txt).
The schematic keeps the PDK's pre-layout gate overlap, which the extracted
netlist leaves to the extraction, so the real eye lies between the two
netlists.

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
     - 0.20 (ss_hot)
     - at most 10
     - model
     - S
   * - Transistors' transimpedance less the model's, worst (dB)
     - 0.041 (ff_cold)
     - at most 1
     - model
     - S
   * - Eye opening, PRBS15 at 10 Gb/s, 100 uA pp, ss_cold / tt (%)
     - 50.8 / 54.4
     - reported
     - model
     - P
   * - Bit errors, PRBS15, 31767 bits at ss_cold and at tt
     - 0 / 0
     - reported
     - model
     - P
   * - Baseline wander of the offset loop, PRBS15, ss_cold / tt (mV)
     - 2.64 / 3.23
     - reported
     - model
     - P
   * - Offset before trim, 1000 draws a corner, rms / worst (mV)
     - 4.57 / 15.2 (ss_hot)
     - reported
     - model
     - M
   * - Offset after trim, 1000 draws a corner, rms / worst (mV)
     - 1.86 (ss_hot) / 6.11 (tt), none of the 4000 over 10 mV
     - at most 10
     - model
     - M

The runs are ``make model-prbs15`` (P, runs/model_prbs15.txt) and
``make model-offsets`` (M, runs/model_offsets.txt). The draws' sigmas come
from the PDK's mismatch terms applied to each device's size and gm/ID, the
comparator's from its own bench, and the DAC's common error from the spread
of the first trial step in the transistors' wake runs.

6 Area
======

The drawn core measures 142.3 x 75.5 um, 10744 um2, with zero DRC errors in
the PDK's KLayout deck and an LVS match (run C). The sequencer, routed by
the stock OpenROAD flow on sg13g2_stdcell, holds 141 cells in 2281 um2 of
cell area (runs/flow.txt). The other analog blocks are
not drawn yet, so the macro's area is not known.

7 Plots
=======

The plots are drawn by ``make datasheet`` from its own bench runs and from
the records in runs/ (runs/model_rs_sweep.txt and runs/offset_draws.csv for
figures 4 and 5), and the core's picture from the GDS of ``make layout``.

.. figure:: plots/response_corners.png

   Figure 1. Differential transimpedance at the four corners, core
   extracted, R_s = 2 ohm (run D, ac bench).

.. figure:: plots/eye_worst.png

   Figure 2. Eye at the worst corner, core extracted (run D, eye bench).

.. figure:: plots/wake_search.png

   Figure 3. Wake-up from PD release and the trim search at tt, dark input,
   core extracted, nominal sample (run D, wake bench).

.. figure:: plots/bw_vs_rs.png

   Figure 4. Bandwidth against R_s at tt, transistors with the core
   extracted (run R) and the behavioural model (``make model-rs-sweep``).

.. figure:: plots/offset_histograms.png

   Figure 5. Output offset before and after trim over 1000 mismatch draws of
   the behavioural model at tt, with the 10 mV limit marked (run M).

.. figure:: plots/core_layout.png

   Figure 6. Layout of the drawn core, 142.3 x 75.5 um (``make layout``).

8 Open items
============

``signoff run --release`` ends SIGNOFF PASS on the core's configuration and
SIGNOFF OPEN on the front end's, whose one open row is the bandwidth, out of
reach. The table gives each open item with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - Best figure
     - Target
   * - -3 dB bandwidth (out of reach after four recorded attempts)
     - 3.91 GHz at tt, 3.10 GHz at ss_cold, core extracted
     - at least 5 GHz
   * - Power-down current (stretch)
     - 21.08 uA at ff, 85 C
     - at most 10 uA
   * - Input resistance
     - 17.95 to 24.19 ohm over the corners (runs/drive_corners.txt). It
       follows the rppd reference, whose corners spread it by about 15%.
     - 19 to 23 ohm (design target)
   * - Trim LSB
     - 0.72 to 1.39 mV over the 32 samples, from the outputs' common mode
       through the trim PMOS (runs/bias_mismatch_ss_hot.txt)
     - at most 1 mV (design target)
   * - Transimpedance over mismatch samples, not a row of the
       specification
     - 55.76 to 58.57 dBohm over 8 samples at ss_hot
       (runs/zt_mismatch_ss_hot.txt)
     - at least 56 dBohm
   * - Eye on the schematic of the core
     - 41.0% at ss_cold, 41.7% at ss_hot (runs/schematic_eye.txt)
     - at least 50%
   * - Transimpedance at ss, 1.08 V, 85 C with bcs passives, a crossing
       outside the four corners
     - 55.53 dBohm, core extracted (runs/crossing_ss_hot_bcs.txt)
     - at least 56 dBohm
   * - CI time
     - 22 min 21 s on 8 cores, 150.1 CPU-minutes (165 in the run before)
     - 25 minutes and 150 CPU-minutes (design target)
