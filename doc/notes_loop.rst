.. ============================================================================
.. notes_loop.rst    Offset loop gain, search centring and loop range
.. ============================================================================

=====================================
guidewave offset loop and trim notes
=====================================

1 Design
========

The offset loop's DC gain is raised so that 50 uA of mean light leaves at
most 2.5 mV at the output, the trim search is centred by half an LSB, and
the loop range is judged on an absolute criterion. Figures below come from
``signoff sim`` on the whole front end with the core from its merged
extraction (pre_layout = 1), except where the loop_block bench (schematic
blocks on a 950 ohm stand-in chain) is named.

1.1 Loop gain
-------------

The signal current of the sensing pair now passes a PMOS fold of 1 to 2
and an NMOS mirror of 2 to 26 (formerly 1 to 1 and 2 to 22). The replica's
return devices grow from 80 to 91.8 um of the replica diode's 100 um, so
each PMOS diode keeps about 16 uA and each sink unit about 16 uA in the
dark. C_F doubles to 20.5 pF of cmim per side (117 x 117 um, 0.027 mm2 for
both sides) and R_F grows from 135 to 175 um of rhigh (about 510 kohm),
so the closed-loop corner stays under 1 MHz at ff_cold.

The following table gives the loop bench's figures at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC loop gain
     - Closed-loop corner (MHz)
     - pm_deg
     - pm_search_deg
   * - tt
     - 30.5
     - 0.433
     - 91.9
     - 80.2
   * - ss_cold
     - 23.3
     - 0.228
     - 92.6
     - 86.8
   * - ss_hot
     - 18.6
     - 0.223
     - 93.2
     - 88.5
   * - ff_cold
     - 45.6
     - 0.885
     - 91.2
     - 62.4

Each row comes from ``signoff sim --out DIR signoff/guidewave.toml loop
--corner CORNER``. The loop_block bench at ff_cold (bcs passives) gives a
closed-loop corner of 0.863 MHz, a DC loop gain of 44.5 and a search
crossing of 31.0 MHz.

1.2 Search centring
-------------------

A half-size trim unit (0.3 x 10 um against the LSB unit's 0.3 x 5 um, on
vbn) sits in the offset loop beside the trim resistors. Its switches are
driven by byp and bypb, so the unit sinks from sena while bypass is high
and from senb once bypass falls. A unit on side A raises OUTP, so during
the search the output sits half an LSB above the output at the same code
once bypass is low. The search ends on the last code whose search output
is above the comparator's threshold, 0 to +1 LSB above it, and the final
output then lies within -1/2 to +1/2 LSB of the threshold. The unit lives
in offset_loop.spice because that block already receives byp and bypb,
which keeps the port lists of trim_dac and offset_loop unchanged.

As bypass falls the unit's move of half an LSB settles with the full
filter's closed-loop time constant (about 0.7 us at the slow corners), so
the wake bench's offset window, 0.6 us after bypass falls, still holds
about 40 % of it there.

1.3 Loop range
--------------

benches/range.sp first opens the loop with the sensing gates held at their
dark levels and takes the transimpedance Zt from a 20 uA step. It then
sweeps the closed loop from 0 to 6 mA in 10 uA steps. One copy of a sink
unit a side sits in the bench with its gate on the loop's mirror node and
its drain held at the input node, and its VDSAT is read by name. The range
is the last current at which both copies keep VDS above VDSAT and the
slope stays under 2 Zt / (1 + 17). A limit already in the dark, and a sweep
that ends without a limit, print 0.

The following table gives the range bench's figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - range_ua
     - Dark margin (mV)
     - Loop gain in the dark
     - shift_50ua_mv
   * - tt
     - 2570
     - 94.8
     - 30.6
     - 1.31
   * - ss_cold
     - 1430
     - 64.9
     - 23.4
     - 1.72
   * - ss_hot
     - 1240
     - 59.7
     - 18.7
     - 1.78
   * - ff_cold
     - 4240
     - 124.0
     - 45.6
     - 0.98

Each row comes from ``signoff sim --out DIR signoff/guidewave.toml range
--corner CORNER``. At tt side B's sinks run out of current near 860 uA,
after which side A alone holds the input at about half the loop gain
(slope 45 to 60 ohm against the 92 ohm limit) until its sinks leave
saturation at 2570 uA.

1.4 Offset, light and the eye
----------------------------

