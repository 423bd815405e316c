Benches over their CPU budget
=============================

What was seen
-------------

The CI run of 2026-12-20 spent about 510 CPU minutes, against the plan's 240 for the whole sign-off. The
benches of the long records ran over their budgets (the architecture plan, section Benches and CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU min a run
     - Budget a run
   * - dc_linearity
     - 13
     - 8 to 12
     - 3.5
   * - wave
     - 3
     - 22 to 25
     - 6
   * - ramp
     - 1
     - 42
     - 20
   * - settle
     - 3
     - 2 to 3
     - 2

A profile (``rusage all`` after ``run``, kept in each of these decks) of settle at tt gave 3,397 timepoints for
23 clocks (647 rejected), 13,279 Newton iterations and 96 s of device load in 124 s of transient, about 7 ms an
iteration; dc_linearity at tt gave 10,808 timepoints (2,385 rejected) and 51,779 iterations in 467 s. The cost
follows the iteration count, so the mends below are compared by iterations first: the machine was shared, and
its seconds vary by a third from run to run.

Cause
-----

- The event-driven logic put ngspice's truncation-error tolerance at 1 for the whole circuit. ngspice lowers
  trtol from its default of 7 to 1 once any XSPICE device is in a circuit, and says so in the log ("Reducing trtol
  to 1 for xspice 'A' devices"); ``.options trtol`` is then overridden, and only the control variable xtrtol
  restores it. settle, ramp and test_read ran at a seventh of the default tolerance.
- Steps were capped at 1 ns (``.tran 1n`` with no maximum step), so every quiet stretch between edges cost a point
  a nanosecond: about 40 of the 120 points of a settle clock.
- In dc_linearity, each code's 1 ns bit edges cost about 33 points, 10 of them rejected, though only the settled
  end of a hold is read.
- wave ran the logic as kit-cell transistors (about 2,700, more than twice the analog path's 1,150) through its
  whole record at every corner, where only the supply current at tt needs them.

Earlier scratch runs on settle at tt had found that ``.options bypass=1`` left the load time and iterations as
they were, that gear integration took more iterations, and that a maximum step of 5 ns cut the iterations by a
sixth; none of these is a cause.

Mends
-----

Each mend's figures at tt, before and after, from ``signoff sim signoff/mitcas.toml BENCH --corner tt`` runs on
2026-12-20 on this machine; settle_ns is read between points (below) throughout, and ramp was tried on its first
32 codes (38 clocks), whose per-code sample means are compared.

.. list-table::
   :header-rows: 1

   * - Bench, change
     - Iterations
     - CPU s
     - Figures at tt
     - Kept
   * - settle, as it was
     - 13,279
     - 136
     - settle_ns 14.146 (14.654 on the old reading)
     -
   * - settle, maximum step 5 ns
     - 10,962
     - 120
     - 14.147 (14.600)
     -
   * - settle, maximum step 5 ns and ``.options trtol=20``
     - 10,962
     - 142
     - 14.146: ngspice overrode the option
     -
   * - settle, xtrtol=7, maximum step 5 ns
     - 5,796
     - 65
     - 13.914: trapezoidal steps of 1.5 to 2.9 ns through the tail shorten the time constant by 4 %
     -
   * - settle, xtrtol=7, steps of at most 1 ns
     - 8,338
     - 90
     - 14.087
     - yes
   * - settle, maximum step 5 ns, bit changes moved onto the falling clock edge
     - 10,834
     - 130
     - 14.112
     -
   * - dc_linearity, as it was
     - 51,779
     - 467
     - inl_lsb 0.02191, dnl_lsb 0.02860
     -
   * - dc_linearity, ``trtol=100`` with gear
     - 17,981
     - 195
     - 0.02290, 0.02810; every code's current within 0.0022 LSB of the run before
     - yes
   * - dc_linearity, also 5 ns bit edges
     - 15,237
     - 142
     - 0.02578, 0.03049; currents within 0.0041 LSB, less settled at the end of each hold
     -
   * - ramp, 32 codes, as it was
     - 32,025
     - 326
     - largest error 0.01178 LSB
     -
   * - ramp, 32 codes, xtrtol=7, maximum step 5 ns
     - 14,669
     - 168
     - 0.01176; every sample within 0.0015 LSB
     - yes
   * - ramp, 32 codes, also bit changes on the falling edge
     - 13,368
     - 127
     - 0.01178; samples within 0.0004 LSB
     -

The tolerances held at tt are 0.005 LSB on inl_lsb, dnl_lsb, max_err_lsb and sample_err_lsb, 0.1 ns on
settle_ns and 1 % on supply_ma.

The settling figure read the first timepoint after the waveform's last exit from the band, so it moved with the
step by up to a step: bypass had moved it 0.3 ns and a 5 ns maximum step 0.05 ns. It now interpolates the band's
edge between the last point outside and the next; the same record reads 14.146 ns instead of 14.654 ns.

settle keeps steps of at most 1 ns, since the trapezoidal rule over longer steps decays faster than the circuit
and read the tail 0.2 ns early. ramp and wave read window means 40 ns after each edge and take 5 ns steps.
dc_linearity lets gear's steps grow through each code's edges (``trtol=100``): a held code's value at the end of
its hold is Newton's solution of the settled circuit, whatever path the steps took to it. The same change with
5 ns bit edges saved a quarter more but left the codes 0.004 LSB less settled, so the edges stay at 1 ns.

Moving the bit changes onto the falling clock edge saved 9 % of ramp's iterations, but the stimulus writer serves
test_read too, and it is left for later.

wave is now a command bench (scripts/wave_bench.py) that runs two decks on the netlist signoff supplies: the sine
record (benches/wave.sp) with the event-driven logic at every corner, and at tt a supply deck
(benches/wave_supply.sp) with the kit-cell logic through one cycle of an 8-sample full-scale sine (2.5 MHz), 8
clocks averaged from 20 ns before the clock that samples the cycle's first code, so every code change inside the
window belongs to the periodic sine. A 16-sample cycle read 1.3077 mA in 305 s of supply deck, the 8-sample cycle
1.3111 mA in 203 s; the shorter one is kept, which brings the three wave runs within their 18 minutes.

Results
-------

Each bench once at each corner its rows name, with the decks as committed, from ``signoff sim
signoff/mitcas.toml BENCH --corner CORNER -j 1`` runs on 2026-12-20 (``--samples 0`` at ss_cold and ff_hot for
dc_linearity). CPU seconds are ngspice's elapsed time from each run's profile, three runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - CPU s
     - Before
   * - dc_linearity
     - tt
     - inl_lsb 0.02290, dnl_lsb 0.02810
     - 144
     - 467
   * - dc_linearity
     - ten samples at tt
     - inl_lsb 0.08462 to 0.13706, dnl_lsb 0.06355 to 0.13450
     - 132 to 203
     - about 460 (sample 1)
   * - dc_linearity
     - ss_cold
     - inl_lsb 0.02238, dnl_lsb 0.02507
     - 158
     -
   * - dc_linearity
     - ff_hot
     - inl_lsb 0.02311, dnl_lsb 0.03232
     - 135
     -
   * - settle
     - tt
     - settle_ns 14.087
     - 85
     - 136
   * - settle
     - ss_cold
     - settle_ns 14.497
     - 108
     -
   * - settle
     - ff_hot
     - settle_ns 14.026
     - 92
     -
   * - wave
     - tt
     - sample_err_lsb 0.1051; supply_ma 1.3111 (avdd_ma 1.1479, dvdd_ma 0.1632)
     - 241 and 194
     - 22 to 25 minutes in CI
   * - wave
     - ss_cold
     - sample_err_lsb 0.0921
     - 295
     -
   * - wave
     - ff_hot
     - sample_err_lsb 0.0776
     - 308
     -
   * - ramp
     - tt
     - max_err_lsb 0.01708
     - 925
     - 42 minutes in CI

Against the CI run before, at tt: inl_lsb 0.022 and dnl_lsb 0.029 (the run here before the change: 0.02191 and
0.02860), settle_ns 14.65 (14.15 read between points), max_err_lsb 0.013, sample_err_lsb 0.153 and supply_ma
1.305. dc_linearity, settle and ramp hold within their tolerances; the ramp's 0.004 LSB is within 0.005, though
its 32-code trial moved 0.0015 at most, and a whole-ramp run as before (42 minutes) was not repeated here.

supply_ma reads 0.5 % above the record before: the window is now one cycle of an 8-sample sine, whose codes
change by 64 a sample on average against 24 in the 64-sample record, so the logic and the drivers toggle more;
avdd_ma is the same in the 8- and 16-sample windows, and dvdd_ma grows with the toggling (0.1598 to 0.1632 mA).

sample_err_lsb is 0.05 LSB lower at each corner, more than the tolerance: the gate model reads the record's first
full-scale sample 0.04 LSB lower than the kit-cell logic does (wave_logic_model.rst). The change is real, in the
logic model, not in the step control.

Still open: the plan's six minutes a wave run is met at ss_cold and ff_hot but not at tt (7.3), where the supply
deck adds three, though the three runs together stay within 18; the four benches take about 72 CPU minutes where
they took about 250, and test_read, which runs the gate model too and so also ran at trtol 1, is the largest cost
left. Sharing each unit driver's clock inverse
was not tried: the drivers hold 680 of the 1,150 transistors, but the inverse is 2 of each driver's 34.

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

Test reading at trtol 7
-----------------------

The counts' dependence on the step control had a cause in the circuit: the comparator decided on its own
kickback, which the simulator follows more or less closely at each setting (comparator_kickback.rst). With a
preamplifier ahead of the comparator's latch, ff_hot reads the same counts at trtol 1 and trtol 7 within one
count, and the deck now restores trtol 7 (``set xtrtol=7``) for both transients. Every unit latch starts at 0
through ``.ic``, since the operating point at ss_cold had left half of them at 1.

All runs are ``signoff sim signoff/mitcas.toml test_read --corner CORNERS --samples 2`` on 2026-12-20 with
the preamplifier, eight to twelve simulations sharing the eight cores; iterations are from ``rusage all``.

.. list-table::
   :header-rows: 1

   * - Deck
     - Staircase iterations
     - Readout iterations
     - ngspice s, ff_hot (staircase, readout)
     - Counts (sample 1; sample 2)
   * - trtol 1 in both, as in the CI run of 2026-12-20 (former comparator)
     - 20,764 and 21,090
     - 151,293 and 141,761
     - 282 and 1,868; 283 and 1,789
     - ff_hot 75, 80; 63, 72
   * - trtol 7 staircase, trtol 1 readout
     - 11,481 and 13,089
     - 150,892 and 146,907
     - 145 and 1,773; 163 and 1,698
     - ff_hot 73, 78; 65, 73
   * - trtol 7 in both, maximum step 5 ns (kept)
     - 11,120 to 13,089
     - 71,778 to 83,943
     - 147 and 1,069; 162 and 1,071
     - tt 71, 77; 60, 70. ss_cold 70, 76; 57, 68. ff_hot 73, 78; 66, 73
   * - trtol 7 in both, maximum step 25 ns
     - the same
     - 71,300 to 82,545
     - 200 and 1,363; 238 and 1,390 (heavier load)
     - tt 71, 77; 61, 70. ss_cold 70, 76; 57, 67. ff_hot 73, 78; 65, 73

The reading errors of the kept deck are 0.0037 and 0.0126 LSB at tt, 0.0178 and 0.0075 LSB at ss_cold and
0.0071 and 0.0160 LSB at ff_hot, against 0.03; the tt and ff_hot runs were made before the ``.ic`` line was added,
whose only effect is the latches' state at the operating point. A 25 ns maximum step moved no count by more than one and saved
about 1 % of the iterations, so the readout keeps 5 ns. The staircase's unit steps at trtol 7 lie within
0.0006 LSB of those at trtol 1 at nominal tt and within 0.0005 LSB at ff_hot in both samples.

A run now takes about 94,000 iterations against 167,000: about 20 minutes of ngspice time with eight
simulations on the eight cores, and about 12 minutes alone at the 7.4 ms an iteration measured before. That
is the floor that design-review case C1 foresaw; the remaining time points sit in the 3 ns after each clock
edge, and the comparator's clocking accounts for about a fifth of them (a scratch run with the comparator's
clock held, 2.5 us of readout at tt: 2,309 accepted points against 2,544).

In CI
-----

The CI run of 2026-12-20 with the preamplifier, the model benches, the logic benches and the flow, four
simulations at once on eight cores (``make test`` now passes ``-j`` of half the cores), gave test_read 13.8 to
15.8 minutes a run, dc_linearity 2.8 to 3.6, settle 1.4 to 1.5, wave 5.1 to 8.7 and ramp 19.2, against 32 to 36,
5.0 to 5.4, 2.3 to 2.7, 6.6 to 10.4 and 21.0 at eight at once before. The whole .ci/run took 244 minutes of user
CPU time (README, simulation cost), where the CI run before took about 335 CPU minutes of ngspice time without
the model, model_agree, the logic benches and the flow.

On two cores
------------

The CI run of 2026-12-20 with the half-area array, the widened MP3, the held VSB, headroom_fast's ten samples and
the wave bench's model comparison ran on two cores (``taskset -c 0,1 bash .ci/run`` on a clean clone, two
simulations at once). It passed in 150 minutes of wall time, over CI's 120, and about 275 CPU minutes, of which
the decks' own profiles and the flow give 259: test_read 14.4 to 17.4 minutes a run, dc_linearity 3.6 to 4.5,
settle 1.7 to 1.9, wave 6.5 to 9.9, model 1.2 to 2.3, model_agree 3.8 to 4.6 and ramp 19.1. The earlier tree,
run on the same day on a free core (``signoff sim signoff/mitcas.toml settle --corner tt`` and
``signoff sim signoff/mitcas.toml test_read --corner tt``), took 2.23 minutes for settle at tt and 19.2 and 18.6
minutes for test_read at tt, against 1.89, 17.4 and 16.4 for this tree, and 1.4 to 1.5 and 13.8 to 15.8 in the
CI run above. The change made those two benches cheaper, so the total moved with the machine rather than with
the design (the other benches were not compared on the same day), and on the standard two-core machine this
sign-off does not land within CI's limit. The test integration with gated clocks and the
other levers of the plan's next stage are the cure; none is built yet.

Long records on two cores
-------------------------

The whole sign-off must end within 90 minutes on two cores, about 165 CPU minutes. Of the records that ran over,
dc_linearity (13 runs), model_agree (6) and wave (3) had 2.5, 2.5 and 5 CPU minutes a run left to them, 7 for wave
at tt with its supply deck, against 3.6 to 4.5, 3.8 to 4.6 and 6.5 to 6.7 (9.9 at tt) in the two-core run above.
All runs below are ``signoff sim signoff/mitcas.toml BENCH --corner CORNER -j 1``, with ``--samples 2`` or
``--samples 0`` for the benches whose rows have samples, on 2026-12-21, on the tree whose logic gates the drivers'
and the comparator's clocks; the trials ran on scratch copies with the change made. One to three of them ran at
once, with other simulations sharing the eight cores. Iterations are ngspice's transient iterations from
``rusage all``; seconds are its elapsed time.

.. list-table:: Before, at tt
   :header-rows: 1

   * - Run
     - Points (rejected)
     - Iterations
     - Seconds
   * - dc_linearity, nominal, samples 1 and 2
     - 4,399 (0) each
     - 23,224; 23,192; 23,052
     - 187; 204; 185
   * - model_agree's staircase, samples 1 and 2
     - 4,399 (0) each
     - 23,429; 23,422
     - 213; 187
   * - model_agree's unit currents (two operating points)
     -
     - 1,978; 2,433 (all of them the operating points')
     - 13.1; 12.0
   * - wave's sine record
     - 5,480 (750)
     - 27,948
     - 299
   * - wave's block deck (three operating points and the held step)
     - 685 (88)
     - 2,345, and 1,901 in the operating points
     - 49
   * - wave's supply deck
     - 887 (136)
     - 6,099, and 958 in the operating point
     - 313, of which 60 reading the netlist and 37 the operating point

Where the points go:

- The staircase takes 17 points a code. After each breakpoint ngspice cuts the step to a tenth of the one before
  and lets it at most double at each point, so a 1 ns bit ramp, a breakpoint at either end, costs 9 points to
  2 ns after its start and 8 more while the step grows back to the 20 ns limit. A point of the quiet hold costs
  2 iterations (a 2 us record with no code change: 108 points, 214 iterations); the rest of a code's 90
  iterations is the Newton work of the switching. That work does not follow the number of units that switch:
  48 codes alternating between 0 and 1 (one unit) took 3,086 iterations and between 7 and 8 (four units) 3,091,
  with 5 ns ramps; the same breakpoints with no unit switched took 1,162.
- The sine record takes 76 points a clock: 27 in the 5 ns after the rising edge, where the units switch, 29 in
  the 5 ns after the falling edge, where the logic launches the word and the drivers' latches close, and 13 in
  the 12.5 ns after the D change before the next rising edge.
- The supply deck solves 26,414 equations against the sine record's 7,650, since its logic is kit-cell
  transistors, at about 38 ms an iteration against 10.

Each change was tried on the first 48 codes of the staircase at tt, nominal (33 codes at ss_cold), or on the
whole sine record or supply deck at tt, and compared with the same record before it, code by code or sample by
sample:

.. list-table::
   :header-rows: 1

   * - Record, change
     - Points (rejected)
     - Iterations
     - Figures against before
     - Kept
   * - staircase, 48 codes, as it was
     - 824
     - 4,311
     -
     -
   * - staircase, abstol 1 nA
     - 824
     - 4,328
     - every code within 0.00002 LSB
     -
   * - staircase, maximum step 60 ns
     - 817
     - 4,307
     - within 0.0004 LSB
     -
   * - staircase, 3, 4 and 5 ns ramps centred on the 1 ns ramp's middle
     - 644, 629, 584
     - 3,365, 3,063, 2,950
     - within 0.0002, 0.0004 and 0.0006 LSB
     - 5 ns
   * - staircase, bits as behavioural sources, which set no breakpoints (5 ns ramps)
     - 197 (19)
     - 4,357
     - 0.29 LSB off
     -
   * - the same with one breakpoint a code, 2 ns before each ramp
     - 492 (19)
     - 3,139
     - within 0.0023 LSB
     -
   * - 5 ns ramps and reltol 2e-3; rshunt 1e12; maximum step 40 ns
     - 582; 584; 578
     - 2,880; 2,950; 2,938
     - within 0.0006 LSB
     -
   * - 5 ns ramps and backward Euler (maxord=1)
     - 1,509 (572)
     - 12,641
     - within 0.0013 LSB
     -
   * - 5 ns ramps and ``.options bypass=1``
     - 584
     - 2,952, load time 16 s against 26
     - IOUTN codes moved up to 0.134 LSB
     -
   * - 5 ns ramps with the bits driving the data pins without the kit buffers
     - 607
     - 3,182
     - within 0.0008 LSB
     -
   * - staircase, 33 codes at ss_cold: 1 ns, 3 ns and 5 ns ramps
     - 569, 486, 446 (17)
     - 3,097, 2,568, 2,670
     - within 0.0010 and 0.0015 LSB
     -
   * - 5 ns ramps at ss_cold and trtol 1000
     - 402
     - 2,774
     - within 0.0037 LSB
     -
   * - model_agree's unit currents as one DC sweep of two points, set up by ``alter`` in place of ``alterparam``
       and ``reset``
     -
     - about 1,800 in place of 1,978
     - the same figures; 22 to 24 s in place of 13 on a busier machine
     -
   * - the staircase's operating point by source stepping alone (gminsteps=0); by gmin ladders of 4 and 10 steps,
       which both fell back to source stepping
     -
     - 722; 924; 958 in place of 977
     - not tried on the unit currents, whose operating points are the model's figures
     -
   * - sine record, as it was
     - 5,480 (750)
     - 27,948
     - sample_err_lsb 0.05863, wave_model_err_lsb 0.01441
     -
   * - sine record, D changed with the falling clock edge in place of 12.5 ns before the rising one
     - 4,711 (702)
     - 24,535
     - 0.05867, 0.01437
     - yes
   * - and xtrtol 10; 20
     - 4,505 (561); 4,017 (267)
     - 22,774; 20,126
     - 0.06767, 0.00602; 0.06910, 0.00456
     -
   * - and maximum step 10 ns
     - 4,595 (709)
     - 24,371
     - 0.05861, 0.01461
     -
   * - and clock and D ramps of 0.2 ns
     - 5,069 (847)
     - 26,137
     - 0.06197, 0.01108
     -
   * - and the record ended at the clock edge after its last window, 50 ns sooner
     - 4,659 (698)
     - 24,302
     - 0.05867, 0.01437
     - yes
   * - supply deck, as it was
     - 887 (136)
     - 6,099
     - supply_ma 1.42305
     -
   * - supply deck, trtol 20
     - 708 (45)
     - 5,061
     - 1.42992
     -
   * - supply deck, D changed with the falling clock edge
     - 763 (139)
     - 5,349
     - 1.42341
     - yes
   * - and trtol 20; 50
     - 602 (41); 518 (23)
     - 4,356; 3,603
     - 1.42442; 1.43120
     - 20

The staircase's ramps are now 5 ns, centred where the 1 ns ramps had their middle, so each bit crosses the
buffers' threshold when it did; each ramp starts as the window before it closes. ngspice then takes the
switching in one 2 ns step and needs a third fewer iterations; model_agree builds the same staircase. At ss_cold
the gain is smaller: the first steps after each ramp reject a point at every code that turns the 1-LSB unit off,
and a 3 ns ramp there would save a little more, but less at tt, where eleven of the thirteen dc_linearity runs
are. The settled end of each hold is what is read, and the window that reads it is unchanged.

In the sine records D now changes with the clock's falling edge, 25 ns before the rising edge that samples it, and
the two share their breakpoints; the logic takes D only on the rising edge. The supply window starts 5 ns before
the falling edge that precedes the cycle's first sampling edge, so it still holds each of the cycle's D changes,
falling edges and output changes once. The sine record now ends at the clock edge after its last sample window,
50 ns sooner, which left every sample's mean as it was to the last digit; with D on the falling edge the sample means
lie within 0.0010 LSB of those before. The sine record's trapezoidal steps are left at trtol 7: 10 moved
sample_err_lsb by 0.009 LSB. The supply deck's mean over a whole cycle moved 0.1 % at trtol 20 and 0.6 % at 50, so
it runs at 20.

Results, before and after, at each corner the rows name; figures must stay within 0.005 LSB (inl_lsb, dnl_lsb,
inl_err_lsb, sample_err_lsb, wave_model_err_lsb) and 1 % (supply_ma):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figures before
     - Figures after
     - Iterations before
     - Iterations after
   * - dc_linearity, tt, nominal
     - inl_lsb 0.02283, dnl_lsb 0.03091
     - 0.02288, 0.03070
     - 23,224
     - 16,029
   * - dc_linearity, tt, samples 1 and 2
     - 0.05964, 0.06217; 0.14152, 0.07000
     - 0.05961, 0.06264; 0.14153, 0.06998
     - 23,192; 23,052
     - 15,984; 16,014
   * - dc_linearity, ss_cold
     - 0.01678, 0.02620
     - 0.01775, 0.02678
     - 23,745
     - 20,227 (128 rejected)
   * - dc_linearity, ff_hot
     - 0.03011, 0.03640
     - 0.03017, 0.03665
     - 22,896
     - 15,920
   * - model_agree, tt, samples 1 and 2
     - inl_err_lsb 0.00888, 0.01001
     - 0.00865, 0.00965
     - 23,429; 23,422
     - 16,209; 16,263
   * - model_agree, ss_cold
     - 0.01040, 0.01164
     - 0.01092, 0.01224
     - 23,497; 22,511
     - 22,172; 19,617
   * - model_agree, ff_hot
     - 0.00610, 0.00710
     - 0.00689, 0.00762
     - 23,521; 23,519
     - 16,352; 16,133
   * - wave, tt
     - sample_err_lsb 0.05863, wave_model_err_lsb 0.01441, supply_ma 1.42305
     - 0.05867, 0.01437, 1.42442
     - 27,948 and 6,099
     - 24,302 and 4,356
   * - wave, ss_cold
     - 0.07587, 0.00351
     - 0.07592, 0.00348
     - 28,231
     - 24,861
   * - wave, ff_hot
     - 0.05350, 0.01418
     - 0.05340, 0.01439
     - 28,153
     - 25,073

Every row that reads these figures stays met. sample_check_lsb, model_agree's one-unit check, reads 0.0004 to
0.0009 LSB in place of 0.0003 to 0.0005, against its 0.02.

Runs of the decks as they were and as they are, made in pairs at the same time (the seconds of one pair compare,
those of different pairs do not), took:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Seconds before
     - Seconds after
   * - dc_linearity, tt, nominal and sample 1
     - 253; 272
     - 176; 186
   * - dc_linearity, tt, nominal, an hour later
     - 245
     - 180
   * - model_agree, tt, samples 1 and 2 (whole session)
     - 254; 248
     - 180; 173
   * - model_agree, tt, sample 1, an hour later
     - 268
     - 195
   * - wave, tt (sine record, block deck, supply deck)
     - 313, 48, 282: 643
     - 272, 49, 225: 546
   * - wave, tt, an hour later
     - 340, 56, 336: 732
     - 283, 52, 268: 603
   * - wave, ss_cold (sine record, block deck)
     - 308, 54
     - 276, 56
   * - wave, ff_hot (sine record, block deck)
     - 309, 51
     - 268, 33

A dc_linearity run now takes about 0.70 of its time before, a model_agree run about 0.71 at tt and ff_hot (its
fixed part, the netlist, the operating points and the unit currents, is about 40 of its 180 s) and about 0.9 at
ss_cold, and a wave run about 0.84 at tt and 0.84 to 0.92 at the others. Applied to the two-core run above, that is
about 2.5 to 3.2 CPU minutes a dc_linearity run, 2.7 to 3.3 a model_agree run at tt and ff_hot, 8.3 for wave at tt
and 5.6 to 6.0 at ss_cold and ff_hot. With the model fault's reruns cut from nine model runs to three, less the
three runs that the row sndr_nominal adds (Error-and-noise model, section Fault), the four changes save about 30
CPU minutes a sign-off, where the two-core bound needs about 40 from these records. Still open: dc_linearity over
2.5 minutes in its slower runs, model_agree over 2.5, and wave over 5 and 7; the staircase's Newton work at each
code change and the sine record's trapezoidal steps at trtol 7 are most of what remains, and neither moved here
without moving the figures. D now changes with the falling clock edge in every record (next section).

Two failures came up on the way. The wave bench's supply deck stopped at the first kit cell that the gated logic
added (sky130_fd_sc_hd__or4_1), since the wave command's cell list predated them; these runs used a scratch copy
with the list extended, and the list has since been brought up to the netlist. The model's planted fault no
longer applied to the netlist (The model's planted fault no longer applied).

Quiet test integration
----------------------

The gated clocks leave the drivers and the comparator without an edge through setup and integration, so a test
reading's clocks there carry only the clock pin's own edges. A profile of the readout at tt, mismatch sample 1
(``signoff sim signoff/mitcas.toml test_read --corner tt``, 2026-12-21, each accepted time point counted by the
clock it falls in from the readout's record) showed where its time points went:

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points a clock, quiet / de-integration
     - Readout iterations
     - Readout points
   * - before the gated clocks (CI run of 2026-12-20)
     - 46 to 50 in every phase
     - 83,953
     - 15,688
   * - gated clocks, clock and code through kit buffers
     - 28 to 30 / 56
     - 64,739
     - 13,504
   * - and the readout's steps up to 25 ns
     - the same
     - 60,096
     - 12,431
   * - the tester's pins through 50 ohm in place of kit buffers (scratch, a new sample)
     - 26 to 28 / 56
     - 48,312
     - 12,812

A quiet clock still takes about 28 points, set by the clock source's breakpoints: the step restarts at each
corner of the 1 ns edge and doubles from 0.05 ns up to the step limit. With the clock pin driven through a kit
buffer, Newton needed about 4.3 iterations a point, since the buffer's own devices switch through each edge;
through 50 ohm it needs about 2.9 (2 us of readout: 12,157 and 7,725 iterations for 2,827 and 2,708 points). The
comparator's reset and decision add about 28 points to every de-integration clock, over half of the readout's
points. The staircase's code changes now ride the clock's falling edge too, which took its iterations from
10,789 to 8,937 at tt.

The benches' tester therefore drives clock, code and test through 50 ohm with 1 ns edges, the logic's outputs
still reach the analog blocks through kit buffers, and every record launches its code bits with the clock's
falling edge. With the two-stage comparator the readout at 25 ns steps read the same counts as at 5 ns (tt,
sample 1: 58 and 66). The kit buffers held devices with mismatch ahead of the converter in each deck, so
removing them gives each seed a new mismatch sample of the converter.

.. list-table::
   :header-rows: 1

   * - Bench, tt, 2026-12-21
     - Iterations before
     - Iterations after
     - Figure after
   * - test_read, sample 1 (staircase and readout)
     - 10,789 and 64,739
     - 8,937 and 47,585
     - read error 0.0025 LSB
   * - settle
     - 8,380
     - 7,520
     - settle_ns 15.00
   * - ramp
     - not kept (19.1 minutes in the CI run of 2026-12-20)
     - 81,880 (890 s with seven other simulations on the eight cores)
     - max_err_lsb 0.0228


Two-core run with the gated clocks
----------------------------------

The CI run of 2026-12-21 (``taskset -c 0,1 bash .ci/run`` on a clean clone, nothing else running on the
machine) passed in 99.4 minutes of wall time and 189.6 CPU minutes, against 150 and about 275 on 2026-12-20. Each
bench's CPU minutes a run, from the decks' profiles:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - 2026-12-20
     - 2026-12-21
     - Target a run
   * - test_read
     - 6
     - 14.4 to 17.4
     - 7.8 to 9.5
     - 7
   * - dc_linearity
     - 13
     - 3.6 to 4.5
     - 1.9 to 2.6
     - 2.5
   * - model_agree
     - 6
     - 3.8 to 4.6
     - 2.9 to 4.7
     - 2.5
   * - wave
     - 3
     - 6.5 to 6.7; 9.9 at tt
     - 4.3 to 4.4; 7.4 at tt
     - 5; 7 at tt
   * - ramp
     - 1
     - 19.1
     - 12.6
     - 19
   * - model, with its fault's reruns
     - 9 and 9
     - 1.2 to 2.0
     - 1.1 to 1.8 (12 runs), 1.4 to 1.8 (3 reruns)
     - 2

Three attempts stand recorded above: the step control and records of 2026-12-20, the quiet test integration under
the gated clocks with the tester's pins through 50 ohm, and the long records' bit edges, the sine record's end and
the model fault aimed at sndr_nominal. Together they took the run from 150 to 99.4 minutes; the bound of 90 is
still 9.4 minutes, about 19 CPU minutes, away. The figures left over their targets are test_read's readout, whose
de-integration clocks take 56 time points each for the comparator's reset and decision and whose quiet clocks
take about 27 at the tester clock's four edge corners, and model_agree at ss_cold (4.6 and 4.7 minutes), where
the staircase rejects a point at every code that turns the 1-LSB unit off. Neither was changed here.

A fourth trial, after the run, on a scratch copy: the test reading's tester clock with 5 ns edges in place of
1 ns, each edge centred where the 1 ns edge had its middle (``signoff sim signoff/mitcas.toml test_read --corner
tt --samples 2``, 2026-12-21, beside other simulations). The quiet clocks took about 21 time points in place of
27, but the readout's points fell only from 11,485 to 11,053 (sample 1) and its iterations from 46,234 to 44,801
and from 49,999 to 47,981, while the staircase's rose from 9,825 to 10,410; the readings were 0.0132 and 0.0116
LSB against 0.0131 and 0.0114. A saving of about 3 % is within the machine's spread, so the edges stay at 1 ns.
