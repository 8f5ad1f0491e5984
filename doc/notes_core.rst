.. ============================================================================
.. notes_core.rst    Drawn core: layout, failures and extracted figures
.. ============================================================================

======================
guidewave drawn core
======================

1 Layout
========

The core is one cell, ``core``, drawn by layout/core.py from the kit's
PCells. Its schematic is spice/core.spice, which holds both input stages and
the gain stage. Every device size and net is kept in one table at the top
of the script, and the GDS is rebuilt with ``make layout``.

The NMOS devices stand in six rows, listed below from the bottom, each closed
by its own ptap guard ring. The rows share their ring sides, so the rings
form one grounded mesh. Each matched device is split into two multi-finger
instances a side and placed in common-centroid order, with a shorted dummy
finger at each end of the row. The side at the ends of a row gets the longer
buses, so the order alternates between rows (A B B A in the cg row, B A A B
in the others) and each pair of nets carries about the same wiring.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Row
     - Instances, left to right
     - Notes
   * - tail2
     - 56 fingers of 4/0.5 um
     - shared, centred, gate on vt2
   * - tail1
     - 72 fingers of 4/0.5 um
     - shared, centred, gate on vt1
   * - sink
     - B 28, A 28, A 27, B 27 units of 4/0.5 um
     - 55 units a side cannot split evenly, so the centroids differ by half
       a unit
   * - cg
     - A 55, B 55, clamp A, clamp B, B 55, A 55 fingers of 5/0.13 um
     - the clamps are mirrored about the centre line
   * - pair1
     - B 9, A 9, A 9, B 9 fingers of 5/0.13 um
     - L = 0.13 um
   * - pair2
     - B 7, A 7, A 7, B 7 fingers of 5/0.13 um
     - L = 0.13 um, beside the capacitors

Sources and drains are strapped in Metal2 over each instance and tapped onto
Metal3 buses that run along the row, gates are joined by a poly bar with a
Metal1 strap above the fingers, and sources on VSS run straight down in
Metal1 to the ring. Vertical Metal4 trunks join the rows and the passives.
Side A trunks lie left of the centre line and side B trunks mirror them on
the right. Shared nets (vcg, vss, vbn, tail1, tail2) have a trunk on each
side and stand between the gain nodes as shields.

The capacitors (cap_cmim) stand beside the two pair rows, which are
narrower than the trunks' reach, the side A set left and the side B set
right, with each plate brought down through a kit via stack. A band of
Metal3 tracks above them joins them and the rppd loads above the band to
the trunks. Tracks of the gain nodes are separated by grounded tracks, and
side A and side B nets that never cross the centre share a track.

Every port is labelled on metal in the top cell: the trunk nets on Metal4,
pd, vt1 and vt2 on their Metal3 buses, vdd on its Metal2 rail. The core
measures 142.3 x 75.5 um (core.area_um2 = 10744). The C_int capacitors,
drawn 11.25 x 20 um to stand as tall as the gate decoupling capacitors,
widen it by 7 um against the first landing.

2 Checks
========

signoff/core.toml checks the cell with the kit's KLayout deck, Magic and
netgen, and runs its one row on the whole front end with the core extracted
(benches/core_ac.sp, the other blocks from their schematics). The netlist
that it simulates is signoff's extraction with the fingers merged
(section 5).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC
     - no violation
   * - LVS
     - 134 devices and 15 ports match
   * - Extraction
     - capacitance only, 711 fF of wiring in all
   * - Layout fault
     - tests/faults/core_finger_swap.patch, caught by LVS

3 Design failures
=================

