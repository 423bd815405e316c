Flow stops on dclk's port buffer
================================

What was seen
-------------

The first flow run with dclk and cclk declared as generated clocks (``python3 scripts/flow.py --out
/work/runs/logic/flow1 --cores 2``, 2026-12-21) stopped in clock tree synthesis with ``[ERROR RSZ-0060] Max
buffer count reached``. Hold repair had found 48 endpoints, the outputs to the unit latches among them, with a
worst slack of -2.06 ns on data[15], and 132 hold buffers later still left -1.37 ns.

Cause
-----

The flow buffers every port before global placement, and it put a sky130_fd_sc_hd__clkdlybuf4s15_1 between
dclk's clock gate and its port. On the net's 0.2 pF that delay buffer took 2.39 ns at the fast corner, with a
2.68 ns edge, all of it on the latches' closing side. The resizer repairs no clock net and the clock tree
synthesis skips a net with no register on it, so the buffer stayed.

Fix
---

flow/clock_ports.tcl runs before global placement and marks the dclk and cclk nets dont_touch, so the port
buffering leaves them and each clock gate drives its port. The next run routed the block with a worst hold
slack of 0.114 ns, 0.345 ns on the outputs to the unit latches, and no routing, antenna or electrical
violation (``python3 scripts/flow.py --out /work/runs/logic/flow2 --cores 2``, 2026-12-21; the constraints'
final figures are in "Place and route of the logic", section Results).
