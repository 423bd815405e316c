Comparator decision follows its own kickback
============================================

What was seen
-------------

test_read at ff_hot read different counts when only the simulator's step control changed. With trtol 7 in the
readout in place of 1, the first count of mismatch sample 2 fell from 63 to 58 and the second from 72 to 66,
and sample 1 read 77 and 81 in place of 75 and 80 (``signoff sim signoff/mitcas.toml test_read --corner ff_hot
--samples 2``, 2026-12-20, the deck at each setting). The integrator's traces of the two runs agree within
0.2 mV at the middle of every clock up to the trip. In the trtol 7 run the comparator tripped with VINT still
26 mV above VCM, four clocks early; in the trtol 1 run it tripped between 0 and 5 mV below.

Cause
-----

The StrongARM's input pair sat on VINT and VCM directly. Each clock edge kicked VINT by 10 to 20 mV and VCM
by 5 to 9 mV, through the pair's gate overlap as the reset nodes swung between VSS and the tail. The two
nodes are not alike: VINT is the integrator's output, held by its amplifier within about 30 ns, and VCM is a
40 kohm divider on a 1.8 pF capacitor. During evaluation the pair therefore saw a difference set by the kick
as much as by the input, up to four counts of VINT's slope, and the decision hung on how exactly the
simulator followed the edge. On silicon the same kick is a repeatable offset, common to both counts, but it
is one that moves with every edge rate and load. It was also the rest of the integrator's summing-node
error at ff_hot (integrator_summing_error.rst).

Fix
---

A preamplifier now stands ahead of the latch in cells/comparator.spice: a pfet_01v8_lvt pair in weak
inversion with res_high_po loads and a self-biased tail of about (DVDD - 0.8 V) / 200 kohm, a gain near 14,
outputs at half of DVDD less the bias diode's Vsg. The kick lands on the preamplifier's outputs, alike on both
sides, and reaches VINT and VCM only through the small pair's drain overlap. The latch pair is half its
former width, since the gain ahead divides its offset. The comparator draws 3.8, 10.0 and 22.9 uA idle at
ss_cold, tt and ff_hot, against 1.0, 1.7 and 19.4 uA before (integ_range's cmp_idle_ua).

With the preamplifier, ff_hot reads counts 73 and 78 (sample 1) at both trtol 1 and trtol 7, and 65 and 73
against 66 and 73 (sample 2). The integrator's summing-node error falls to 2.10, 1.89 and 2.63 mV at tt,
ss_cold and ff_hot (``signoff sim signoff/mitcas.toml integ_range --corner tt,ss_cold,ff_hot``,
2026-12-20), against the project's own 5 mV.

The changed netlist also moved ngspice's operating point at ss_cold: dynamic gmin stepping failed, and true
gmin stepping left ten unit latches at 1 while CLK was low and the latches held. The outputs then started
from half scale, the bias settled for about 1 us, and the staircase read that drift as a 0.15 LSB error on the
first unit. test_read now sets every unit latch to 0 at the operating point (.ic), as code 0 holds it, and the
staircase at ss_cold agrees with the former comparator's within 0.0005 LSB on every unit.