The failures below were met while the core was drawn. DRC and LVS are from
``signoff run signoff/core.toml --only drc,lvs``, and bandwidth figures from
``signoff sim signoff/core.toml ac --corner tt`` on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Failure
     - Cause
     - Fix
     - Figure and run
   * - 40 Cnt.g, 34 Cnt.h and M1.a, M1.c, M1.c1, M1.d, V1.c1 errors
     - Single 0.13 um fingers (the clamps and the dummies of the 0.13 um
       rows) got a gate bar no wider than the gate, so their contacts stood
       outside the poly and Metal1.
     - The gate bar and its strap reach 0.2 um beyond the outer contacts.
     - 0 errors, drc.
   * - 28 V3.c1 errors
     - The Metal3 pad under the VSS trunk's pair of Via3 was 0.5 um wide.
     - Pad widened to 0.8 um.
     - 0 errors, drc.
   * - V1.a and V2.a, one error each
     - Via corners were snapped to the grid one by one, which made a
       0.185 um via.
     - The centre is snapped first.
     - 0 errors, drc.
   * - LVS short between cga and gain_p, and between cgb and gain_n
     - Once the buses were trimmed, a Metal2 stub of the rd load met the
       Metal2 stub of a c2 plate in the band.
     - The low end of each load is strapped in Metal2 along its pin, and its
       stubs stay inside the trunks' reach, clear of every capacitor stub.
     - match, lvs.
   * - One M2.b error at the clamp
     - With the buses spread, the clamp's inb strap came within 0.085 um of
       its own gate stub.
     - The spread is limited so that every strap clears the gate stubs.
     - 0 errors, drc.
   * - Bandwidth 1.94 GHz extracted against 3.78 GHz on the schematic
     - Every bus ran the full width of the core, and the band put gain nodes
       side by side (cga to gain_n 19 fF, across a gain of about 9).
     - Buses trimmed to their outermost taps, grounded tracks between the
       gain nodes in the band.
     - 2.62 GHz, core ac, tt, extracted.
   * - Bandwidth 2.66 GHz extracted
     - Buses 0.3 um apart in the rows (ina to inb 20 fF, cga to cgb 11 fF)
       and trunks of the gain nodes side by side.
     - Row buses spread as far as the shortest device allows, band tracks
       1.3 um apart, trunks 2.0 um apart with shared nets between the gain
       nodes.
     - 2.84 GHz, core ac, tt, extracted.
   * - Eye 34.2% at ss_cold and 35.6% at ss_hot with the core extracted,
       against 50%
     - The wiring adds about 100 fF to cga and cgb, half of it in the
       common-gate device's own strips, and 40 fF to the pair-1 outputs.
       The extraction's one device a finger adds drain capacitance in the
       kit's model as well (section 5). The bandwidth falls from 2.83 to
       2.14 GHz at ss_cold.
     - None in the layout. The layout key stays out of the models
       configuration until the schematic has the margin.
     - eye, ss_cold and ss_hot, extracted (make core-extracted).
   * - ``make layout`` stopped at the port labels once the gain stage was
       re-biased
     - The tails moved from vbn to their own gates (vt1, vt2) with 72 and
       56 fingers, and the loads and cross-coupled capacitors changed, while
       the script's device table still held the first sizes. No bus carried
       vt1 or vt2.
     - Device table brought to spice/core.spice (r1 3.15 um, r2 2.52 um,
       c1 5.7 um, c2 5.0 um). The fault patch was regenerated at the moved
       lines.
     - 0 errors, match, fault caught, ``signoff run signoff/core.toml``.
   * - Eye 45.4% at ss_cold and 46.1% at ss_hot on the schematic, once its
       wire estimates followed the extraction (51.0% at tt)
     - The estimates grew by 67 fF from ina to cga, by 30 fF on cga and on
       midp and midn, and by 27 fF on gain_p and gain_n. The bandwidth fell
       from 3.81 to 3.36 GHz at tt and to 2.53 GHz at ss_cold. The
       amplifier alone (drive) reaches 2.10 GHz at ss_hot, against 2.59 GHz
       extracted.
     - None found in the ladder: C_int from 3 to 11 um square gave 46.7 to
       45.4% at ss_hot, and L_int of 0.55 and 0.85 nH gave 44.8 and 41.4%.
       Open (section 4).
     - eye, ss_hot, schematic, C_int and L_int edited in a copy.
   * - Bandwidth 3.31 GHz extracted against 2.53 GHz on the schematic at
       ss_cold, with the same wiring
     - signoff's extraction gives every device pre_layout = 0. The kit's
       model then drops 9 nm of gate overlap (0.14 fF/um a side) because it
       expects the extraction to supply the gate-to-contact fringe, and
       Magic's netlist holds little of it (cga to vcg 10 fF over 550 um of
       common-gate fingers). The schematic with pre_layout = 0 on every core
       device gives 3.33 GHz.
     - None. The schematic is the pessimistic bound and the extraction the
       optimistic one, and both are reported.
     - ac, ss_cold, schematic and extracted.
   * - Input node 1.03 pF on the extracted core at ss_hot against the
       ladder's 1.27 pF
     - The 67 fF from ina to cga appears negative at ina through the
       stage's gain of +3.4, and pre_layout = 0 takes the common-gate
       device's source overlap (about 75 fF) off the node as well.
     - C_int from 8 to 15 um square (1.27 pF at tt, drive). The eye rose
       from 53.3 to 55.8% at ss_cold and from 54.9 to 57.4% at ss_hot
       (12 um gave 54.7 and 56.2%). The core grew from 10253 to 11310 um2,
       and to 10744 um2 once the same area was drawn 11.25 x 20 um.
     - eye, ss_cold and ss_hot, extracted.
   * - Bias and start-up benches stopped on the extracted core
     - The bias bench probed the gain tails at their place before the core
       was formed, and the start-up bench loaded vt1 and vt2 with the
       gain_stage subcircuit, which the extracted netlist does not hold.
     - The start-up bench loads the bias with the whole core. Both benches
       read the tails by the spelling of the netlist in use, which
       core_wires tells apart.
     - 0.82 V and 0.147 V at ss_cold (bias), 57 ns at tt and 80 ns at
       ss_hot (startup), extracted.

