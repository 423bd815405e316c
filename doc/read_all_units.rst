Reading every unit in test mode
===============================

Design-review case R1 made every move of a unit's current one latch edge. The test_read bench checks the fix on
the two units furthest apart; ``make read-all`` reads all 15 thermometer units of mismatch sample 1 at tt the way
the datasheet's tester procedure does (step 4) and sets each reading beside the unit's DC error. It runs outside
CI.

How it runs
-----------

scripts/read_all.py is a command bench in signoff/read_all/mitcas.toml, which includes signoff/mitcas.toml, so
the models, the cells and the extracted unit array are those of CI. It writes the test_read deck eight times with
a pair forced in place of the chosen one (the forced lines stand just before the deck logs its choice, so the
expected counts, the stop times and the leakage figure follow the pair), and runs the eight at once, one ngspice a
core (READ_ALL_JOBS, default 8), each in its own folder units_FIRST_SECOND. Each run repeats the DC staircase and
converts its two units in order.

.. list-table::
   :header-rows: 1

   * - Run
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - Units (D[3:0]), first then second
     - 1, 2
     - 3, 4
     - 5, 6
     - 7, 8
     - 9, 10
     - 11, 12
     - 13, 14
     - 15, 1

Unit 1 is converted first in run 1 and second in run 8, which shows whether a count depends on its place. The
runs hold one sample, so their staircases must agree within 0.001 LSB or the run fails. model/tester.py reads
each folder as test_read's post step does, and writes read_all.txt:

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - dc_error_lsb
     - the unit's current less the mean of the 15, over the staircase's LSB (its span over 240)
   * - count
     - the count read from SDO
   * - reading_lsb
     - (count less the mean count of the 15) / -64, the tester procedure's step 4
   * - read_error_lsb
     - reading less DC error; the worst is printed as worst_read_err_lsb

A count of 0 or 255, a cut frame or a failed run marks a unit failed; the others are read against the mean of
the counts read, and the target fails. signoff sim takes ``--samples`` 0 or 2 and more, so the target asks for
two samples, the command refuses sample 2 (MITCAS_READ_SAMPLES=1) and signoff reports that run as failed; the
target judges sample 1 from its log.

Results
-------

From ``make read-all READ_ALL_OUT=/tmp/readall/run2 READ_ALL_JOBS=4`` on 2026-12-20 (the tree of that day with
the comparator's preamplifier and trtol 7 in the test reading, and the unit array as first drawn; the record has
not been made again on the half-area array, the widened MP3 or the held VSB), mismatch sample 1 at tt. All 15 units were read;
sample 2 was refused by the command, as intended, and signoff reported that run as failed.

.. list-table::
   :header-rows: 1

   * - Unit
     - DC error (LSB)
     - Count
     - Reading (LSB)
     - Reading error (LSB)
   * - 1
     - 0.0465
     - 72
     - 0.0406
     - -0.0058
   * - 2
     - -0.0106
     - 75
     - -0.0063
     - 0.0044
   * - 3
     - -0.0270
     - 76
     - -0.0219
     - 0.0051
   * - 4
     - 0.0224
     - 73
     - 0.0250
     - 0.0026
   * - 5
     - 0.0576
     - 71
     - 0.0562
     - -0.0014
   * - 6
     - -0.0318
     - 77
     - -0.0375
     - -0.0057
   * - 7
     - -0.0174
     - 76
     - -0.0219
     - -0.0044
   * - 8
     - -0.0399
     - 77
     - -0.0375
     - 0.0024
   * - 9
     - 0.0118
     - 74
     - 0.0094
     - -0.0024
   * - 10
     - 0.0118
     - 74
     - 0.0094
     - -0.0024
   * - 11
     - -0.0072
     - 75
     - -0.0063
     - 0.0010
   * - 12
     - -0.0326
     - 77
     - -0.0375
     - -0.0049
   * - 13
     - 0.0335
     - 72
     - 0.0406
     - 0.0071
   * - 14
     - -0.0391
     - 77
     - -0.0375
     - 0.0016
   * - 15
     - 0.0221
     - 73
     - 0.0250
     - 0.0029

The worst reading error is 0.0071 LSB (unit 13), against the test reading's 0.03 LSB on a difference of two
units, and every reading lies within 0.0071 LSB of its unit's DC error. Unit 1 read count 72 both first (run 1)
and second (run 8). The eight runs' staircases agreed within 0.001 LSB. The run took 121.5 CPU minutes
(ngspice's own elapsed time), 37 minutes of wall time with four runs at once and other simulations sharing
the machine.

What it shows for R1
--------------------

Each unit's reading follows its own DC error within the count's rounding (1/64 LSB a count, 0.0156 LSB), with
no unit-specific offset from how its current moves between GN and GT, and unit 1's count does not depend on its
place in the pair. The run covers one sample at one corner; test_read covers the extreme pair of two samples at
every corner.
