Model without the switching edges' slow tail
============================================

What was seen
-------------

After a full-scale rise at ss_cold IOUTP carries a tail of about +0.1 LSB for about six clocks, following the
droop and recovery of the switches' gate bias VSB; the model settled each unit with one time constant and carried
no memory from one clock to the next, and no row compared the model's dynamic output with a transistor record
(design review, third round, case E7). The model bench's own held step shows the same tail: in
``signoff sim signoff/mitcas.toml model --corner tt --samples 3`` on 2026-12-20, sample 1, the sum of both outputs
stood 0.14 LSB above its settled value 20 ns after the first edge and 0.13 LSB above it 84 ns after the second.

Cause
-----

The model's step response was fitted on the first 80 ns after each edge as one pole and a glitch charge, so the
slow part was folded into the final value and the glitch.

Fix
---

model.blocks fits a slow term common to all units from the held step (a share of each unit's current per LSB
moved at an edge, rising and decaying with two time constants) and fits the units' own transitions with it taken
out; model.dac adds the shares of successive edges. The wave bench runs the model's block deck at its corner
and compares the model's prediction of its sine record with the transistor record sample by sample (the project's
wave_model row).

``MITCAS_WAVE_SUPPLY=0 signoff sim signoff/mitcas.toml wave --corner tt,ss_cold,ff_hot -j 2`` on 2026-12-20 read
wave_model_err_lsb of 0.0119, 0.0229 and 0.0204 LSB; the same model without its tail read 0.103, 0.089 and 0.084.
