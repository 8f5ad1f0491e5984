.. ============================================================================
.. datasheet.rst    guidewave transimpedance front end datasheet
.. ============================================================================

==============================================
guidewave 10 Gb/s transimpedance front end
==============================================

1 Description
=============

guidewave is a pseudo-differential transimpedance front end for a 10 Gb/s
short-reach optical receiver in IHP SG13G2. It runs from 1.08 to 1.32 V on
sg13_lv devices at 0 to 85 C. The photodiode on INP and a matching dummy on
INN drive two common-gate input stages through the bond wire and a lumped coil
L_int. The photodiode capacitance, the coil and the capacitance of the input
node form a third-order low-pass ladder that is terminated by the common-gate
input resistance, so the 1.5 pF of the photodiode is isolated from the
amplifier. Two resistively loaded pairs and an open-drain buffer drive OUTP
and OUTN into 50 ohm to VTERM off the macro. An offset loop removes the mean
photocurrent, and a sequencer trims the loop's residual offset at every wake-up.

2 Pins
======

The macro has the pins below. Digital pins swing from VSS to VDD.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - analog in
     - Photodiode and dummy, through bond wire and pad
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
     - Power-down, active high, asynchronous. PD must be high while VDD rises
       and may be released only once VDD is within 1.08 to 1.32 V, because PD
       is the sequencer's only reset.
   * - READY
     - digital out
     - Calibration done and full filter in
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

3 Operation
===========

3.1 Signal path
---------------

Each common-gate stage runs at about 5.2 mA from a constant-gm bias
referenced to an rppd resistor, into a 74 ohm rppd load. The input node
shows 20.9 ohm and 1.25 pF at tt, and 18.1 to 24.4 ohm and 1.21 to
1.30 pF over the corners (``signoff sim signoff/guidewave.toml drive``,
core extracted, resistance from the real part of the input admittance at
100 MHz and capacitance from its imaginary part at 1 GHz). The two gain
pairs (2.2 and 1.7 mA a side, gains about 2.8 and 1.8) and the buffer
(7.9 mA a side, gain about 2.4 into 50 ohm) are resistively loaded NMOS
pairs. Their tails follow a second constant-gm cell that runs at the pairs'
own current density, through a tail replica per stage, so each stage's gain
follows the rppd loads and the transimpedance spreads 2.3 dB over the
corners. Cross-coupled capacitors no larger than the gate-drain overlap
cancel the pairs' Miller capacitance. The buffer's open drains sit about
0.4 V below VTERM. L_int is 0.7 nH, chosen for the eye rather than the
-3 dB corner.

3.2 Offset loop
---------------

Each output is low-pass filtered by 400 kohm of rhigh and 10.3 pF of cap_cmim.
The filtered outputs drive an NMOS sensing pair that is folded through PMOS
and NMOS mirrors into NMOS sinks at INA and INB, so the loop removes the mean
photocurrent with a closed-loop low corner below 1 MHz. During the search a
transmission gate bypasses each filter resistor, and at the end the resistor
is switched in with its capacitor already charged.

3.3 Wake-up and calibration
---------------------------

After PD falls, the sequencer releases its reset through two flip-flops and
waits 16 cycles for the bias. It then sets each trim bit from 5 down to 0,
waits 6 cycles, strobes the comparator and keeps the bit when OUTP is above
OUTN. It holds the bypass for 6 more cycles after the last decision, lowers
it, and raises READY 4 cycles later. READY rises 75 to 76 cycles after PD is
released (755 ns at 100 MHz). The trim DAC sinks its current from the loop's
sensing nodes, ahead of the loop filter. A higher trim code steers more of it
to side B and lowers OUTP. The comparator's inputs each pass through an rppd and
cap_cmim low-pass of about 52 MHz, so that the amplifier's noise is sampled
in a narrow band.

3.4 Power-down
--------------

