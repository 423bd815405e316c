Extracted array slowing the whole-circuit benches
=================================================

What was seen
-------------

The first drawing of the unit array (MP1 in two fingers, MP2 in four, every dummy place with an MP1 and an MP2)
extracted to 726 devices against the schematic's 138. With it in place of the schematic, headroom and settle at
tt took 44.3 s and 182.1 s against 22.7 s and 153.5 s, and settle read 14.249 ns against 14.654 ns.

Cause
-----

ngspice evaluates every finger and every shorted dummy at every time point; LVS merges fingers and drops dummies,
but the extracted netlist that the benches simulate keeps them. The settle run's device load time rose from
108 s to 127 s.

Fix
---

MP1 is one finger (W 28.92 um) with a tap column beside it for the latch-up reach, MP2 two fingers of W 20 um,
and the dummy places hold an MP1 alone: 259 devices. Headroom and settle then took 21.0 s and 147.0 s and read
145.338 mV and 14.661 ns, against 145.339 mV and 14.654 ns on the schematic.

Runs
----

Each pair is `signoff sim` of a scratch copy of signoff/mitcas.toml, with `rusage all` added to the two decks,
at tt with -j 2, on 2026-12-20; the extracted runs add a [[cell]] with the array's layout.

.. list-table::
   :header-rows: 1

   * - Array
     - headroom margin (mV)
     - headroom (s)
     - settle (ns)
     - settle (s)
     - settle timepoints
   * - schematic, estimated wire loads
     - 145.339
     - 22.7
     - 14.654
     - 153.5
     - 3,397
   * - extracted, 726 devices
     - 145.136
     - 44.3
     - 14.249
     - 182.1
     - 3,404
   * - extracted, 259 devices (kept)
     - 145.338
     - 21.0
     - 14.661
     - 147.0
     - 3,440
