DC sweep needs gmin stepping at every point
===========================================

What was seen
-------------

A DC sweep of the code over the whole analog path needed dynamic gmin stepping at every point, about 6 s a
point, so 256 codes would take 25 minutes; raising itl2 to 2,000 made it slower. A sweep whose points change
nothing also stepped gmin at every point. Scratch runs at tt of the dc_linearity deck as signoff wrote it, then
of bias_gen alone and of bias_gen with acas_amp.

Cause
-----

Not found. bias_gen alone sweeps cleanly; with acas_amp's loop closed every point steps gmin, and with the loop
open (ACAS and ACASR driven apart) none does. A resistor loading ACAS, method=gear, a larger gmin and looser
tolerances did not help, so it is not the loop's gain alone. The operating point itself converges.

Fix
---

dc_linearity holds each code 60 ns in a transient with the latches transparent: each solution starts from the
last one, and a code settles to well under 0.01 LSB. Its steps grow freely through each code's edges
(trtol=100), since only the settled end of a hold is read (bench_cost.rst). fs_supply keeps its 25-point DC
sweep of AVDD and pays the gmin stepping.
