Eye over the swing and the bandwidth
====================================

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

Measured pulse response
-----------------------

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

Ideal responses
---------------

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

Landed response
---------------

For the landed shape, the ac bench's differential output was written as
real and imaginary parts (two wrdata vectors added to the ac deck for this
calculation only), normalised to its 100 MHz level and stretched in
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

What the eye row needs
----------------------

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

Attempts
--------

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
