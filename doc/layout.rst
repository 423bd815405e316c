Unit array layout
=================

layout/unit_array.py draws unit_array from the kit's layers with klayout.db and writes
build/layout/unit_array.gds. `make layout` (part of `make build`) runs it, which prints the array's area and what
each part of it costs and each unit's AVDD source-path resistance (review case R8) and writes
doc/plots/unit_array_layout.png; it then runs `signoff extract signoff/unit_array.toml unit_array` and prints each
C and d1 net's extracted capacitance (review case L5). scripts/array_geometry.py reads the GDS back and judges the
drawn common centroid (review case L2).

.. image:: plots/unit_array_layout.png

Floor plan
----------

The core is a grid of 16 by 5 places, 10.2 um wide and 32 um tall, in one n-well at AVDD. The 14 middle columns
carry the 70 MP1 sub-devices, one finger each (W 28.92 um, L 6.4 um, 4 LSB); the 4-LSB unit is two half-width
fingers and the 2-LSB and 1-LSB units one half-width and one quarter-width finger, each at its place's middle
height. The two end columns hold one dummy finger a row, drawn alike with gate, source, drain and well at AVDD, so
LVS drops them; the schematic needs none. An n-tap guard ring at AVDD closes the core's well.

Each unit's MP2 is one device in an n-well of its own, tapped to its source, the unit's joined d1, so its
impact-ionization current stays inside the unit (review case A1): four fingers of W 40 um at L 2 um for a 16-LSB
unit, two for the 8-LSB unit, one of W 40, 20 and 10 um for the 4, 2 and 1-LSB units. The 20 wells stand in two
rows, above and below the core, the lower row mirrored, so every 16-LSB unit's MP2 and C wiring are drawn alike.
Between the core and each row runs a channel of ten met4 buses, one a unit's d1, each the channel's full width. A
p-tap ring on VSS encloses the whole, so extraction ties the substrate to VSS (review case L4). The extracted
netlist holds 149 devices: 70 MP1, 69 MP2 fingers and 10 dummies.

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - n-well
     - the core's common well at AVDD; one well a unit for MP2, on d1
   * - met1
     - source and drain strips; the n-tap guard ring and the p-tap ring
   * - met2
     - MASTER buses along the core's rows, FCAS along each MP2 row; the d1 stubs; MP2's d1 and C jumpers
   * - met3
     - one d1 track a place, over its column's MP1 gates, to the unit's bus; MP2's d1 stub to the same bus; one C
       track a unit from its MP2 to the block's edge; the MASTER and FCAS spines on the left
   * - met4
     - the d1 buses, twenty, ten in each channel
   * - met5
     - the AVDD plane over the core, fed from a 20 um tab at the right edge

Every well has taps: each MP1 has a tap row below it and a tap column beside it, since a 29 um finger with tap
rows alone leaves its middle more than 15 um from a tap (LU.3); each MP2 well has the same, tied to d1.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - AVDD
     - met5
     - tab at the right edge, the core's middle height
   * - VSS
     - met1
     - the p-tap ring, labelled on its left side
   * - MASTER, FCAS
     - met3
     - spines on the left side
   * - C0 to C7, C15, C16
     - met3
     - top edge, one track a unit
   * - C8 to C14, C17 to C19
     - met3
     - bottom edge, one track a unit

Quadrant map
------------

Each 16-LSB unit (C0 to C14, and the master C19) has its four sub-devices a, b, c and d on two point-symmetric
pairs of places: a and c, b and d. Fourteen units take the four corners of a rectangle about the centre, (x, y),
(-x, y), (-x, -y) and (x, -y); C7 and C11 take two pairs each along the centre row. The centre row also holds the
8-LSB unit's pair, the 4-LSB unit's two halves as a pair, and the 2-LSB and 1-LSB units beside the centre. The
script orders the groups so that the thermometer units' running sum of squared distance from the centre, along
x, y and both diagonals, stays nearest the mean, and gives the master the group nearest the mean. Rows from the
top; "dum" is a dummy.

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
     - 11
     - 12
     - 13
     - 14
     - 15
   * - 0
     - dum
     - C10b
     - C6b
     - C1b
     - C8b
     - C3b
     - C13b
     - C12b
     - C12a
     - C13a
     - C3a
     - C8a
     - C1a
     - C6a
     - C10a
     - dum
   * - 1
     - dum
     - C14b
     - C4b
     - C2b
     - C0b
     - C19b
     - C5b
     - C9b
     - C9a
     - C5a
     - C19a
     - C0a
     - C2a
     - C4a
     - C14a
     - dum
   * - 2
     - dum
     - C7c
     - C11c
     - C11b
     - C7b
     - C15b
     - C16b
     - C18a
     - C17a
     - C16a
     - C15a
     - C7a
     - C11a
     - C11d
     - C7d
     - dum
   * - 3
     - dum
     - C14c
     - C4c
     - C2c
     - C0c
     - C19c
     - C5c
     - C9c
     - C9d
     - C5d
     - C19d
     - C0d
     - C2d
     - C4d
     - C14d
     - dum
   * - 4
     - dum
     - C10c
     - C6c
     - C1c
     - C8c
     - C3c
     - C13c
     - C12c
     - C12d
     - C13d
     - C3d
     - C8d
     - C1d
     - C6d
     - C10d
     - dum