4 Extracted figures
===================

signoff/guidewave.toml simulates the core from its layout (section 5), and
``signoff sim signoff/guidewave.toml BENCH --schematic`` simulates its
schematic with the wire estimates below. ``make core-extracted`` runs ac and
eye both ways at every corner into runs/core_extracted.txt, from which the
table below is taken. signoff/core.toml gives the same transimpedance.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - zt_dbohm schematic
     - zt_dbohm extracted
     - bw_ghz schematic
     - bw_ghz extracted
     - opening_pct schematic
     - opening_pct extracted
   * - tt
     - 58.25
     - 58.26
     - 3.27
     - 3.97
     - 52.5
     - 61.3
   * - ss_cold
     - 58.36
     - 58.37
     - 2.38
     - 3.21
     - 43.1
     - 55.8
   * - ss_hot
     - 56.79
     - 56.79
     - 2.39
     - 3.24
     - 43.9
     - 57.4
   * - ff_cold
     - 59.11
     - 59.11
     - 3.93
     - 4.29
     - 54.9
     - 60.1

Every eye run gave 0 bit errors. The extracted core peaks by 0.07 dB at
ff_cold, and its coil gain (ladder, tt) is 1.88. The bias bench gives the
same operating point both ways at ss_cold: 0.82 V at the common-gate output
and 0.147 V on the lowest tail.

The schematic misses the eye limit at both ss corners, and the extracted
core meets it with 5.8 points to spare. The two differ in the device model
only. signoff's extraction gives every device pre_layout = 0, with which the
kit's model leaves out 9 nm of gate overlap that it expects the extraction
to supply as gate-to-contact fringe, and Magic's netlist holds little of it.
The common-gate device alone then carries about 75 fF less at each of its
source and drain. The true figure lies between the two. C_int is sized for
the extracted core, because that is the netlist that signoff judges, and
with 8 um the schematic was still at 45.4% and 46.1%.

The table below gives the wiring capacitance of each core net in the
extraction (all of it, to every other net) against the estimate that
spice/afe.spice now carries. Estimates marked core count only where
core_wires = 1, and the others also cover the way to the next block.

