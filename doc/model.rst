Error-and-noise model
=====================

The model gives both outputs of MITCAS for any code sequence, into 500 ohm in parallel with 4 pF, from the figures
of short block runs at one corner and one mismatch sample. It stands in for the transistors in records too long
for them: the SNDR and SFDR of a 4096-sample coherent sine. model/dac.py holds its equations, model/blocks.py
reads the block runs, and scripts/model_bench.py writes and runs the decks for the two command benches, model and
model_agree.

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
the model checks. The output node integrates the sum of its units' currents, C dV/dt = i(t) - V / R, where C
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
     - two operating points of the analog top, code 255, IOUTP held by a bench source at each voltage
     - a 0 V source between the unit array's port and each switch (unit0 to unit19)
   * - d, tau and q, each output unit, output and direction
     - a transient of code 255, then 0 at 50 ns, then 255 at 150 ns, both outputs held at 0.25 V
     - a 0 V source between each output switch and its output; d and tau from the last rise through 50 % after
       the clock's rising edge and the next rise through 90 % (the gate edges' spike can cross 50 % first), q the
       charge that this delayed single-pole step leaves unexplained from the data's change to 80 ns after the edge
   * - C, all off and all on
     - the .noise run: IOUTP's gain from a test current, and one AC point at 20 MHz into IOUTN
     - |Z| = R / sqrt(1 + (2 pi f R C)^2) at 10 MHz; Im(1 / Z) / (2 pi f)
   * - output noise
     - .noise, every unit on, on the sparse solver (KLU breaks .noise)
     - onoise_total, 4.88 kHz to 10 MHz

The bench builds its analog top from cells/mitcas.spice each run, inserting the sense sources around every
unit_switch instance of mitcas_analog, so a change to the circuit reaches the model. Every block is simulated at
the run's corner and sample through the signoff header and netlist, with the drawn unit array as Magic extracts
it. The operating points step gmin, as every operating point of the whole analog path does here; the bench fails
if one falls back to a transient.

Agreement with the transistors
------------------------------

model_agree compares the model's INL with the transistors' at every code. signoff fixes a mismatch sample by the
simulator's seed, and ngspice draws each device's mismatch in the order that it expands the netlist, so the
model's figures and the record must come from one netlist in one session (design review, second round, case C2).
The bench's deck is the dc_linearity circuit (mitcas_core, CLK held high) with the same 256-code staircase held
60 ns a code into 500 ohm. After ``alterparam`` and ``reset`` on the same netlist, which keep the draw, the same
circuit holds each unit alone on IOUTP for 60 ns, with both outputs held at 0 V and then at 0.5 V by the bench's
sources, and every unit's current is the difference from the pattern with every unit off. The model takes these
units for both outputs. IOUTN's own differences are read on the current of the rest of the array, which still
moves by 0.01 to 0.04 LSB at the end of each 60 ns pattern at tt (the sum of both outputs rises after a switch and
decays over hundreds of nanoseconds; its cause was not traced), and taken alone they bowed the model's IOUTN
curve by 0.14 LSB (doc/failures/model_agree_ioutn.rst).

The figure inl_err_lsb is the largest difference between the model's and the record's INL over every code of
both outputs, each against its own endpoint line. The bench also prints one thermometer unit (code 16 less code 0)
and the 8-LSB unit (code 8 less code 0) from both parts, and fails if they differ by more than 0.02 LSB. Two
mismatch samples differ there by much more: the thermometer unit reads 0.13 LSB apart in samples 1 and 2 at every
corner.

Results
-------

