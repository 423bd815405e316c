Narrow fingers off their places' centres
========================================

What was seen
-------------

The first trace of the half-area array by the geometry bench (scripts/array_geometry.py on the drawn GDS,
2026-12-20) put every 16-LSB and the 8-LSB unit's centroid on the array's centre, but the 4-LSB unit's 7.23 um
below it, and the 2-LSB and 1-LSB units 7.23 um and 10.85 um below their places' centres. The centroid_offset row
(at most 1 um) failed on the 4-LSB unit.

Cause
-----

The 4-LSB unit is two half-width MP1 fingers on a point-symmetric pair of places in the centre row. Each narrow
finger was drawn from its place's bottom edge, as the full fingers are, so both halves sat low by half the width
they lack, and the pair's symmetry held for the places but not for the gates.

Fix
---

A narrower finger sits at its place's middle height, its gate strap moved with it and its MASTER contact
lengthened to the strap. The 4-LSB unit's centroid is then on the centre, and the 2-LSB and 1-LSB units are off it
by 5.1 um along x only, which the row leaves out since each is one sub-device.
