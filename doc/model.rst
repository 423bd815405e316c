Error-and-noise model
=====================

The model gives both outputs of MITCAS for any code sequence, into 500 ohm in parallel with 4 pF, from the figures
of short block runs at one corner and one mismatch sample. It stands in for the transistors in records too long
for them: the SNDR and SFDR of a 4096-sample coherent sine. model/dac.py holds its equations, model/blocks.py
reads the block runs, and scripts/model_bench.py writes and runs the decks for the two command benches, model and
model_agree. The wave bench (scripts/wave_bench.py) also runs the model's block deck and compares the model's
prediction of its sine record with the transistor record.

Equations
---------

Output unit u (15 thermometer units of 16 LSB, then the binary units of 8, 4, 2 and 1 LSB) carries I_u(V) into
the output that it is steered to, V being that output's voltage. I_u is the straight line through the unit's
currents with the output held at V_a = 0 V and V_b = 0.5 V, so its slope g_u is the unit's output conductance.
An output loaded by R = 500 ohm, with the set S of units steered to it, settles at

.. code-block:: text

   V = R (L(V) + sum over S of I_u(V))  =  R (A - G V_a) / (1 - R G)

   A = L(V_a) + sum over S of I_u(V_a),    G = L' + sum over S of g_u

where L is the current that the output carries with no unit steered to it. IOUTP takes the units whose bit is 1
and IOUTN the others.

At the clock edge that passes a new word, a unit that joins or leaves an output moves its current there after a
delay d, with a time constant tau and an extra charge q, each taken for its own unit, output and direction:

.. code-block:: text

   i_u(t) = I_before + (I_after - I_before) (1 - exp(-(t - d) / tau)) + (q / tau) exp(-(t - d) / tau),   t > d

Each transition must end within its clock (tau at most a tenth of the 50 ns period, d at most half of it), which
the model checks.

Every edge also leaves a slow tail common to all units: the drivers draw their switches' gate charge from VSB,
which droops and recovers over several clocks (design review, third round, case E7). An edge that moves m LSB of
units between the outputs, counted as the sum of the moving units' weights since a switch's gate charge grows with
its weight, raises the current of every unit, on either output, by the share

.. code-block:: text

   s(t) = a m (exp(-t / T_slow) - exp(-t / T_rise)),   t from the edge

and the shares of successive edges add. The model carries the tail from one clock to the next, through the
whole record. The output node integrates the sum of its units' currents, C dV/dt = i(t) - V / R, where C
moves linearly with the share of full scale steered to the output, from the node's all-off to its all-on
capacitance. The model evaluates each current as its exact mean over 32 intervals a clock and integrates the node
exactly over each interval.

Noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the
noise of the clocked circuit is taken from a .noise run at code 255 with the clock held: IOUTP's output noise
integrated over the first Nyquist zone (from one bin of the record, 4.88 kHz, to 10 MHz). The model adds it to
each output at every code as white Gaussian noise with the simulator's seed. Code 255 puts every unit's
noise and the bias chain's on IOUTP, so the estimate is taken where the most noise reaches one output.

The record is a full-scale coherent sine of 211 cycles in 4096 samples at 20 MS/s (1.030 MHz). SNDR and SFDR
are read from the whole record of each output, 32 points a clock, with no window, over the first Nyquist zone
(bins 1 to 2048; model.measure.coherent_spectrum). The benches print the worse output's figures. An ideal 8-bit
converter reads 51.0 dB by this measure rather than the 49.9 dB of its samples, because the hold's sinc response
takes about 1.1 dB of the quantization noise out of the first zone.

