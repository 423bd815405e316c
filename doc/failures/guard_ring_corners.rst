Guard ring corners and stacks failing DRC
=========================================

What was seen
-------------

The first drawing of the unit array (layout/unit_array.py, `signoff run signoff/unit_array.toml --only drc,lvs`
on 2026-12-20) had 17 failing rules, all on the guard ring: contacts that were not rectangles and under 0.17 um
at the four corners (licon.1, licon.3, ct.1), contact spacing there (licon.2), and via1 cuts outside met1, met1
spacing and area, and via4 outside met5 along the ring's top and bottom sides. The places themselves were clean.

Cause
-----

Each side of the ring was drawn with its own rows of cuts, so at the corners two rows overlapped and merged into
odd shapes. The ring's AVDD stacks reused the places' stack, which runs 2 um along a met1 strip; across the ring's
0.6 um met1 it put via1 cuts off the metal, and the bottom stacks reached below the met5 plane.

Fix
---

The ring's left and right sides stop their cuts 0.6 um short of the corners, and the ring has its own stack laid
along the ring (6 um of met2 to met4, cut rows along the ring's centre line, inside the plane). The next run had
no violation in either deck and LVS matched.
