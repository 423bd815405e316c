Output surge when AVDD ramps after DVDD
=======================================

What was seen
-------------

With DVDD and the reference current present first and AVDD ramped from 0 to 3.6 V in 2 us at ff_hot, code 255,
IOUTP rose to 2.05 V (4.1 mA into the 500 ohm load), every switch source to 2.12 V and the AVDD current to
5.3 mA, so the pfet_01v8 switches saw more than their 1.8 V rating. A 10 us ramp still gave 1.22 V on IOUTP and
2.74 mA at ss, -40 C, and the startup bench, which ramps both supplies together in 10 us with the reference on
from the start, reached 1.68 V on a switch source at ss, -40 C, 3.6 V. ``signoff sim signoff/mitcas.toml
power_up --corner ff_hot --at ramp_time=2u`` and the crossed corners (``make crossed``), 2026-12-20. The startup
row could not see it, since it judges only the settled output.

Cause
-----

The reference input had no path while AVDD was low. Its diode's cascode takes its gate from vcn, which the
start-up branch makes from AVDD, so until AVDD passed a threshold the 31.25 uA from the reference charged IREF to
the source's compliance (224 V in the bench, whose source is 10 Mohm in parallel with 50 pF). When vcn rose, every
sink gated by IREF turned on hard: the master sink pulled MASTER to about 0.1 V and the FCAS sink pulled FCAS
to ground, so every MP1 and MP2 conducted fully until the 50 pF on IREF had drained, about 2 us.

Fix
---

bias_gen gains a diode-connected device from IREF to the input diode's source node, in parallel with the input
cascode. While vcn is low it carries the reference current and holds IREF near its working level; in operation
its gate-source voltage is the cascode's drain-source voltage, below its threshold, and fs_supply's figures at tt,
ss_cold and ff_hot moved by less than 0.001 % of full scale. With the fix, a 1 us ramp gives at most 1.29 V on the
switch sources (their working level at ss_cold is 1.25 V), 0.72 V on IOUTP and 1.62 mA of AVDD current, and a
0.5 us ramp no more. The power_up bench holds a 1 us ramp to 3.6 V at ss_cold and ff_hot with rows of the
project's own, so a change that brings the surge back fails CI.