.. list-table::
   :header-rows: 1
   :widths: 16 18 30 36

   * - Net
     - Extracted (fF)
     - Estimate (fF)
     - Largest part
   * - ina, inb
     - 126, 127
     - 67 to cga, 58 to vss, core
     - cga 68 fF, vss 26 fF, vbn 11 fF
   * - cga, cgb
     - 108, 105
     - 67 to ina, 40 to vss, core
     - ina 68 fF, vss 13 fF, vcg 10 fF
   * - midp, midn
     - 41, 39
     - 40, core
     - vss 17 fF, tail1 12 fF
   * - gain_p, gain_n
     - 27, 26
     - 27 core and 10
     - vss 11 fF, tail2 9 fF
   * - vcg
     - 111
     - 110 core and 50
     - vss 67 fF
   * - vbn
     - 76
     - 75 core and 100
     - vss 54 fF
   * - vt1, vt2
     - 49, 38
     - 50 and 40 core, 30 each
     - vss 36 fF, 28 fF

Most of the coupling between cga and ina lies in the common-gate device
itself. Its Metal1 source and drain strips stand 0.35 um apart along all
550 um of each side's fingers, and Magic counts about 0.1 fF/um there, so
about 55 fF of it does not depend on the wiring. The same holds for the pair
strips (midp to tail1 12 fF, gain_p to tail2 9 fF). The wiring that a
redrawn bus or trunk could still save is about 25 fF on cga and 15 fF on
each gain node, a few percent of those nodes. It was not redrawn, since the
extracted eye meets the limit and the schematic's shortfall comes from the
device model.

5 Fingers in the extracted netlist
==================================

Magic gives every finger as a device of its own (ng = 1) with its share of
the junction areas. With the kit's PSP model such a device carries more
drain capacitance than the same fingers as one instance. A deck of the
common-gate device alone (tt, drain at 0.8 V, gate at 0.8 V, source at
0.2 V, 1 GHz) gives 326 fF at the drain for one instance with ng = 110 and
437 fF for 110 instances with ng = 1, at the same total areas and the same
11.4 mA. The kit's model notes that an extractor must adjust given areas
for ng itself.

``make extracted`` therefore runs ``signoff extract`` and
layout/merge_fingers.py, which writes build/extracted/core_merged.spice. It
merges the fingers of each device that the schematic holds as one
multi-finger instance (the common-gate devices, pairs and tails) into one
instance with its finger count, the summed width and the summed junction
areas, taking each finger's drain and source by the schematic's
orientation. Devices that the schematic holds apart stay apart, so the 110
sink units keep their own mismatch draws, and every wiring capacitor,
resistor, capacitor and dummy of Magic's netlist is kept as it is. The
netlist also sets core_wires = 0. The core's configurations name it by
their extracted key, and signoff checks that it matches the schematic and
holds at least half of Magic's capacitance (it holds all 711 fF).
tests/test_merge_fingers.py checks the merge on a known netlist.

The table below compares the two netlists with C_int at 8 um, at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Core netlist
     - opening_pct
     - Eye run, CPU s
     - Wake run, CPU s
   * - schematic with wire estimates
     - 51.0
     - 102
     - 275
   * - Magic's extraction, one device a finger
     - 47.4
     - 212
     - 625
   * - same, fingers merged
     - 59.2
     - 105
     - 290

With C_int at 15 um square (the area drawn now), Magic's netlist as it is
gives the figures below on the whole front end (``-D core_netlist=`` with a
copy of it that sets core_wires = 0), against the merged netlist.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - bw_ghz, one device a finger
     - bw_ghz, merged
     - opening_pct, one device a finger
     - opening_pct, merged
   * - tt
     - 2.90
     - 3.97
     - not run
     - 61.3
   * - ss_cold
     - 2.16
     - 3.21
     - 36.1
     - 55.8
   * - ss_hot
     - 2.15
     - 3.24
     - 36.8
     - 57.4
   * - ff_cold
     - 3.78
     - 4.29
     - not run
     - 60.1

The eye runs of Magic's netlist took 239 and 205 s of CPU at ss_cold and
ss_hot, against 126 and 112 s merged. The transimpedance is the same within
0.01 dB.

The merged netlist costs 3% more CPU than the schematic in an eye run and
5% more in a wake run (nominal, tt), against 2.1 and 2.3 times for Magic's
netlist. The wake run's cost is set by the wake deck's 0.1 ns step, as
before.
