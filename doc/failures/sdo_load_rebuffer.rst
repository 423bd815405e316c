Flow stops on the SDO load
==========================

What was seen
-------------

The first run of the stock OpenROAD flow on the logic stopped in global placement with ``[CRITICAL RSZ-2008]
buffering pin wire49/X: wire step options empty``. The resizer had just driven sdo through a new buf_16
(wire49), which still showed a capacitance of 5.00 pF against its limit of 5.00 pF and an edge of 7.36 ns against
7.32 ns at the slow corner.

Cause
-----

The rated SDO load of 5 pF is the largest load in the kit's buffer tables and the max_capacitance of buf_8,
buf_12 and buf_16 at both corners, so any route inside the block tips the net over. No cell can split the net of
an output port, so the timing-driven rebuffering found no legal choice and stopped the session instead of leaving
the net as it was.

Fix
---

flow/sdo_driver.tcl runs before the floorplan. It puts one buf_16 after the sdo flip-flop, as both transistor
netlists of the logic do, and marks the buffer and the sdo net dont_touch, so the resizer leaves them. The flow
then routes the block. Its final report keeps one max-slew violation on that pin at the slow corner (7.36 ns
against 7.32 ns), which no kit cell removes. The datasheet's SDO edge and margin come from the transistor
runs, not from this report.

Later fix
---------

The flow's electrical rules now count in the logic_routed figure, so the one max-slew violation had to go at
its cause: no kit cell drives 5 pF within its own slew limit at the slow corner. sdo now drives sdo_driver
(cells/sdo_driver.spice), two inverters on DVDD sized for the pin, and the flow sees only the driver's input.
flow/sdo_driver.tcl is gone, and the flow's final report has no max-slew, max-capacitance or max-fanout
violation (``python3 scripts/flow.py --out build/flow --cores 2``, 2026-12-20). The sdo_delay row bounds the
driver's delay into 5 pF at 5 ns; it reads 3.14 ns at ss_cold.