With PD high every bias gate is at its off rail, IBIAS is opened by a series
switch, NMOS clamps hold INA and INB at VSS, and the sequencer holds code 32
with the bypass on.

4 Conditions of use
===================

The bandwidth depends on the photodiode's series resistance R_s, which adds
to the ladder's series arm. The table below gives the bandwidth at tt against
R_s (``make rs-sweep``, schematic). The figures of section 5 are at
R_s = 2 ohm.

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
     - 4.07
     - 3.78
     - 3.45
     - 3.16
     - 2.90
     - 2.70

5 Electrical characteristics
============================

The figures below come from ``signoff run signoff/guidewave.toml`` with the
core simulated from its extraction and every other block from its schematic
with estimated wire loads. The corners are tt (1.20 V, 27 C), ss_cold
(1.08 V, 0 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, 0 C), with wcs
passives at the slow corners and bcs at the fast one. The DC loop gain is
printed by the loop bench of the same run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Limit
   * - Transimpedance at 100 MHz (dBohm)
     - 58.3
     - 58.4
     - 56.8
     - 59.1
     - at least 56
   * - -3 dB bandwidth (GHz)
     - 3.89
     - 3.08
     - 3.09
     - 4.24
     - at least 5
   * - Eye opening, PRBS7 at 10 Gb/s (%)
     - 59.4
     - 54.0
     - 55.5
     - 60.0
     - at least 50
   * - Bit errors after wake and calibration, PRBS7
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wake-up (us)
     - 0.42
     - 0.43
     - 0.44
     - 0.42
     - at most 1
   * - Loop phase margin, full filter (deg)
     - 94.5
     - 95.9
     - 97.1
     - 93.1
     - at least 60
   * - Loop phase margin, search (deg)
     - 87.0
     - 92.3
     - 94.0
     - 74.3
     - at least 60
   * - DC loop gain
     - 19.8
     - 10.2
     - 8.4
     - 13.5
     - (plan: at least 10)
   * - Bias start-up, every tail (ns)
     - 57
     - 69
     - 80
     - 48
     - at most 150
   * - Loop range (uA)
     - 720
     - 400
     - 520
     - 1000
     - at least 200
   * - Input-referred noise, 1 MHz to 5 GHz (uA rms)
     - 3.10
     - 2.54
     - 2.89
     - 3.49
     - at most 5

The figures judged at one corner, and the offsets over the 8 fixed-seed
mismatch samples of every corner, follow.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Limit
   * - Coil gain, tt
     - 1.87
     - at least 1.5
   * - Active power with the buffer loaded, tt (mW)
     - 43.8
     - at most 45
   * - Offset after trim, worst of 32 samples (mV)
     - 3.5 (ss_cold)
     - at most 10
   * - Offset before trim, worst of 32 samples (mV)
     - 20.6 (ss_cold)
     - reported
   * - Input-stage output, ss_cold (V)
     - 0.82
     - at least 0.75
   * - Lowest tail voltage, ss_cold (V)
     - 0.147
     - at least 0.13
   * - Power-down current, ff at 85 C, light on (uA)
     - 21.1
     - at most 10 (stretch)
   * - Core area (um2)
     - 10744
     -

The offset after trim comes from transient runs, in which ngspice devices are
silent. The noise that the comparator samples through its input filter is
estimated from .noise as 0.89 mV rms at the outputs (noise bench, tt, 82 MHz
noise bandwidth, core extracted). A trial decision can err only while the
output lies within about three times that of the threshold, so the offset
after trim can grow by up to 2.7 mV, to 6.2 mV for the worst sample.

6 Plots
=======

The plots are drawn by ``make plots`` from typical runs on the schematic.
Those below are from the first landing, before the gain tracking, the trim
path's move and the drawn core. The core's layout follows them.

.. image:: plots/response_tt.png
.. image:: plots/eye_tt.png
.. image:: plots/wake_tt.png
.. image:: plots/core_layout.png
