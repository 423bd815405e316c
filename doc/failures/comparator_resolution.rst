Test reading wanders with the comparator's decision
===================================================

What was seen
-------------

Fresh mismatch samples at ff_hot read the difference of two units' counts off by more than the two counts'
quantisation allows. Six samples of seeds 1 to 3 (``signoff sim`` settings, the committed deck of 2026-12-20,
scratch runs on 2026-12-21) read errors of 0.0075, 0.0183, 0.0010, 0.0287, 0.0051 and 0.0146 LSB, the fourth
within 0.0013 LSB of the specification's 0.03. In each of them the analog record was accurate: the
de-integration lines fitted to VINT cross VCM at a difference within 0.2 count of the DC difference. The error
came from the trips. In the 0.0287 LSB sample the first conversion tripped with VINT between 1.5 mV above and
5.5 mV below VCM, the second between 11.2 and 18.2 mV below it, so the comparator's threshold moved by at
least 5.7 mV (0.8 count) between two conversions of one die.

A scratch record of the integrator and comparator alone, with VINT falling 0.7 mV a clock through VCM
(one tenth of the test's rate) at the test_read deck's step settings, showed the cause. The comparator's
decision chattered over a band of 8.2 mV at ff_hot (mismatch seed 110001), 9.4 mV at tt and 2.2 mV at
ss_cold (seed 1), where it must change once.

Cause
-----

The preamplifier's gain was 3.5 to 4 at the three corners (a DC sweep of the cell with its clock held high),
not the 14 its comment gave: its resistive loads leave the outputs at only 0.23 to 0.41 V, and the gain of a
resistively loaded pair is that drop over its gm/I. The latch therefore saw about 4 mV for each millivolt of
VINT, and on an imbalance within about 25 mV its decision followed the simulator's few steps through the
regeneration and the decision before it, not the input. At the test's 7 mV a clock, that moves a trip by a
clock either way, and the difference of two counts by up to two with the quantisation. The gated comparator
clock does not change it: every decision of a count is still a single evaluation.

Fix
---

A second stage, alike, now stands between the first and the latch, and both pairs are 16 um wide for weak
inversion (cells/comparator.spice). The two stages give 20.4, 15.9 and 19.5 at tt, ss_cold and ff_hot (the
same DC sweep), so a quarter count at the input is 25 to 35 mV at the latch. The slow-ramp record now changes
its decision once at each corner, with VINT 5.4 to 6.1 mV below VCM at ff_hot, 1.1 to 1.7 mV above at tt and
1.1 to 1.6 mV above at ss_cold, each sample's own offset, common to both counts. The second stage draws twice
the bias current again.

After the fix, ``make read-samples`` on 2026-12-21 read eight samples of seed 7 at ff_hot and at ss_cold (a new
seed, and the benches' tester now drives through 50 ohm, so these are other dies than those above). The errors
at ff_hot were 0.0063, 0.0103, 0.0135, 0.0062, 0.0078, 0.0159, 0.0011 and 0.0051 LSB, at ss_cold 0.0012, 0.0040,
0.0053, 0.0005, 0.0027, 0.0075, 0.0035 and 0.0110 LSB, the worst 0.0159 LSB (1.0 count); the README lists each
reading with its counts. Before, one of six ff_hot samples came within 0.0013 LSB of the limit.