Area
----

The block's bounding box is 179.3 um by 290.3 um, 52,054 um² (the plan's budget is 55,000 um²). The layout
script divides it in bands across the block's width:

.. list-table::
   :header-rows: 1

   * - Part
     - um²
     - Share
   * - MP1 places, 70 sub-devices (gates 12,540 um²)
     - 22,848
     - 43.9 %
   * - dummy places, one finger at each row's ends (10)
     - 3,264
     - 6.3 %
   * - guard ring, spines and spacing in the core's band
     - 3,871
     - 7.4 %
   * - d1 channels with the well spacing
     - 5,576
     - 10.7 %
   * - MP2 rows, 20 wells (wells 11,479 um², gates 5,420 um²)
     - 15,492
     - 29.8 %
   * - p-tap ring, C pins and edges
     - 1,004
     - 1.9 %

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
     - 0.108 to 0.116 ohm
   * - source-path resistance, 8, 4, 2 and 1 LSB
     - 0.198, 0.200, 0.371 and 0.372 ohm
   * - drop at full scale, 16-LSB units
     - 30.2 to 33.5 uV
   * - worst drop difference between 16-LSB units
     - 0.0034 mV, 0.0002 LSB (limit 0.3 mV, about 0.02 LSB)
   * - worst unit's current error from the drop, all units
     - 0.0001 LSB

LSB figures take gm/Id of 4.173 /V from scripts/size_units.py. Extraction is capacitance only, so no simulation
sees these drops: this report is the only check of R8.

Net capacitance (review case L5)
--------------------------------

The long wiring of each unit is d1, which MP2 cascodes; C runs only from its MP2 to the block's edge, drawn alike
for every 16-LSB unit. Wiring capacitance in the extracted netlist, each net's total:

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - C0 to C14, C19
     - 20.4 each, 0.0 % apart
   * - C15, C16, C17, C18
     - 12.1, 10.4, 7.1, 5.5
   * - d1 of the 16-LSB units
     - 199.0 to 233.2, 17.2 % apart: 76 to 83 to VSS (well and tracks), 33 to 52 to AVDD, the rest to
       MASTER, FCAS and neighbouring d1 tracks
   * - d1 of C15 to C18
     - 139.4, 119.9, 78.1, 68.7
   * - MASTER
     - 1,047: 598 to AVDD, 20 to 29 to each 16-LSB unit's d1
   * - FCAS
     - 517

The C nets of the 16-LSB units, 164 to 210 fF in the previous drawing, are now equal and eight to ten times
smaller.

Drawn geometry (review case L2)
-------------------------------

Extraction is capacitance only, so at DC the extracted array is its schematic with junction areas, and unit_match
cannot see where a sub-device sits. scripts/array_geometry.py reads the GDS with klayout.db, traces the wiring
from diffusion and poly to met5, and takes every gate (poly over diffusion) whose poly reaches MASTER as an MP1
sub-device; its unit is the C port that the MP2 on its drain's net drives. It checks that every unit is drawn
with its weight (W/L against one 4-LSB finger, within 1 %) and, in the sign-off, that the extracted netlist holds
the same MP1 devices on the same units. From each unit's gates it computes:

- the centroid, weighted by W/L, against the centre of the MP1 gates' extent;
- each unit's current error under a linear gradient of 1 %/mm and under a quadratic one, k d² about the centre,
  with 2 k R = 1 %/mm at the edge (R the gates' reach along the direction), along 0, 45, 90 and 135 degrees; a
  gate's error is the mean over its area;
- the INL those errors give over the 256 codes against the endpoint line, in the logic's switching order (C0
  first from code 16, code bits 3 to 0 on C15 to C18).

