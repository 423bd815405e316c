Integrator summing node error above 5 mV
========================================

The integrator range bench (integ_range) showed TSUM 12.8 mV away from VCM at tt in the first cut. Two causes were found. First, a 1 ns current step into TSUM pulled VINT down through C_int before the amplifier responded. Second, a steady error of 4 to 5 mV remained while VINT ramped at 0.13 V/us.

The bench now starts the current under reset, as in the test sequence. The Miller capacitor went from 1.25 pF to 1 pF, the output stage from 15 uA to 20 uA, and the input pair to W = 30 um, L = 0.5 um. The open-loop amplifier then gave 60 dB and 9.2 MHz at tt, with a 3 pF load.

That version still missed the limit at tt (5.66 mV) and ff_hot (11.3 mV), and met it at ss_cold (4.34 mV). At ff_hot the loop gain was only 47 dB. Three further attempts followed. Loop gain and phase margin come from a scratch AC run by Tian's method with the probe between AMP and VINT, IRST closed and 2 pF on TSUM.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - tsum_dev_mv (tt, ss_cold, ff_hot)
     - Phase margin (tt, ss_cold, ff_hot)
   * - 1
     - tail 20 uA, input pair W = 40 um, L = 1 um, loads L = 2 um, output stage 15 uA, Miller capacitor 0.65 pF
     - 3.58, 2.13, 6.44
     - 18, 23, 22 degrees
   * - 2
     - as 1, output stage 20 uA, Miller capacitor 1.8 pF with 6 kohm
     - 4.41, 3.15, 7.20
     - 60, 72, 54 degrees
   * - 3 (kept)
     - as 2, loads W = 16 um
     - 4.39, 2.98, 5.80
     - 74, 84, 62 degrees

Attempt 2 showed the cause of the low gain at ff_hot. The narrow loads held d1 at 0.71 V while the pair's common source sat at 0.90 V, so the input pair had 0.19 V across it, at the edge of triode, and its output conductance set the first stage's gain near 10. The wider loads of attempt 3 lower d1 to 0.58 V and raise the loop gain at ff_hot to 69 dB (UGF 10.4 MHz).

At ff_hot the mean error during the ramp was then 2.6 mV and the static offset 0.3 mV. The peak came from the comparator's kickback on each clock, about 3 mV on top of the mean, worst just after IRST opens. The integrator draws 53 uA at tt with its 10 uA IBT input, against about 50 uA for the whole test path.

A fourth change, in the comparator and not in the integrator, closed the row: a resistively loaded preamplifier now sits between VINT and VCM and the StrongARM pair, so the latch's kickback lands on the preamplifier's outputs (comparator_kickback.rst). ``signoff sim signoff/mitcas.toml integ_range --corner tt,ss_cold,ff_hot`` on 2026-12-20 read tsum_dev_mv 2.10, 1.89 and 2.63, and the crossed corners 1.77 to 3.24 (doc/crossed_corners.rst). The integrator itself is as attempt 3 left it.
