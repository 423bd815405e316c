Model bowed on IOUTN against the transistors
============================================

What was seen
-------------

The first model_agree run, ``signoff sim signoff/mitcas.toml model_agree --corner tt --samples 2`` on
2026-12-20, read inl_err_lsb of 0.142 and 0.149 LSB against the row's 0.1. IOUTP agreed within 0.017 LSB at every
code. On IOUTN the model's full scale was 254.69 LSB against the record's 255.26, and its INL bowed 0.14 LSB away
from the record's at mid-scale. The two units that the bench prints from both parts agreed within 0.0015 LSB, so
both parts were one mismatch sample.

Cause
-----

The bench took each unit's IOUTN current as the drop of IOUTN from the pattern with every unit off to the
pattern with that unit alone on IOUTP. IOUTN then carries the other 239 LSB of the array, and the sum of both
outputs at the end of each 60 ns pattern was 0.01 to 0.04 LSB above its value with every unit off: it rises after
each switch and decays over hundreds of nanoseconds (its cause was not traced). Each unit's IOUTN current read
that much low, and the 19 errors summed to 0.57 LSB at full scale. IOUTP carries the one unit alone, so its
differences see a sixteenth of that or less.

Fix
---

A unit carries the same current to either output at the same voltage, so the model takes each unit's current from
IOUTP's differences for both outputs. Recomputed from the same run's files, the figure became 0.0226 and 0.0238
LSB, and the runs at every corner read 0.018 to 0.024 LSB (doc/model.rst). The bench's staircase, which is the
dc_linearity record in the same circuit, shows the same movement: at tt sample 1 the sum of both outputs reads
0.258 LSB above 255 at code 0 and about 0.284 from code 16 on.
