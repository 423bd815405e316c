VSB droop and the output's tail after a full-scale step
=======================================================

What was seen
-------------

After a full-scale rise IOUTP stood 0.094 LSB above its final value 60 ns after the clock edge and 0.034 LSB
above it at 200 ns (ss_cold), and 0.099 and 0.029 LSB at tt. VSB dropped 49.4 mV (ss_cold) and 52.2 mV (tt) at
the edge and was still 12.6 mV low 200 ns later and 3.1 mV low 400 ns later (ss_cold), while ACAS, the C nodes
and MASTER settled within a few nanoseconds. The output's excess followed VSB's error, about -6 mV of IOUTP per volt of VSB at ss_cold, and
settle_ns did not see it, since the tail lies inside the 0.5 LSB band. ``signoff sim signoff/mitcas.toml settle
--corner ss_cold`` with VSB, ACAS, C0, S and MASTER saved.

Cause
-----

On a full-scale step the 19 data units' drivers switch together, and each rising switch gate draws about 70 fC
from VSB within a nanosecond, some 1.1 pC in all. VSB was held by 20 pF of MIM capacitance and a loop that
crossed unity at 1.2 MHz (ss_cold), so the capacitance took the whole charge and the loop refilled it with a
time constant near 140 ns.

Fix
---

An inverted nfet_01v8 of about 40 pF sits under the MIM plates and adds no area. The error amplifier's tail,
loads, pass devices and bleed carry four times the current (40 uA tail, 80 uA through the pass devices), which
raises the loop's unity-gain frequency to 1.7 MHz with the larger capacitance, and the block's DVDD current from
about 60 to 150 uA. The settle bench prints VSB's droop and IOUTP's error at 60 and 200 ns after the full-scale
rise. VSB is now 2.2 mV low 200 ns after the edge and 0.3 mV low 400 ns after it (ss_cold). What remains of
the tail is for the model to carry.

.. list-table::
   :header-rows: 1

   * - settle bench
     - before, tt
     - ss_cold
     - after, tt
     - ss_cold
     - ff_hot
   * - VSB droop at the full-scale rise (mV)
     - 52.2
     - 49.4
     - 17.2
     - 19.1
     - 15.9
   * - IOUTP error 60 ns after the edge (LSB)
     - 0.099
     - 0.094
     - 0.034
     - 0.052
     - 0.032
   * - IOUTP error 200 ns after the edge (LSB)
     - 0.029
     - 0.034
     - 0.0085
     - 0.0116
     - 0.0061
   * - settle_ns
     - 14.19
     - 14.48
     - 14.26
     - 14.56
     - 14.16

The VSB loop's phase margin stays 89.6 to 92.1 degrees. The runs are ``signoff sim signoff/mitcas.toml settle
--corner tt,ss_cold,ff_hot -j 2`` and ``stability --corner tt,ss_cold,ff_hot``, 2026-12-20. The "before" columns
include the switch driver of that day; the "after" columns include the driver's narrower output p devices and MP3
at W 12 um per LSB.

A wider error-amplifier input pair (W 32 um) raised the unit-gain frequency a further 30 % at no current, but it
also lifted VSB 5 mV, and IOUTP's sensitivity to VSB grew with VSB's level (-14 mV per volt against -10), so the
error at 60 ns grew to 0.062 LSB at ss_cold. It was not kept.