Block figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Run (bench model)
     - How it is read
   * - I_u at 0 V and 0.5 V, every unit and the master
     - two operating points of the analog top, code 255, IOUTP held by a bench source at each voltage (the
       same two in model_agree)
     - a 0 V source between the unit array's port and each switch (unit0 to unit19)
   * - d, tau and q, each output unit, output and direction
     - a transient of code 255, then 0 at 50 ns, then 255 at 150 ns, both outputs held at 0.25 V
     - a 0 V source between each output switch and its output; with the tail taken out, d and tau from the last
       rise through 50 % after the clock's rising edge and the next rise through 90 % (the gate edges' spike
       can cross 50 % first), q the charge that this delayed single-pole step leaves unexplained from the data's
       change to 80 ns after the edge
   * - a, T_slow and T_rise
     - the same transient: each edge moves every unit, 255 LSB
     - the sum of both outputs' currents as a share above its level before the first edge, from 10 ns after
       each edge on: the time constants from a grid (T_slow 20 ns to 5 us), a by least squares weighted by
       time; the bench prints the fit's rms residual
   * - C, all off and all on
     - the .noise run: IOUTP's gain from a test current, and one AC point at 20 MHz into IOUTN
     - |Z| = R / sqrt(1 + (2 pi f R C)^2) at 10 MHz; Im(1 / Z) / (2 pi f)
   * - output noise
     - .noise, every unit on, on the sparse solver (KLU breaks .noise)
     - onoise_total, 4.88 kHz to 10 MHz

The unit currents come from one extractor for both benches, model and model_agree (design review, third round,
case E3): the control lines of unit_points in scripts/model_bench.py hold IOUTN at 0 V and IOUTP at each voltage
with every unit steered to IOUTP, and model.blocks.unit_outputs reads each unit's current on its own sense source.
The sense reaches the whole unit, so the model's leakage is zero. The bench builds its analog top from
cells/mitcas.spice each run, inserting the sense sources around every unit_switch instance of mitcas_analog, so a
change to the circuit reaches the model. Every block is simulated at the run's corner and sample through the
signoff header and netlist, with the drawn unit array as Magic extracts it. The operating points step gmin, as every operating point of the whole analog path does here; the bench fails
if one falls back to a transient.

Agreement with the transistors
------------------------------

model_agree compares the model's INL with the transistors' at every code. signoff fixes a mismatch sample by the
simulator's seed, and ngspice draws each device's mismatch in the order that it expands the netlist, so the
model's figures and the record must come from one netlist in one session (design review, second round, case C2).
The bench's deck is the dc_linearity circuit (CLK held high) built on the sensed copy of the analog top, with the
same 256-code staircase held 60 ns a code into 500 ohm. After ``alterparam`` and ``reset`` on the same netlist,
which keep the draw, every unit bit is held high and the same circuit solves the model bench's two operating
points, so model_agree judges the very model that gives SNDR and SFDR.

The figure inl_err_lsb is the largest difference between the model's and the record's INL over every code of
both outputs, each against its own endpoint line. The bench also prints one thermometer unit (code 16 less code 0)
and the 8-LSB unit (code 8 less code 0) from both parts, and fails if they differ by more than 0.02 LSB. Two
mismatch samples differ there by much more: the thermometer unit reads 0.13 LSB apart in samples 1 and 2 at every
corner.

The wave bench compares the model with a dynamic record. After its sine record (codes 0 and 255, then 64 samples
of a sine, through the whole circuit with its logic), it runs the model's block deck at the same corner and
predicts the same record: IOUTP starts settled at the warm-up code, each model clock starts at the middle of the
source clock's rising edge that passes its code to the latches, and each sample is the mean over the record's
own sample window (10 ns to 1 ns before the next output edge). The node's capacitance is taken as the 4 pF load,
since the windows open 18 R C after each edge. wave_model_err_lsb is the largest difference between the two
records' sample errors, each against the line through its own samples of codes 0 and 255, as INL is taken; this
removes a common gain and offset, and the bench prints the largest difference before removing them
(wave_model_absolute_err_lsb) and the figure of the model without its tail (wave_model_untailed_err_lsb). The
project's wave_model row holds it to the specification's model agreement bound, 0.1 LSB. The wave bench runs on
nominal devices; with mismatch on, the block deck would draw another sample than the wave deck, so the bench
fails.

Results
-------

