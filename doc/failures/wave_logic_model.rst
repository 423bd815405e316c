The sine record reads lower on the gate-model logic
===================================================

What was seen
-------------

With the sine record moved from the kit-cell logic to the event-driven gate model (bench_cost.rst),
wave.sample_err_lsb fell from 0.153 to 0.105 LSB at tt, 0.146 to 0.092 at ss_cold and 0.129 to 0.078 at ff_hot
(the CI run before, ``signoff sim`` runs on 2026-12-20 after). Scratch runs at tt of the record's first eight
codes (0, 255, then six sine samples), once with each logic model, gave:

.. list-table::
   :header-rows: 1

   * - Sample
     - Kit-cell logic less gate model
   * - code 0
     - 0.002 LSB
   * - first code 255
     - 0.042 LSB
   * - the six sine samples
     - 0.006 to 0.015 LSB

Cause
-----

The record's error is an endpoint-line tilt: its first code 255, which comes after 250 ns at code 0, reads
0.093 LSB above the code 255 later in the same record, and every other sample's error grows with its code. The
kit-cell logic raises that first full-scale sample by another 0.04 LSB, so the tilt and the figure grow by
about 0.05 LSB. The gate model leaves out the logic's transistors, among them the load of 72 flip-flop clock
pins on CLK; which of these moves the first full-scale sample was not isolated.

Fix
---

None yet: both readings are far inside the 1 LSB row, and the plan runs the long records on the gate model. The
history effect after a long stay at code 0 is a property of the circuit and is still to be found; until then
the figure of function_wave reads about 0.05 LSB lower than the kit-cell logic would give.