The figures below are from ``signoff sim signoff/mitcas.toml model --corner tt,ss_cold,ff_hot --samples 3`` and
``signoff sim signoff/mitcas.toml model_agree --corner tt,ss_cold,ff_hot --samples 2`` on 2026-12-20 (the drawn
unit array extracted, capacitance only, and the other blocks as schematics). Each cell gives the range over the
samples. CPU minutes are ngspice's elapsed seconds from ``rusage all`` in each deck, with five to seven runs sharing
the machine's 8 cores. The block deck solves three operating points and the noise deck two, each of which steps
gmin, and the block deck takes 4,100 to 6,800 Newton iterations in all (ss_cold the most).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - sndr_db (at least 47)
     - 50.774 to 50.886
     - 50.624 to 50.814
     - 50.794 to 50.874
   * - sfdr_dbc (stretch, at least 60)
     - 67.223 to 67.374
     - 66.538 to 67.288
     - 67.235 to 67.380
   * - model_agree.inl_err_lsb (at most 0.1)
     - 0.0226, 0.0238
     - 0.0229, 0.0242
     - 0.0181, 0.0180
   * - model_agree.sample_check_lsb
     - 0.0014, 0.0014
     - 0.0014, 0.0014
     - 0.0012, 0.0012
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
     - 0.65, 0.83
     - 1.36, 0.68
     - 0.48, 1.04
   * - node capacitance, all off and all on (pF)
     - 4.38, 4.20
     - 4.39, 4.19
     - 4.38, 4.25
   * - output noise estimate (LSB rms)
     - 0.033
     - 0.034
     - 0.031
   * - CPU minutes, model (blocks and noise)
     - 1.46 to 1.73
     - 2.25 to 2.37
     - 1.24 to 1.53
   * - CPU minutes, model_agree (staircase and patterns)
     - 3.98, 4.03
     - 4.20, 4.32
     - 4.14, 4.30

Every run of both benches met its row. SNDR sits within 0.4 dB of the 50.98 dB that the same record gives
with ideal units and no glitch or noise. At tt, samples 1 and 2, the unit errors cost up to 0.07 dB, the glitches
under 0.02 dB and the noise about 0.08 dB. SFDR is set by the quantization's own spurs, since an ideal 8-bit
record of this tone reads 67.39 dBc. The noise estimate is three times the 0.01 LSB rms that the architecture
plan's SNDR budget allowed. The SNDR row still holds with 3.6 dB to spare. A scratch run of the bench's noise deck
at tt with ngspice's per-device summary (signoff's ngspice settings, 2026-12-20) put 49 % of the output noise
power in bias_gen's xmnm, 31 % in its xmnin and 9 % in xmp1ma and xmp1mb together, so the reference mirror's noise
reaches full scale with the chain's current gain. The 500 ohm load gives 2 %.

A unit's current step is not a single pole. Its switches' gate edges inject a spike of either sign, up to about
25 LSB for a few tenths of a nanosecond, and a unit that joins an output overshoots by about a tenth of its
current before it settles within about 3 ns (tt). The model keeps the spike and the overshoot as the charge q
released with the edge's time constant, so the charge is right and its shape a little too short, which a 1 MHz
tone does not see. The step runs with gear integration: with the trapezoidal rule the currents into the held
outputs rang from one time point to the next by about 10 LSB for tens of nanoseconds.

Both benches ran over the plan's CPU minutes on this loaded machine. The model bench took 2.25 to 2.37 minutes
at ss_cold against 2, and model_agree took 3.98 to 4.32 against 4, because its staircase is the dc_linearity
record (3.4 to 3.7 minutes here) and the held patterns add 0.54 to 0.68. Neither was run alone.

Fault
-----

tests/faults/binary_ports_swapped.patch crosses the 8-LSB and 4-LSB switches' unit array ports in
cells/mitcas.spice, so D3 steers 4 LSB and D2 steers 8 LSB. The row sndr must fail on it.

``signoff sim signoff/mitcas.toml model --corner tt,ss_cold,ff_hot --samples 3`` on a scratch copy of the tree
with the patch applied, on 2026-12-20, read sndr_db of 31.52 dB in every run (sfdr_dbc 40.49 to 40.52 dBc), so the
row fails at every corner. The nine runs took 1.09 to 2.16 CPU minutes each, 14.1 in all.
