.. ============================================================================
.. notes_bias.rst    Tail headroom and bias-cell matching
.. ============================================================================

=========================================
guidewave notes: tail headroom and bias
=========================================

1 Tail headroom
===============

The two gain pairs' tails (XMT1 and XMT2, in the drawn core) and the buffer's
tail (XMTB) keep their finger counts, but each finger is now 16 um wide in the
core (four times the 4 um unit) and 24 um in the buffer (six times). The tail
replicas XR1T, XR2T and XRBT in the bias cell have the same finger, so each
replica still holds its stage's share of the tail. The buffer's replica feed
XGP6 went from 37 to 36 fingers (4.5 cell units), because the saturated buffer
tail now carries its replica's full current.

1.1 Measurement
---------------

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

1.2 Margins
-----------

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

1.3 Failures and attempts
-------------------------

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

2 Bias-cell matching
====================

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

2.1 Results
-----------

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

2.2 Failures and attempts
-------------------------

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