The following table gives the whole-sequence benches on the final circuit.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figures
   * - system, ss_cold
     - lit_shift_mv 1.15, lit_settled_mv 1.95, dark 0.80 mV, bit_errors 0,
       opening 39.4 %, light_decay 0.60
   * - system, ss_hot
     - lit_shift_mv 1.15, lit_settled_mv 2.04, dark 0.89 mV, bit_errors 0,
       opening 40.1 %, light_decay 0.60
   * - wake, tt, 8 samples
     - offset 0.11 to 2.16 mV (mean -0.03, rms 1.33), wake_us 0.265 to
       0.421, nominal 0.423 us
   * - wake, ss_hot, 8 samples
     - offset 1.61 to 3.58 mV (mean +0.68, rms 2.57), wake_us 0.354 to
       0.470, nominal 0.449 us
   * - eye, ss_cold
     - opening_pct 40.27 (40.3 before), bit_errors 0, power 29.3 mW
   * - range, ff at 1.08 V and 85 C (tools/crossings.toml)
     - range_ua 2140, dark margin 87 mV, loop gain 25.0 in the dark

The runs were ``signoff sim --out DIR signoff/guidewave.toml BENCH --corner
CORNER``, with ``-j 2 --samples 8`` for wake and ``signoff sim
tools/crossings.toml range --corner ff_hot_low`` for the crossing. The
four extra sink units a side leave the ss_cold eye where it was.

At ss_hot the wake bench's samples 1 and 4 still drift after bypass falls,
by -1.3 and +1.6 mV between 0.70 and 1.44 us, and sample 4 is still rising
by about 1.3 mV/us in the offset window. The cause is the filter
capacitors' common mode. In power-down the outputs, and with them sena,
senb and both capacitors, sit at VTERM. After release the common mode
falls toward about 0.72 V only through the bypass gates, with a time
constant near 0.3 us against 20.5 pF, and at ss_hot it is still about 65
mV high when bypass falls (1.08 V at 0.02 us, 0.81 V at 0.5 us, 0.768 V at
0.7 us, 0.760 V at 1.44 us). The capacitors' discharge current through the
two sides' mismatched bypass gates, and then through the mismatched R_F,
leaves a differential drop between sena - senb and the filter outputs
that changes as bypass falls (0.24 to 0.81 mV before, 1.4 to 1.5 mV just
after, in samples 1 and 2), and the output follows it at the full loop's
pace. The common mode then settles with R_F C_F, about 10 us. Doubling
C_F made this about six times worse than with 10.3 pF. The offset row is
still met (3.58 mV at worst at ss_hot), but the capacitors need a
precharge to the outputs' working level, or a faster common-mode path, in
the next revision. The figures come from a wake run at ss_hot with two
samples on a copy of the project whose wake deck also wrote the filter and
sensing nodes (``signoff sim -j 2 --out DIR signoff/guidewave.toml wake
--corner ss_hot --samples 2``).

The loop_block bench at the same crossing still finds no range, because
its stand-in holds the inputs at 0.2 V, below the level that the whole
front end gives them.

1.5 Output offset with light on
-------------------------------

``make offset-lit`` runs the system bench over the offset row's fixed-seed
samples at every corner and writes runs/offset_lit.txt: each sample's dark
mean, settled lit output and shift, the lit output at 200 uA with the
shift scaled in proportion, and the worst lit output against 10 mV. The
target was tried on two samples at ss_cold (``make offset-lit
LIT_CORNERS=ss_cold LIT_SAMPLES=2``, 14 min on two cores, 7.1 CPU-minutes a
run). The lit outputs were -2.21 and +3.01 mV and the 200 uA figures -3.00
and +5.75 mV. The shifts of the samples read 0.26 and 0.91 mV against 1.15
mV nominal and 1.72 mV from the DC sweep, because each sample's dark
window also holds its own drift after bypass falls (section 1.4). The lit
outputs are settled values and carry no such error, but the 200 uA figures
inherit it through the shift. The full run over 32 samples is not made
here.

1.6 Faults and the model
------------------------