The figures below are from ``signoff sim signoff/mitcas.toml model --corner tt --samples 3 -j 2``, ``signoff sim
signoff/mitcas.toml model_agree --corner tt --samples 2 -j 2``, the same two at ``--corner ss_cold,ff_hot`` and
``MITCAS_WAVE_SUPPLY=0 signoff sim signoff/mitcas.toml wave --corner tt,ss_cold,ff_hot -j 2``, all on 2026-12-20
(the drawn unit array extracted, capacitance only, and the other blocks as schematics). Each cell gives the range
over the samples. CPU minutes are ngspice's elapsed seconds from ``rusage all`` in each deck, with two to four
runs sharing the machine's 8 cores. The block deck solves three operating points and the noise deck two, each of
which steps gmin.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - sndr_db (at least 47)
     - 50.774 to 50.879
     - 50.635 to 50.811
     - 50.796 to 50.874
   * - sfdr_dbc (stretch, at least 60)
     - 67.221 to 67.372
     - 66.743 to 67.286
     - 67.234 to 67.378
   * - model_agree.inl_err_lsb (at most 0.1)
     - 0.0243, 0.0257
     - 0.0247, 0.0262
     - 0.0194, 0.0196
   * - model_agree.sample_check_lsb
     - 0.0018, 0.0019
     - 0.0019, 0.0019
     - 0.0016, 0.0015
   * - wave.wave_model_err_lsb (at most 0.1, nominal devices)
     - 0.0119
     - 0.0229
     - 0.0204
   * - the same without the tail
     - 0.1034
     - 0.0894
     - 0.0844
   * - model INL, bench model's own sample (LSB)
     - 0.072 to 0.147
     - 0.080 to 0.166
     - 0.065 to 0.129
   * - output unit errors (LSB)
     - -0.071 to 0.072
     - -0.081 to 0.083
     - -0.063 to 0.063
   * - full-scale output resistance (Mohm)
     - 25,700 to 26,800
     - 10,600 to 11,200
     - 17,400 to 18,200
   * - worst delay, IOUTP and IOUTN (ns)
     - 0.82, 0.77
     - 1.48, 1.37
     - 0.64, 0.64
   * - worst time constant, IOUTP and IOUTN (ns)
     - 0.077, 0.078
     - 0.155, 0.108
     - 0.070, 0.074
   * - worst glitch, IOUTP and IOUTN (LSB ns)
     - 0.72, 0.86
     - 1.36, 0.67
     - 0.58, 1.03
   * - tail at full scale after a full-scale edge, peak (LSB)
     - 0.130 to 0.143
     - 0.111 to 0.132
     - 0.121 to 0.130
   * - tail T_slow and T_rise (ns)
     - 106 to 111, 8.1 to 9.1
     - 117, 9.4 to 11.9
     - 101 to 106, 8.6 to 8.8
   * - tail fit rms residual (LSB)
     - 0.0092 to 0.0094
     - 0.0114 to 0.0115
     - 0.0074 to 0.0076
   * - node capacitance, all off and all on (pF)
     - 4.38, 4.20
     - 4.39, 4.19
     - 4.38, 4.25
   * - output noise estimate (LSB rms)
     - 0.033
     - 0.034
     - 0.031
   * - CPU minutes, model (blocks and noise)
     - 1.27 to 1.75
     - 1.58 to 1.80
     - 0.91 to 1.29
   * - CPU minutes, model_agree (staircase and unit currents)
     - 4.54, 4.61
     - 4.62, 3.89
     - 4.12, 3.67
   * - CPU minutes, the wave bench's block deck
     - 1.00
     - 1.17
     - 0.91

Every run met its row. Against the runs of the same day before the changes of the third review (model at tt,
three samples; model_agree at tt, two samples), sndr_db went from 50.774 to 50.886 to 50.774 to 50.879, sfdr_dbc
from 67.223 to 67.374 to 67.221 to 67.372, and inl_err_lsb from 0.0226 and 0.0238 to 0.0243 and 0.0257, now on the
model that gives SNDR. model_agree's unit currents cost 0.14 to 0.61 CPU minutes a run against 0.63 to 0.68 for the
held patterns that they replace; the model bench's cost did not change.

