Model agreement judged another model than the one that gives SNDR
=================================================================

What was seen
-------------

model_agree built its model from held unit patterns (each unit alone on IOUTP, code differences, the real
leakage), while the model bench built the model that gives SNDR and SFDR from operating points of a copy with
each unit sensed apart (leakage zero). The model behind the SNDR row was compared with nothing (design review,
third round, case E3).

Cause
-----

The two benches were written apart, each with its own way of reading unit currents.

Fix
---

Both benches take the unit currents from one extractor in scripts/model_bench.py: two operating points of the
sensed copy with every unit steered to IOUTP, held at 0 V and 0.5 V, read by model.blocks.unit_outputs.
model_agree now runs its staircase on the same sensed copy and, after alterparam and reset on the same netlist,
the same two operating points, so both parts still see one mismatch sample (case C2).
