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

Not recorded yet. The run of 2026-12-20 (``make read-all READ_ALL_OUT=/tmp/readall/run1``, started 08:13 UTC)
was stopped after 7 minutes, after its staircases and before any count, to free the machine's cores for a CI
run. No unit was converted, so there is no reading, no
reading error and no worst error yet, against the test reading's 0.03 LSB or otherwise.

What did run:

- The staircases of the eight runs are byte-identical to each other and to that of CI's test_read at tt,
  sample 1 (the CI run of 2026-12-20), so the forced decks hold the same mismatch sample. Each took about
  240 s of ngspice time.
- Each run logged its forced pair (unit_large and unit_small name the first and the second unit).
- The table code read CI's test_read tt sample 1 folder, which converts units 5 and 14: counts 69 and 74,
  reading errors -0.0186 and 0.0003 LSB against the mean of those two counts only (not the 15).

DC errors of sample 1 at tt, from the same staircase:

.. list-table::
   :header-rows: 1

   * - Unit
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - DC error (LSB)
     - 0.047
     - -0.011
     - -0.027
     - 0.022
     - 0.058
     - -0.032
     - -0.018
     - -0.040
     - 0.011
     - 0.012
     - -0.007
     - -0.033
     - 0.034
     - -0.039
     - 0.022

A whole run costs about eight times test_read's tt run at trtol 1, which took 28 minutes on a busy machine in
CI: near 225 CPU minutes, and 30 minutes of wall time on eight free cores.

What it shows for R1
--------------------

Once recorded, the run shows whether each unit's reading follows its own DC error within the count's rounding
(1/64 LSB a count), with no unit-specific offset from how its current moves between GN and GT, and whether a
count depends on its place in the pair (unit 1). It covers one sample at one corner; test_read covers the
extreme pair of two samples at every corner. Until it is recorded, R1 stands on test_read alone.