SNDR sits within 0.35 dB of the 50.98 dB that the same record gives with ideal units and no glitch or noise. SFDR
is set by the quantization's own spurs, since an ideal 8-bit record of this tone reads 67.39 dBc. The noise
estimate is three times the 0.01 LSB rms that the architecture plan's SNDR budget allowed. A scratch run of the
bench's noise deck at tt with ngspice's per-device summary (signoff's ngspice settings, 2026-12-20) put 49 % of
the output noise power in bias_gen's xmnm, 31 % in its xmnin and 9 % in xmp1ma and xmp1mb together, so the
reference mirror's noise reaches full scale with the chain's current gain. The 500 ohm load gives 2 %.

The tail is what the sine record's sample errors mostly are: the model without it misses the transistor record
by 0.084 to 0.103 LSB, with it by 0.012 to 0.023 LSB, worst at the sine's fifth and sixth samples, soon after
the record's full-scale edges. It costs the model's SNDR under 0.01 dB at tt. The fit leaves an rms residual near
0.01 LSB: in the held step the response to the first edge rises faster than the fitted shape and the response to
the second more slowly, which one shape for both does not follow.

A unit's current step is not a single pole. Its switches' gate edges inject a spike of either sign, up to about
25 LSB for a few tenths of a nanosecond, and a unit that joins an output overshoots by about a tenth of its
current before it settles within about 3 ns (tt). The model keeps the spike and the overshoot as the charge q
released with the edge's time constant, so the charge is right and its shape a little too short, which a 1 MHz
tone does not see. The step runs with gear integration: with the trapezoidal rule the currents into the held
outputs rang from one time point to the next by about 10 LSB for tens of nanoseconds.

model_agree ran over the plan's 4 CPU minutes in four of its six runs (3.67 to 4.62), because its staircase is
the dc_linearity record (3.50 to 4.34 minutes here). The wave bench's block deck adds 0.9 to 1.2 CPU minutes to each
wave run.

Fault
-----

tests/faults/binary_ports_swapped.patch crosses the 8-LSB and 4-LSB switches' unit array ports in
cells/mitcas.spice, so D3 steers 4 LSB and D2 steers 8 LSB. The project's row sndr_nominal must fail on it: it
reads the model's SNDR with every device nominal, one run at each corner, and holds it to the specification's
47 dB, so the fault reruns three model runs where the sndr row's samples take nine.

``signoff sim signoff/mitcas.toml model --corner tt,ss_cold,ff_hot --samples 3`` on a scratch copy of the tree
with the patch applied, on 2026-12-20, read sndr_db of 31.52 dB in every run (sfdr_dbc 40.49 to 40.52 dBc), so the
sndr row failed at every corner. The nine runs took 1.09 to 2.16 CPU minutes each, 14.1 in all. With the tail in the
model, ``signoff sim signoff/mitcas.toml model --corner tt --samples 2 -j 1`` on a scratch copy with the patch
applied, the same day, read 31.520 and 31.523 dB (sfdr_dbc 40.491 and 40.519 dBc); the other corners were not
rerun.

Since the unit drivers take the gated clock DCLK, the patch's context names it. ``signoff sim
signoff/mitcas.toml model --corner tt,ss_cold,ff_hot --samples 0 -j 1`` on 2026-12-21 read sndr_nominal's
sndr_db as below, and ``signoff sim signoff/mitcas.toml model --corner tt --samples 0 -j 1`` on a scratch copy with
the patch applied read 31.523 dB (sfdr_dbc 40.507 dBc), so the row fails.

.. list-table::
   :header-rows: 1

   * - Nominal devices
     - tt
     - ss_cold
     - ff_hot
   * - sndr_db (at least 47)
     - 50.914
     - 50.894
     - 50.906
   * - sfdr_dbc
     - 67.212
     - 67.207
     - 67.217
   * - CPU minutes (blocks and noise)
     - 1.59
     - 1.88
     - 1.20
   * - with the patch applied: sndr_db
     - 31.523
     -
     -
