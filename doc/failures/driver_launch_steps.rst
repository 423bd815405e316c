Launch flop missed its capture in the driver bench
==================================================

What was seen
-------------

The driver bench with the word launched through the kit's clkinv_1 and dfxtp_1 (``signoff sim
signoff/mitcas.toml driver --corner ss_cold,ff_hot --out /work/runs/logic/driver_try2 -j 1``, 2026-12-21) gave
no figure at ff_hot: the measures of the unit's gate edges and of the held word found nothing. The flop's
output never fell; at each capturing edge it dipped to 1.44 V and returned.

Cause
-----

The step size. With ngspice's default truncation error control and the deck's 1 ns largest step, the time
points across the edge were 0.27 ns apart, while the flop's internal nodes switch in tens of picoseconds, and
its master latch was computed as flipping back. The same deck run by hand with the largest step cut to 200,
50, 20 and 10 ps read a hold margin of 399, 543, 524 and 521 ps at ff_hot.

Fix
---

The deck sets trtol to 1, which keeps the largest step at 1 ns away from the edges. The bench then read
640.1, 973.1 and 523.4 ps at tt, ss_cold and ff_hot, in about 1.1 CPU minutes a corner against 0.2 before
(``signoff sim signoff/mitcas.toml driver --corner tt,ss_cold,ff_hot --out /work/runs/logic/driver -j 2``,
2026-12-21). By hand with fixed steps, 20 ps at tt and ss_cold and 10 ps at ff_hot, the same deck read 624.0,
977.4 and 520.9 ps.
