Settling judged on one edge of one output
=========================================

What was seen
-------------

The settle figure came from IOUTP alone and from the second code of the record on, so the first full-scale
rise (the warm-up code 0 to code 255) and every edge of IOUTN went unjudged. Read by hand from the ss_cold record,
that rise settles in 14.69 ns against the 14.48 ns reported, with a 19.5 mV dip ahead of it. A record whose output
never moved read 0.0 ns and passed (design review, third round, case E1).

Cause
-----

The measurement started its loop over code changes at the record's second code, the deck saved IOUTP alone, and a
waveform that stayed within its band from the clock edge on counted as settled at once.

Fix
---

The deck saves IOUTN as well, and model.dynamic judges every code change of both outputs from the warm-up code on,
printing the worse. Each step must move its output by its code change to within 10 %, from the level before its
clock edge to the level at the end of its hold, and an output already within its band at the clock edge fails the
run. tests/test_dynamic.py holds unequal rise and fall time constants on either output, a flat record and a small
step.

``signoff sim signoff/mitcas.toml settle --corner tt,ss_cold,ff_hot -j 2`` on 2026-12-20 then read settle_ns of
14.467, 14.691 and 14.139 ns (IOUTP the worse at tt and ss_cold, IOUTN at ff_hot), against 14.19, 14.48 and
14.12 ns before.
