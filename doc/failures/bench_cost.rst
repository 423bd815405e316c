Benches over their CPU budget
=============================

What was seen
-------------

Five benches run over the plan's CPU minutes (README, simulation cost): dc_linearity 6 to 10 against 1,
settle 2.2 against 1, wave 18.5 against 6, ramp 40 against 10 and test_read 39 against 10. The logic as kit-cell
transistors alone took about 5.4 CPU minutes per simulated microsecond at tt, and about 6 with the analog path.

Cause
-----

ngspice spends about 0.1 s on each time point of the 1,200-transistor analog path, and every clock edge needs
tens of points; the 2,700 transistors of the logic triple that. The DC sweep that dc_linearity was planned on
needs gmin stepping at every point (dc_sweep_gmin.rst).

Mends so far
------------

ramp, settle and test_read run the logic as an event-driven gate model (cosim_hang.rst); dc_linearity holds each
code 60 ns with gear integration and 20 ns steps. Still to try: a shorter readout (the two conversions are sized
for counts up to 121), the DC sweep once its convergence is understood, and the transistor logic only in the
window where wave measures supply current.

Test reading
------------

A profile of test_read before the change (``rusage all`` after each transient, ``signoff sim
signoff/mitcas.toml test_read --corner tt --samples 2 -j 1``, mismatch sample 2, 2026-12-20) gave the figures
in the first column below. About a third of the time points were set by the 1 ns step limit that ``tran 1n``
implies, between the clock edges. Most of the rest sat in the 4 ns after each clock edge, where ngspice's
truncation-error limit was seven times tighter than in the other benches: ngspice sets trtol to 1 once a deck
holds XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices" in the log). The gates and bridges set few
time points themselves, since ngspice takes their events between analog steps.

Each change was tried on 2 us of the first conversion at tt, nominal, then on the staircase of both samples:

.. list-table::
   :header-rows: 1

   * - Change
     - Accepted time points
     - Result
   * - none
     - 4,700 in 2 us, 191 s
     -
   * - ``.options xtrtol=7`` (trtol back to 7)
     - 3,166, 130 s
     - dropped after the corner runs: it held every count at tt and ss_cold, but at ff_hot, sample 1,
       the first count read 59 where trtol 1 reads 63, a read error of 0.082 LSB against 0.020
   * - and tmax 5 ns
     - 1,991, 97 s
     - kept for the readout; 25 ns cut the staircase by a further 3 %, but in the readout it moved the
       second count of tt sample 1 from 64 to 65 (trtol 7)
   * - and ``.options bypass=1``
     - 1,991, 77 s
     - dropped: it moved the unit steps of sample 2 by up to 0.3 LSB, so the bench chose unit 9 in place of 0
   * - ``method=gear`` in place of trapezoidal
     - 2,522, 100 s
     - dropped
   * - staircase of 2 clocks a code in place of 4
     - 38 clocks in place of 70
     - kept: each unit step within 0.001 LSB of the 4-clock staircase, both samples

The levels settle well within 0.01 LSB in the window that the 2-clock hold leaves (40 to 98 ns after the code
reaches the output). In the 4-clock record of sample 2 the main step settles by 24 ns, and the mean over that
window differs from the mean over 140 to 198 ns by at most 0.0005 LSB on any unit step. What remains in the
window is the clock feedthrough of about 0.1 LSB at each edge, which is the same in both windows.

The readout now ends at the rise of IRST after the second conversion, one clock after the last bit of the
second frame, through an ngspice ``stop`` with two conditions. The transient's stop time, computed in the
deck from the DC levels, bounds it: the counts expected with the master taken as the mean unit, plus 32
counts each for the master's mismatch and the mirror's 3-sigma ratio error of 22 counts. A count that runs
past it cuts the second frame, and model/tester.py then fails the reading (tests/test_tester.py holds that
case). The rise of IRST is watched only from a time inside the second integration, so the first conversion's
reset can't end the run.

.. list-table::
   :header-rows: 1

   * - tt, mismatch sample 2
     - Before
     - After
   * - staircase
     - 3.5 us, 8,793 time points (126 a clock), 435 s
     - 1.9 us, 2,081 (55 a clock), 108 s
   * - readout
     - 21.35 us, 49,523 time points (116 a clock), 229,322 iterations, 1,822 s
     - 16.75 us, 16,222 (48 a clock), 83,369 iterations, 614 s
   * - whole run, ngspice's elapsed time
     - 37.6 min
     - 12.0 min
   * - units chosen
     - 0 and 12
     - 0 and 12
   * - counts
     - 71 and 79
     - 71 and 79
   * - DC difference
     - 0.128717 LSB
     - 0.128843 LSB
   * - reading error
     - 0.00372 LSB
     - 0.00384 LSB

Sample 1 at tt reads counts 59 and 64 and an error of 0.00643 LSB after the change (11.3 min), the figures of
the CI run of 2026-12-20 (0.0064 LSB). The after column is from the runs of ``signoff sim signoff/mitcas.toml
test_read --corner tt,ss_cold,ff_hot --samples 2 -j 2`` on 2026-12-20, made with trtol 7. Those runs took 10.7
to 14.3 min and met the row everywhere but at ff_hot, sample 1 (0.082 LSB). The same sample with trtol 1 and a
1 ns step in the readout reads counts 63 and 69 (0.020 LSB, as in the CI run) in 23 min, so the deck went back
to trtol 1. The deck as committed (trtol 1, 5 ns in the readout) read ff_hot sample 2 as counts 73 and 80,
an error of 0.0030 LSB as in the CI run, in 25.6 min on a loaded machine; trtol 7 had read 69 and 76, the same
difference with both counts four lower. At trtol 1 the bench stays over the plan's 12 minutes until the clock
edges themselves get cheaper. The committed deck has not run at tt or ss_cold.

The tolerance held to is equal counts and a reading within 0.002 LSB. Both runs shared the 8 cores with
seven other simulations, so the times are an upper bound.
