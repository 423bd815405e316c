Both switches of a unit off at ss_cold
======================================

What was seen
-------------

At ss_cold the two gates of a toggling unit crossed at 0.632 V, half of VSB (1.272 V), on the edge where the
latched bit falls. Both switches were off for a moment, and the switch source S rose 99 mV above its level
(1.252 V) for one unit in the driver bench, and to 1.400 V on a full-scale step in the settle bench with S saved. At tt and
ff_hot the gates crossed at 0.02 and 0.07 of VSB. ``signoff sim signoff/mitcas.toml driver --corner ss_cold``.

Cause
-----

When the bit falls, the p and t paths take the latch's inner node, which moves one inverter ahead of the bit that
the n path takes, so the rising gate started first. The output inverters' p devices were as wide as their n
devices (4 um), and at DVDD 1.6 V the n path's nor rises slowly through its two series p devices, so the falling
gate could not catch up.

Fix
---

The output inverters' p devices were narrowed to W 1.65 um against the n devices' 4 um. A falling gate now turns
its switch on before the rising gate turns the other off, and the gates cross at 0.11 of VSB at ss_cold. S moves
only by the rising gate's feedthrough, and the driver bench prints that rise (s_rise_mv), which a row of the
project's own holds to 50 mV at every corner.

.. list-table::
   :header-rows: 1

   * - Driver bench
     - p W 4 um, ss_cold
     - p W 1.65 um, tt
     - ss_cold
     - ff_hot
   * - Gate crossing, share of VSB
     - 0.50
     - 0.006
     - 0.11
     - 0.03
   * - S rise (mV)
     - 99.1
     - 22.2
     - 24.8
     - 23.5
   * - Clock edge to the slowest gate at 90 % of VSB (ns)
     - 1.21
     - 1.16
     - 1.69
     - 1.20
   * - Hold margin of the latch (ps)
     - 1,224
     - 658
     - 1,223
     - 701

Each run is ``signoff sim signoff/mitcas.toml driver --corner tt,ss_cold,ff_hot -j 2``, 2026-12-20.
