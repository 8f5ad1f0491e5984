.. ============================================================================
.. notes_gain.rst    Gain tracking and tail headroom, design failures
.. ============================================================================

1.5 Gain tracking and tail headroom
-----------------------------------

Each pair's tail and the buffer's tail now follow a second constant-gm cell
(the gm cell in bias.spice), which runs one 5 um finger at the pairs' density.
A tail replica per stage, on that stage's own inputs, turns the cell's current
into the stage's tail gate voltage (vt1, vt2, vtb). The following failures were
met on the way. Figures are from the schematic. Runs named as a cell deck were
single-block decks outside the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - A plain 4:1 gm cell at the pairs' density moved gm R from 0.87 to
       1.04 over the corners
     - The drain of the 4-finger device follows VDD, and its DIBL at
       L = 0.13 um shifts the 0.1 V that sets gm. With that drain held at the
       diode's voltage the spread fell to 0.92 to 0.97. Body effect and the
       PMOS length each moved it by less than 1%.
     - Cascode XGC on the 4-finger device, its gate from two diodes in weak
       inversion.
     - gm R 0.79 to 0.87, cell deck at tt, ss_cold, ss_hot and ff_cold.
   * - Cascode branch in triode at ss_cold
     - With the cascode gate stacked on a one-finger diode, the PMOS feeding
       it kept 19 mV at 1.08 V.
     - Both diodes 16 fingers wide, so the stack sits lower.
     - 78 mV on that PMOS at ss_cold, cell deck.
   * - Second pair's tail at 18 mV at ss_cold with the tails on the new cell
     - The cell first ran at 35 uA/um, where VGS is 0.69 V at ss_cold, and
       the first pair kept its 0.53 V drop at tt, so its current starved the
       second pair. 55.3 dBohm at ss_hot.
     - Cell moved to 24 uA/um (XGRS 5.3 um). Loads resized for a drop of
       0.28 V at ss_cold in either pair.
     - Tails 0.16 and 0.16 V at ss_cold, 57.2 dBohm at ss_hot, ac.
   * - Buffer tail at 0.123 V at ss_cold
     - The second pair's 0.26 V drop left the buffer's 41 uA/um input too
       low.
     - Second load cut and the buffer widened from 26 to 28 fingers.
     - 0.141 V, bias, ss_cold.
   * - Bandwidth 2.41 GHz and eye 49.9% at ss_cold after the first
       re-split
     - The second pair's 176 ohm load into the 130 um buffer became the
       slowest node (3.3 GHz on its own).
     - Gain moved from the second pair into the buffer (2.3 cell units a
       finger, 121 ohm load), and every cross-coupled capacitor raised to
       just below its pair's Cgd (50, 38 and 78 fF).
     - 2.97 GHz and 52.2% at ss_cold, ac and eye.
   * - Start-up 172 ns at ss_hot
     - The gp net carries every PMOS gate of the cell and its copies, about
       13 pF at L = 1 um, and the cell's own loop settles slowly near its
       operating point.
     - PMOS length 0.7 um (half the gate area).
     - 80 ns at ss_hot, startup.
   * - Tail currents read 30% high at ss_hot
     - The sensing units in the startup bench held their drains at the tt
       tail voltages.
     - Each sensing drain follows its stage's tail node.
     - 3.94 mA against 3.97 mA in the pair, startup, ss_hot.
   * - First replica loop gain of 13 dB at ss_cold in the loop bench
     - The bench held the first pair's inputs 0.38 V below VDD, 0.12 V under
       the real common-gate output at 1.08 V, so the replica's tail sat in
       triode.
     - Inputs held at 0.8 V, within 60 mV of the common-gate output at every
       corner.
     - 29 dB, loop, ss_cold.
   * - Wider buffer for better tracking at ss_hot
     - 32 fingers at 2.0 cell units gave 0.4 dB more transimpedance but
       loaded the second pair's output.
     - Rejected.
     - 2.75 against 2.97 GHz at ss_cold, ac.
   * - Lower cell density for more gain per volt of drop
     - At 21 uA/um the buffer lost current with the cell, and the slower
       pairs cost bandwidth.
     - Rejected.
     - 56.1 dBohm at ss_hot, 2.65 GHz at ss_cold, ac.

   * - Transimpedance 55.5 dBohm with ss devices and bcs passives at 85 C,
       1.08 V
     - The bcs resistors raise the gm cell's current by 30%, so the pairs run
       denser and their tails fall to 0.10 V, and the common-gate stage loses
       1.7 dB, more than its load's spread. The buffer makes up 0.7 dB.
     - Open, listed as a crossing below the specification's 56 dBohm. It gave
       53.8 dBohm before this work.
     - ac at that crossing, outside CI.

The transimpedance now spreads 2.3 dB over the four corners, against 8.1 dB
before. The remaining loss at ss_hot is mostly in the buffer, whose gm at
56 uA/um falls faster with temperature than the cell's at 24 uA/um. At the
other crossings it is 56.1 dBohm (ff, 85 C, 1.08 V, against 56.8 before),
57.7 dBohm (ss with bcs passives, 0 C) and 58.0 to 58.5 dBohm (tt with either
passive extreme), all from the ac deck outside CI.