.. list-table::
   :header-rows: 1

   * - Gradient, 1 %/mm
     - Worst unit error (LSB)
     - INL (LSB)
   * - linear, 0, 45, 90, 135 degrees
     - 0.0001 (C17, one place)
     - 0.0001 or less
   * - quadratic, 0 degrees
     - 0.0051 (C10)
     - 0.0031
   * - quadratic, 45 and 135 degrees
     - 0.0033 (C10)
     - 0.0021
   * - quadratic, 90 degrees
     - 0.0043 (C8)
     - 0.0033

Every unit drawn in two places or more has its centroid on the centre (0.0000 um); C17 and C18 are one place
each, 5.1 um either side of it. The rows gradient_inl (at most 0.10 LSB, the plan's gradient share of the INL
budget) and centroid_offset (at most 1 um) hold the drawing to this. The INL row alone would not catch a
misplaced sub-device in so small an array: one exchange of two places moves two units' centroids by a quarter of
the places' distance, at most 46 um here, 0.0074 LSB on a 16-LSB unit at 1 %/mm; the centroid row refuses any exchange,
since the nearest two places are 10.2 um apart.

Sign-off
--------

signoff/unit_array.toml judges the drawn array alone: DRC in the kit's KLayout deck and Magic's full rules, LVS
against cells/unit_array.spice, extraction, and four rows of the project's own.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - unit_match
     - mismatch sampling on the extracted netlist: the worst thermometer unit's current from the mean of the 15,
       in sixteenths of that mean, ten fixed-seed samples at tt
     - at most 0.113 LSB
   * - area
     - unit_array.area_um2, signoff's bounding box from LVS
     - at most 55,000 um²
   * - gradient_inl
     - geometry.gradient_inl_lsb, above
     - at most 0.10 LSB
   * - centroid_offset
     - geometry.centroid_offset_um, above
     - at most 1 um

unit_match's bench, benches/unit_match.sp, biases MASTER and FCAS with a master replica and MP1f and MP2f as in
bias_gen, fed by Norton sources, ties VSS to ground, holds each C node at 1.4 V (MP3's source in the stack plan)
and reads the currents. Its bound is the one scripts/size_units.py prints: one unit's threshold-mismatch sigma
from its drawn area (0.0284 LSB from the mean of 15), times the 3.99-sigma point that the largest of 150 draws
passes at a 1 % risk.

The planted fault, tests/faults/sub_devices_swapped.patch, exchanges the places of sub-device a of C0 and
sub-device c of C1, each with its own track to its own bus. In a patched copy (`signoff run
signoff/unit_array.toml --only drc,lvs,spec -j 2`, 2026-12-20) DRC and LVS pass, unit_match reads as on the
design (0.046 to 0.079 LSB), gradient_inl 0.0051 LSB, and centroid_offset 31.5 um fails.

`signoff run signoff/unit_array.toml -j 2` on 2026-12-20 ended SIGNOFF PASS in 1.8 minutes and 2.6 CPU minutes
(KLayout on one thread):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (one thread) or Magic's full rules
   * - lvs
     - 90 devices and 24 ports match; the 10 shorted dummies are dropped and the MP2 fingers merged
   * - pex
     - 7,254 fF of wiring capacitance, 2,999 fF of it between AVDD and VSS
   * - unit_match, tt, ten samples
     - 0.046 to 0.079 LSB, at most 0.113 (about 1 CPU second a sample)
   * - area
     - 52,054 um², at most 55,000
   * - gradient_inl
     - 0.0033 LSB, at most 0.10 (about 3 CPU seconds a run, three runs)
   * - centroid_offset
     - 0.0000 um, at most 1
   * - faults
     - sub_devices_swapped caught by centroid_offset (31.5 um)

The whole-circuit benches simulate the extracted array through the layout key of unit_array in
signoff/mitcas.toml. On this drawing (`signoff sim signoff/mitcas.toml BENCH --corner CORNER -j 1`, 2026-12-20,
nominal devices):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Previous drawing
     - This drawing
     - Run time
   * - headroom, ss_cold
     - 151.0 mV
     - 151.07 mV
     -
   * - dc_linearity, tt
     - INL 0.026 LSB
     - INL 0.0264 LSB, DNL 0.0408 LSB
     - 230 s
   * - settle, tt
     - 14.19 ns
     - 14.192 ns
     - 118 s

The extracted array holds 149 devices against 259 in the previous drawing, and its substrate is VSS rather than
a node of its own. fs_supply cannot run on the extracted array: it reads MP1's currents by device name, and
extraction renumbers the devices.
