MP3's margin under mismatch at ff_hot
=====================================

What was seen
-------------

headroom_fast held on nominal devices (MP3's least margin 105.7 mV at ff_hot, AVDD 2.4 V), but over ten
mismatch samples MP3's least margin ran from 76.9 to 123.1 mV, below 100 mV in four of them, while MP2's ran
from 182.0 to 227.4 mV. The shortfall was common to every unit. ``signoff sim signoff/mitcas.toml headroom
--corner ff_hot --samples 10``.

Cause
-----

The active cascode holds MP3r's Vds at 2 uA times a res_high_po, which is least at ff_hot, where the resistors
are low. The amplifier's offset, with the mismatch of the 2 uA source and of the replica, moves that Vds by about
15 mV (one sigma) for every unit at once. MP2 takes what MP3 does not, so the two margins sum to about 305 mV in
every sample.

Fix
---

MP3 and MP3r were made twice as wide (W 12 um per LSB at L 1 um). MP3's Vds is still set by the reference, so
MP2's margin does not move, and MP3's lower Vdsat adds about 50 mV to its margin. headroom_fast is judged on ten
samples.

.. list-table::
   :header-rows: 1

   * - Least margin at AVDD 2.4 V (mV)
     - MP3 W 6 um per LSB
     - MP3 W 12 um per LSB
   * - ff_hot nominal, MP3
     - 105.7
     - 155.0
   * - ff_hot, ten samples, MP3
     - 76.9 to 123.1
     - 126.3 to 173.5
   * - ff_hot, ten samples, MP2
     - 182.0 to 227.4
     - 183.2 to 229.8
   * - ss_cold nominal, least device (MP2)
     - 151.0
     - 151.2
   * - tt nominal, least device
     - 157.2 (MP3)
     - 169.6 (MP2)

Each run is ``signoff sim signoff/mitcas.toml headroom --corner ff_hot --samples 10`` and ``--corner tt,ss_cold``,
2026-12-20. fs_supply's shift_lsb stayed at 0.105, 0.139 and 0.095 LSB (tt, ss_cold, ff_hot), and the active
cascode's phase margin is 76.4 to 79.8 degrees.
