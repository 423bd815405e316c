Tap rows too near the next place's implant
==========================================

What was seen
-------------

The half-area array's first DRC (`signoff run signoff/unit_array.toml --only drc,lvs`, 2026-12-20) matched in
LVS but failed nsdm.1 (n-implant spacing 0.38 um) at 150 places, each where a place's tap row ends beside the next
column's tap column.

Cause
-----

The place pitch fell from 24.4 um to 10.2 um once MP2 left the places. Each MP1's tap row ran to the far edge of
its drain, so its n-implant ended 0.3 um from the n-implant of the next place's tap column.

Fix
---

The tap row stops at the drain strip's centre, 0.5 um shorter; the tap column beside each MP1 still holds the
latch-up reach (LU.3). The next run had no violation in either deck, at the same pitch and area.
