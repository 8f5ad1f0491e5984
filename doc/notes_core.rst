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
     - 89 fingers of 4/0.5 um
     - shared, centred
   * - tail1
     - 73 fingers of 4/0.5 um
     - shared, centred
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
pd on its Metal3 bus, vdd on its Metal2 rail. The core measures
133.8 x 75.9 um (core.area_um2 = 10151).

2 Checks
========

signoff/core.toml checks the cell with the kit's KLayout deck, Magic and
netgen, and runs its one row on the whole front end with the core extracted
(benches/core_ac.sp, the other blocks from their schematics).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - DRC
     - no violation
   * - LVS
     - 134 devices and 13 ports match
   * - Extraction
     - capacitance only, 738 fF of wiring in all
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

4 Extracted figures
===================

The whole front end was run with the core extracted and the other blocks
from their schematics through ``make core-extracted``, which gives a copy of
signoff/guidewave.toml the core's layout key and drops the core's own wire
estimates (runs/core_extracted.txt). signoff/core.toml gives the same
transimpedance. The schematic figures are from signoff/guidewave.toml as
committed, with the wire estimates in place. The table below compares them.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - zt_dbohm schematic
     - zt_dbohm extracted
     - bw_ghz schematic
     - bw_ghz extracted
   * - tt
     - 61.13
     - 61.13
     - 3.78
     - 2.88
   * - ss_cold
     - 58.26
     - 58.26
     - 2.83
     - 2.14
   * - ss_hot
     - 56.22
     - 56.22
     - 2.89
     - 2.15
   * - ff_cold
     - 64.34
     - 64.34
     - 4.17
     - 3.73

The transimpedance does not move, and the bandwidth falls by about a quarter
at every corner. The eye bench shows what that costs, as in the table below.
The core's layout key therefore stays out of signoff/guidewave.toml, and the
margin must first be won on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - Corner
     - opening_pct schematic
     - opening_pct extracted
     - Limit
   * - ss_cold
     - 51.9
     - 34.2
     - at least 50
   * - ss_hot
     - 53.3
     - 35.6
     - at least 50

The extracted core also makes each transient run slower, because every
finger becomes a device of its own. The eye bench took 256 s of CPU at
ss_cold against 92 s on the schematic, and a wake run at tt (nominal) took
682 s against 255 s, so the 36 wake runs of CI would grow from about 150 to
about 410 CPU-minutes. These times were taken on the layout before the
capacitors moved beside the pair rows, with the same devices.

The table below gives the wiring capacitance of each core net in the
extraction (all of it, to every other net), against the estimate that
spice/afe.spice carries today. The pair-1 outputs carry no estimate.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 44

   * - Net
     - Estimate (fF)
     - Extracted (fF)
     - Largest part
   * - ina, inb
     - 20
     - 123, 124
     - cga 67 fF, cgb 66 fF
   * - cga, cgb
     - 10
     - 108, 105
     - ina 67 fF, inb 66 fF
   * - gain_n, gain_p
     - 10
     - 26, 27
     - vss 10 fF, tail2 9 fF
   * - vcg
     - 50
     - 110
     - vss 66 fF
   * - vbn
     - 100
     - 186
     - vss 136 fF
   * - midn, midp
     - none
     - 39, 40
     - vss 15 fF, tail1 11 fF

Most of the coupling between cga and ina lies in the common-gate device
itself. Its Metal1 source and drain strips stand 0.35 um apart along all
550 um of each side's fingers, and Magic counts about 0.1 fF/um there, so
about 55 fF of it does not depend on the wiring. The vcg and vbn figures
hold only the wiring inside the core, while their estimates also cover the
way to the bias block.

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

The extracted fingers were merged back into one instance per device in a
copy, with every sink unit kept apart and all of Magic's wiring kept. The
table below compares the two netlists on the whole front end at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Core netlist
     - bw_ghz
     - opening_pct
     - Eye run, CPU s
   * - schematic with wire estimates
     - 2.83
     - 51.9
     - 92
   * - Magic's extraction, one device a finger
     - 2.14
     - 34.2
     - 256
   * - same, fingers merged
     - 2.38
     - 41.4
     - 105

signoff takes a project's own netlist through the extracted key if it
matches the schematic and holds at least half of Magic's capacitance. That
is not done here, and every extracted figure above is from signoff's own
extraction. Neither netlist meets the eye limit at ss_cold.
