VSB amplifier starved at ff_hot
===============================

What was seen
-------------

In the first cut of vsb_bias, a standard nfet_01v8 input pair with pfet_01v8 diode loads, VSB sat at 0.18 V at
ff_hot against a replica source of 0.61 V, and at 0.87 V against 1.03 V at ss_cold. Scratch runs of the block with
one unit switch and a pulsed load, at tt, ss_cold and ff_hot.

Cause
-----

At ff_hot the replica's source falls to about 0.6 V, so a standard pair's common source sits near 0.07 V and the
tail leaves saturation; the pass device, a copy of the load diode, can then carry no more than four times a starved
branch. At ss_cold the pfet_01v8 diode loads need 1.35 V at 5 uA, so the pair's drains sat at 0.25 V and the output
device fell into triode. A narrow pass device (W 1 um) against W 4 um also mirrored badly.

Fix
---

nfet_01v8_lvt input pair, pfet_01v8_lvt loads and a pass device built of four copies of the load diode. The
replica switch was made narrower than its current share, so VSB sits 20 to 80 mV above the on-switch source
(ss_cold to ff_hot). At ss_cold the droop of a full-scale edge takes most of that, so an off switch's Vgs can
fall to about zero there (see the note "VSB droop and the output's tail after a full-scale step").
