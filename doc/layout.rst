Unit array layout
=================

layout/unit_array.py draws unit_array from the kit's layers with klayout.db and writes
build/layout/unit_array.gds (`make layout`, part of `make build`). It also prints the array's area, the area
that MP2's own wells cost, and each unit's AVDD source-path resistance (review case R8), and writes
doc/plots/unit_array_layout.png.

.. image:: plots/unit_array_layout.png

Floor plan
----------

The array is an 11 by 11 grid of places, 24.4 um wide and 32 um tall: the 9 by 9 places in the middle carry the
69 sub-devices, and the outer ring, the centre row and the centre column's free places carry dummies. A place
holds one MP1 sub-device (one finger, W 28.92 um, L 6.4 um) in the common n-well at AVDD and, 2.2 um to its right,
its MP2 (two fingers of W 20 um, L 2 um, merged by LVS) in an n-well of its own, tapped to its source d1. The
binary 2-LSB and 1-LSB places draw narrower fingers at the same L. A dummy place holds an MP1 alone, drawn alike,
with gate, source, drain and well at AVDD, so LVS drops it as a shorted device; the schematic needs none.
Single fingers keep the extracted netlist at 259 devices (726 with two MP1 fingers, four MP2 fingers and dummy
MP2s), which the whole-circuit benches pay for at every time point.

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - n-well
     - one stripe a place column at AVDD for MP1, joined by the guard ring; one well a place for MP2 on d1
   * - met1
     - vertical source and drain strips; the guard ring
   * - met2
     - FCAS and MASTER buses along each active row; the d1 jumper and the C stub in each place
   * - met3
     - one C track a place, over the MP2 wells, up to the channel; the MASTER and FCAS spines at the left
   * - met4
     - the C0 to C19 buses in the channel above the array
   * - met5
     - the AVDD plane over the whole array, fed from a 20 um tab at the bottom centre

Every well has taps: each MP1 has a tap row below it and a tap column beside it, since a 29 um finger with tap
rows alone leaves its middle more than 15 um from a tap (LU.3); each MP2 well has the same, tied to d1; and the
guard ring is an n-tap ring at AVDD. The array has no p-tap: it holds no NMOS, so the kit's rules ask for none,
and the extracted substrate is a node of its own (untied_substrate) that the level above must tie.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - AVDD
     - met5
     - tab at the bottom centre
   * - MASTER, FCAS
     - met3
     - spines on the left side
   * - C0 to C19
     - met4
     - channel buses, labelled at their left ends

Quadrant map
------------

Each 16-LSB unit (C0 to C14, and the master C19) has its four sub-devices a, b, c and d at (x, y), (-x, y),
(-x, -y) and (x, -y) about the centre, so a and c, and b and d, are point-symmetric and every unit's centroid is
the array's centre. The thermometer units take the quadrant's places alternately from the inner and the outer
end of a list sorted by distance from the centre, and the master takes the place nearest the mean distance. The
8-LSB unit's two sub-devices sit one row above and below the centre, the 4-LSB unit at the centre, and the
2-LSB and 1-LSB units right and left of it, the nearer places at this pitch. Rows from the top; "dum" is a dummy.

.. list-table::
   :header-rows: 1

   * - Row
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - 0
     - dum
     - dum
     - dum
     - dum
     - dum
     - dum
     - dum
     - dum
     - dum
     - dum
     - dum
   * - 1
     - dum
     - C1b
     - C3b
     - C5b
     - C9b
     - dum
     - C9a
     - C5a
     - C3a
     - C1a
     - dum
   * - 2
     - dum
     - C7b
     - C11b
     - C19b
     - C12b
     - dum
     - C12a
     - C19a
     - C11a
     - C7a
     - dum
   * - 3
     - dum
     - C13b
     - C10b
     - C8b
     - C4b
     - dum
     - C4a
     - C8a
     - C10a
     - C13a
     - dum
   * - 4
     - dum
     - C14b
     - C6b
     - C2b
     - C0b
     - C15a
     - C0a
     - C2a
     - C6a
     - C14a
     - dum
   * - 5
     - dum
     - dum
     - dum
     - dum
     - C18a
     - C16a
     - C17a
     - dum
     - dum
     - dum
     - dum
   * - 6
     - dum
     - C14c
     - C6c
     - C2c
     - C0c
     - C15b
     - C0d
     - C2d
     - C6d
     - C14d
     - dum
   * - 7
     - dum
     - C13c
     - C10c
     - C8c
     - C4c
     - dum
     - C4d
     - C8d
     - C10d
     - C13d
     - dum
   * - 8
     - dum
     - C7c
     - C11c
     - C19c
     - C12c
     - dum
     - C12d
     - C19d
     - C11d
     - C7d
     - dum
   * - 9
     - dum
     - C1c
     - C3c
     - C5c
     - C9c
     - dum
     - C9d
     - C5d
     - C3d
     - C1d
     - dum
   * - 10
     - dum
     - dum
     - dum
     - dum
     - dum
     - dum
     - dum
     - dum
     - dum
     - dum
     - dum

