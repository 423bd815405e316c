Retiming race at the latch's closing edge
=========================================

What was seen
-------------

The CI run of 2026-12-20, with the drawn array in place, read function_wave at ss_cold as 25.9 LSB: one sample of
the sine (code 47 followed by 21) changed at the falling clock edge instead of the next rising edge, so half its
window held the next code. The other corners and the earlier schematic runs passed.

Cause
-----

The logic launches each word on the falling edge, which is also the edge that closes every unit's latch (review
case C3). The latch stays open until its local clock inverse has risen, and in the benches the event-driven logic
moves its outputs a fixed 0.1 ns plus one kit buffer after the edge. The driver bench, with the word launched by a
source at the falling edge through one kit buffer, put the word at the latch's input 91 ps before the latch closed
at tt, 84 ps at ss_cold and 7 ps at ff_hot: the race was lost by tens of picoseconds at every corner, and which
sample it reached depended on the step the simulator took.

Fix
---

Each unit driver holds the word back with two inverters of 1 um channel length ahead of the latch, so the word
arrives after the latch has closed: the same bench now gives a hold margin of 658 ps at tt, 1,224 ps at ss_cold
and 701 ps at ff_hot, and the inverters slow down with the clock inverse across corners. The setup side keeps
nearly half a clock. wave then read 0.098, 0.094 and 0.089 LSB at tt, ss_cold and ff_hot, and settle 14.08,
14.49 and 14.17 ns (``signoff sim signoff/mitcas.toml wave settle driver --corner tt,ss_cold,ff_hot --samples
0``, 2026-12-20). The project's retiming_hold row holds the margin to 300 ps at every corner. The OpenROAD
flow's hold check at its fast corner covers the race with the kit-cell logic's own clock-to-output timing and the
clock skew to the latches ("Place and route of the logic", section Unit latches).