The planted fault loop_sinks_starved (the NMOS mirror's diode units drawn
40 um wide) gives range_ua 0 at every corner, with a loop gain of 1.13,
0.53, 0.69 and 1.93 in the dark at tt, ss_cold, ss_hot and ff_cold. The
rewritten loop_polarity patch gives pm_deg and pm_search_deg of -180 at
ss_hot and ff_cold. Both ran as ``signoff sim`` on a patched copy of the
project. The model bench meets model_agreement and model_transimpedance at
every corner on the new loop (bw_error_pct 1.79, 1.22, 1.07 and 0.50 at
tt, ss_cold, ss_hot and ff_cold, zt_error_db at most 0.026).

2 Failures and attempts
=======================

The following failures were met on the way, each with the run that showed
it. All are on the whole front end with the core extracted unless the
loop_block bench is named.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - DC loop gain 16.3 at ss_hot with a 1 to 22 NMOS mirror (one diode
       unit), short of 17
     - The PMOS diode at half its former current has half the
       conductance, and the return device's output conductance at L =
       0.26 um takes a larger share of the signal current at dioa.
     - 26 sink units a side.
     - 16.3 and then 18.6 at ss_hot (loop, ss_hot).
   * - pm_search_deg 54.1 at ff_cold with the 1 to 26 NMOS mirror
     - One NMOS diode unit against 26 sink gates put a pole near 60 MHz,
       under the search crossing of 61 MHz.
     - The PMOS fold takes a factor of 2 (20 um diode, 40 um mirror) and
       the NMOS mirror is 2 to 26, which doubles the mirror node's
       conductance at the same gain.
     - 62.4 deg at ff_cold, crossing 71 MHz (loop, ff_cold).
   * - Closed-loop corner 0.975 MHz at ff_cold with C_F doubled and a
       gain of 38.7
     - 26 sink units raised the gain by a further 18 %.
     - R_F from 135 to 175 um of rhigh (30 %). The slow corners' closed
       loop is slower for it (0.22 MHz, about 0.7 us).
     - 0.863 MHz (loop_block, ff_cold) and 0.885 MHz (loop, ff_cold).
   * - Range bench found no limit to 800 uA at tt on saturation alone
     - Single-ended light steers the pair until side B's sinks run dry
       near 860 uA, while side A's sinks stay saturated. The loop then
       holds at about half gain on side A.
     - The slope is also held against 2 Zt / (1 + 17), and the sweep
       reaches 6 mA, because at ff_cold the sinks leave saturation only
       at 4240 uA.
     - range_ua 2570 at tt, 0 at ff_cold with a 4 mA sweep, 4240 with
       6 mA (range, tt and ff_cold).
   * - The open-loop sweep held the gates 1 V high
     - ngspice's E source read "{closed} * v(flt_p) + {1 - closed} *
       {hold_p}" as one volt above v(flt_p).
     - The constant is written as one expression, {(1 - closed) *
       hold_p}.
     - Gate and filter within 1 uV in the dark (range, tt).
   * - First two planted sink faults not caught
     - The replica's return left at 80 um (every sink asked for 2.5
       times its current), and side A's return drawn on diob, both leave
       the sinks saturated, because the loop resets the sinks' currents
       and the input node has more headroom than the stand-in's 0.2 V.
     - The fault is a stray zero in the NMOS mirror's diode width (40 um
       for 4 um), which leaves each sink a tenth of its current and the
       loop gain 0.5 to 2.
     - Return at 80 um: 2540, 1400, 1100 uA at tt, ss_cold, ss_hot.
       Return on diob: 2320, 1240, 660, 3970 uA. Diode at 40 um: 0 at
       every corner (range on the patched copy).
   * - System bench's lit shift 1.15 mV at ss_cold and ss_hot against
       1.72 and 1.78 mV from the DC sweep
     - The dark window sits 50 to 80 ns after bypass falls, where most of
       the centring unit's half-LSB move is still settling, so the dark
       mean reads high.
     - Both figures are judged against 2.5 mV. The DC one carries no
       settling error.
     - system and range, ss_cold and ss_hot.
   * - The light's drift over the last 500 ns before the pattern grew
       from 1.3 to 2.6 mV at ss_cold
     - R_F's 30 % slows the slow corners' closed loop.
     - The settled lit output is taken from three equally spaced windows
       as one exponential (decay ratio 0.60 per 350 ns).
     - system, ss_cold and ss_hot.
   * - One mismatch sample of the cocotb bench lost its monotonic DAC
       once the centring unit was drawn
     - The extra draw moved every later draw of the shared generator.
     - The centring unit is drawn from a generator of its own.
     - sh tb/run.sh check, failures = 0.
