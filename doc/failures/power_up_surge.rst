Output surge when AVDD ramps after DVDD
=======================================

What was seen
-------------

With DVDD and the reference current present first and AVDD ramped from 0 to 3.6 V in 2 us at ff_hot, code 255,
IOUTP rose to 2.05 V (4.1 mA into the 500 ohm load), every switch source to 2.12 V and the AVDD current to
5.3 mA, so the pfet_01v8 switches saw more than their 1.8 V rating. ``signoff sim signoff/mitcas.toml power_up
--corner ff_hot --at ramp_time=2u``, 2026-12-20. The startup row could not see it, since its deck ramps both
supplies together and judges only the settled output.

Cause
-----

MASTER lags the ramp. While AVDD is below the threshold of the thick-oxide PMOS, the master sink, already fed
by the reference, holds MASTER near ground; once AVDD passes it, the replica diode has to slew MASTER and the
80 MP1 gates upward while AVDD keeps rising, so for about a microsecond every MP1 has up to 2.3 V of gate drive
(MASTER 0.38 V at AVDD 2.7 V in that run). FCAS lags the same way, so MP2 does not limit the current either.

Fix
---

The datasheet sets the supply order and the shortest AVDD ramp: AVDD may rise before, with or after DVDD, but
no faster than 0 to 3.6 V in 10 us. The same run with a 5 us ramp gave 1.29 V on IOUTP and 1.37 V on the switch
sources, within rating; with 10 us, 0.79 V and 1.03 V, and 1.79 mA of AVDD current at its peak. The power_up
bench holds the 10 us case at ff_hot with rows of the project's own (switch sources and IOUTP at most 1.8 V, AVDD
current at most 2.7 mA), so a change that brings the surge back fails CI. A circuit that holds MASTER at AVDD
until AVDD is valid would lift the restriction; it is not built.