Area
----

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - array, guard ring, spines and channel
     - 279.7 um x 396.4 um = 110,865 um² (0.111 mm²)
   * - MP2's own wells
     - 5.3 um more place width than MP2 in the common well, 169.6 um² a place, 20,522 um² over the 121
       places (18.5 % of the array)

AVDD source paths (review case R8)
----------------------------------

Each MP1's source strip reaches the met5 plane through four via stacks (via1 to via4), alike in every place, so
units differ only in the plane's path from the tab. The script solves the plane on a 2 um grid by conjugate
gradients with the tab's edge held, and takes sheet and cut resistances from the kit's Magic technology file
(extract section, typical style): met5 0.029 ohm/sq, met3 and met4 0.047, met2 0.125; via4 0.38 ohm a cut, via3
and via2 3.41, via1 4.5. A unit's source-path resistance is the plane's mean potential at its stacks with the
unit alone drawing its current, over that current, plus its stacks in parallel (0.335 ohm a sub-device); its drop
is the same with every unit at full-scale current. The met1 strip and contacts below the stacks carry the same
current density in every sub-device and are left out.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - source-path resistance, 16-LSB units
     - 0.115 to 0.123 ohm
   * - source-path resistance, 8, 4, 2 and 1 LSB
     - 0.209, 0.383, 0.383 and 0.383 ohm
   * - drop at full scale, 16-LSB units
     - 37.2 to 41.2 uV
   * - worst drop difference between 16-LSB units
     - 0.0041 mV, 0.0003 LSB (limit 0.3 mV, about 0.02 LSB)
   * - worst unit's current error from the drop, all units
     - 0.0002 LSB

LSB figures take gm/Id of 4.173 /V from scripts/size_units.py. Extraction is capacitance only, so no simulation
sees these drops: this report is the only check of R8. Run: `make layout` (layout/unit_array.py), 2026-12-20.

Sign-off
--------

signoff/unit_array.toml judges the drawn array alone: DRC in the kit's KLayout deck and Magic's full rules, LVS
against cells/unit_array.spice, extraction, and the project's row unit_match. Its bench, benches/unit_match.sp,
biases MASTER and FCAS with a master replica and MP1f and MP2f as in bias_gen, fed by Norton sources, holds each
C node at 1.4 V (MP3's source in the stack plan) and reads the currents. The row takes the worst thermometer
unit's distance from the mean of the 15, in sixteenths of that mean, over ten fixed-seed mismatch samples, against
the bound that scripts/size_units.py prints: one unit's threshold-mismatch sigma from its drawn area (0.0284 LSB
from the mean of 15), times the 3.99-sigma point that the largest of 150 draws passes at a 1 % risk, 0.113 LSB.
The 3.2 sigma of the sizing would be 0.091 LSB, which the schematic's worst sample (0.090) all but meets; the
kit's full mismatch model gives about 15 % more spread than the threshold term alone.

`signoff run signoff/unit_array.toml -j 2` on 2026-12-20 ended SIGNOFF PASS in 2.4 minutes (KLayout on one
thread):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (one thread) or Magic's full rules
   * - lvs
     - 138 devices and 23 ports match; the 52 shorted dummies are dropped
   * - pex
     - 11.5 pF of wiring capacitance, most of it between AVDD and the substrate
   * - unit_match, tt, ten samples
     - 0.043 to 0.081 LSB, at most 0.113 (about 1 CPU second a sample)
   * - faults
     - binary_drains_swapped caught by lvs (C18 lacks a device)

Extracted net capacitance, from the same run:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - MASTER
     - 1,111: 671 to AVDD, 114 to FCAS, 73 to the substrate
   * - FCAS
     - 1,026: 173 to AVDD, 125 to the substrate, the rest to the C and d1 nets
   * - C0 to C14, C19
     - 164 to 210
   * - C15 to C18
     - 64 to 105

A planted fault, tests/faults/binary_drains_swapped.patch, lands the 2-LSB and 1-LSB tracks on each other's
channel bus; LVS refuses it.

Cost in the whole-circuit benches
---------------------------------

With the extracted array in place of the schematic (a scratch copy of signoff/mitcas.toml with a [[cell]] for
unit_array's layout, `signoff sim ... headroom settle --corner tt -j 2`, 2026-12-20), headroom read 145.338 mV in
21.0 s against 145.339 mV in 22.7 s on the schematic, and settle 14.661 ns in 147.0 s against 14.654 ns in
153.5 s. doc/failures/array_finger_count.rst gives the runs. fs_supply cannot run on the extracted array: it reads
MP1's currents by device name, and extraction renumbers the devices.
