The model's planted fault no longer applied
===========================================

What was seen
-------------

tests/faults/binary_ports_swapped.patch did not apply to cells/mitcas.spice once the unit drivers took the gated
clock DCLK (``git apply --check`` and ``patch -p1 --dry-run``, 2026-12-21). signoff's rerun of the fault would then
have failed as a check that can't run, whatever the model read.

Cause
-----

The hunk's context lines still named the drivers' clock CLK. The two lines that the patch changes, the 8-LSB and
4-LSB switches, were as before.

Fix
---

The context names DCLK, and the fault now fails the project's row sndr_nominal: on a scratch copy with the patch
applied the model read sndr_db 31.523 dB at tt against 50.914 dB without it (Error-and-noise model, section
Fault).
