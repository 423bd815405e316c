MITCAS datasheet
================

MITCAS is an 8-bit, 20 MS/s current-steering DAC for a general-purpose microcontroller on SKY130. It has
complementary 1 mA full-scale current outputs, needs no trim, and reads the error of each thermometer unit in a
built-in dual-slope test mode that a production tester takes as a serial count.

The array holds 15 thermometer units of 16 LSB, binary units of 8, 4, 2 and 1 LSB, and a master unit of 16 LSB.
Each unit is a pfet_g5v0d10v5 source (MP1) and first cascode (MP2) biased from AVDD, a second cascode (MP3) and
three pfet_01v8 switches to IOUTP, IOUTN and the test sum. An amplifier with a replica unit drives the common gate
of every MP3 so that MP3 stays just in saturation at any AVDD. MP2 and MP3 each sit in an n-well tied to their own
source, so their impact-ionization current stays in the unit's path and full scale holds over the supply range.
Every switch driver retimes its bit in a latch and drives the switches between ground and VSB, a replica of the
on switch's source voltage, with outputs that cross low. The logic clocks the drivers' latches and the test
comparator through kit clock gates: the latches on every clock in normal operation, and the comparator only while
a test conversion counts.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - AVDD
     - supply
     - 2.4 to 3.6 V
     - array, bias and active cascode
   * - DVDD
     - supply
     - 1.8 V (1.6 to 1.95 V)
     - logic, switch drivers, VSB bias and test path
   * - VSS
     - ground
     - 0
     - the one ground
   * - IREF
     - in
     - 31.25 uA
     - reference current, sunk by a diode-connected NMOS
   * - D[7:0]
     - in
     - DVDD
     - code, sampled on the rising edge of CLK; in test mode D[3:0] names the unit (1 to 15)
   * - CLK
     - in
     - DVDD
     - 20 MHz clock
   * - TEST
     - in
     - DVDD
     - high runs test conversions; low returns to normal operation
   * - IOUTP, IOUTN
     - out
     - 0 to 0.5 V
     - complementary outputs, IOUTP = code / 256 x 1 mA, each into 500 ohm || 4 pF
   * - SDO
     - out
     - DVDD
     - serial count: a start bit, then count[7:0] most significant bit first; drives 5 pF

Normal operation
----------------

A code on D[7:0] is sampled on a rising edge of CLK and reaches the outputs at the next rising edge, one clock of
latency. IOUTP carries code / 256 of the 1 mA full scale and IOUTN the rest, so code 255 gives 0.996 mA. Full
scale is 32 times the current into IREF less one LSB; it tracks that reference over temperature and moves by less
than 0.25 LSB as AVDD sweeps from 2.4 to 3.6 V.

Supply order and ramp
---------------------

AVDD, DVDD and IREF may come up in any order, and AVDD may rise from 0 to 3.6 V in as little as 1 us. While
AVDD is still low, a diode-connected device in the bias generator carries the reference current, so IREF stays
near its working level and no sink is overdriven when the bias chain starts. With DVDD and the reference
present first and a 1 us AVDD ramp to 3.6 V at code 255, the switch sources peak at 1.29 V (ss_cold) and 0.99 V
(ff_hot), IOUTP at 0.72 V and 0.63 V, and the AVDD current at 1.62 mA and 1.45 mA, from ``signoff sim
signoff/mitcas.toml power_up --corner ss_cold,ff_hot`` on 2026-12-20. The power_up rows hold these in CI.

Switch drive
------------

Each unit's driver retimes its bit in a latch on DVDD and drives the switch gates through inverters whose supply
is VSB, so the gates swing between ground and VSB. These inverters are the level shift. VSB lies below DVDD at
every corner, so an input at DVDD holds the inverter's p device off with DVDD - VSB of reverse gate drive, and an
input at ground turns it on with VSB of drive. The inverter's n device is 2.4 times as wide as its p device, so
a falling gate turns its switch on before the rising gate turns the other off, and the two gates of a unit cross
low, at 0.021 of VSB at ss_cold, the highest crossing. The switch source S then moves only by the rising gate's
feedthrough. The project's switch_node_rise row holds that rise to 50 mV at every corner, since a moment with
both switches off raises it by about 100 mV.

.. list-table::
   :header-rows: 1

   * - Figure (driver bench, one unit toggling)
     - tt
     - ss_cold
     - ff_hot
   * - VSB
     - 1.191 V
     - 1.275 V
     - 1.046 V
   * - Reverse gate drive of the off p device, DVDD - VSB
     - 609 mV
     - 325 mV
     - 904 mV
   * - DCLK edge to the slowest gate at 90 % of VSB
     - 1.29 ns
     - 1.84 ns
     - 1.23 ns
   * - Gate crossing, share of VSB (worst edge)
     - 0.006
     - 0.021
     - 0.006
   * - Rise of S above its level before the edge
     - 22.5 mV
     - 25.2 mV
     - 19.0 mV
   * - Charge from VSB, one switch-on and one switch-off
     - 130 fC
     - 141 fC
     - 117 fC
   * - Hold margin of the latch, word launched on the falling edge, DCLK through a kit clock gate
     - 640 ps
     - 973 ps
     - 523 ps

The charge drawn from VSB for a pair of edges, gate charge and crowbar current together, is at most 141 fC, so a
unit toggling every clock at 20 MHz draws at most 1.4 uA from VSB. VSB sits 22 mV (ss_cold) to 82 mV (ff_hot)
above the on switch's source, so an off switch's gate is at or slightly above its source.

On a full-scale step the 19 data units switch together and draw about 1.1 pC from VSB within a nanosecond. VSB
is held by 20 pF of MIM capacitance and about 40 pF of MOS capacitance beneath it, and its loop crosses unity
near 1.7 MHz, so VSB drops by up to 19 mV and recovers with a time constant near 95 ns. IOUTP moves against
VSB by about 10 mV per volt (ss_cold), so it carries a small tail after the step, well inside the settling band.

.. list-table::
   :header-rows: 1

   * - Figure (settle bench, full-scale rise)
     - tt
     - ss_cold
     - ff_hot
   * - VSB droop at the edge
     - 15.3 mV
     - 19.0 mV
     - 14.7 mV
   * - IOUTP above its final value, 60 ns after the edge
     - 0.041 LSB
     - 0.062 LSB
     - 0.030 LSB
   * - IOUTP above its final value, 200 ns after the edge
     - 0.0076 LSB
     - 0.0117 LSB
     - 0.0063 LSB

The driver figures (one unit's driver and switches as schematics, DCLK through a kit dlclkp_4) and the settle
figures (the whole circuit with the array extracted) are from the driver and settle runs of the CI run of
2026-12-21.

Test mode and the tester's procedure
------------------------------------

With TEST high the logic repeats conversions of the unit that D[3:0] names when each conversion starts. A
conversion integrates the selected unit's current against 17/16 of the master's for 64 clocks, then
de-integrates with the 1-LSB unit while a counter runs, so

.. math::

   \mathrm{count} = 64 \, (17/16 \, I_{master} - I_{unit}) / I_{LSB} + 2

The formula holds up to the test mirror's ratio error and the offsets of the pedestal, the comparator and charge
injection, which shift every count of a part alike (the mirror alone by up to about 22 counts, from its 3-sigma
ratio error of 1.97 % in the 40-sample mismatch run at tt recorded on 2026-12-19 in the failure note Test mirror
turn-off tail). Only differences of counts measure units: a difference of two units' counts divided by 64 is their
current difference in LSB, free of those errors. A conversion takes 90 clocks plus its count (about 8 us at 20
MHz). The tester:

1. holds TEST low for at least 4 clocks, then raises it with D[3:0] set to the first unit;
2. samples SDO on rising edges of CLK; the line idles low, and a 1 after a 0 is a start bit followed by the
   eight bits of the count, most significant first;
3. changes D[3:0] during a conversion to name the next unit, which the next conversion takes;
4. takes each unit's error as (its count less the mean count of the 15 units) / -64 in LSB, so a unit with more
   current reads a smaller count;
5. lowers TEST to return to normal operation; the logic first clears every unit bit, then the test selects,
   and passes normal codes from the third clock.

A count of 255 is clipped and must be rejected. The integrator is held in range up to a count of 118 (the
integrator_range row), the count of a unit 0.5 LSB below the master with the mirror's 3-sigma error.

One conversion, with the unit bits latched one clock after the logic launches them (d is the count's
de-integration clocks; IRST high closes the integrator's reset):

.. code-block:: text

   clock        0  1  2       16                    80                80+d          89+d
   phase        | setup       | integrate 64        | de-integrate d  | shift 9     | setup
   IRST         ‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________________________________________________|‾‾‾‾‾‾‾
   TSEL unit    ___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|____________________
   unit, master ______|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________________________________
   1-LSB unit   ____________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________________
   SDO          ______________________________________________________|S|7|6|5|4|3|2|1|0|___

VINT rises from VCM through the integration and falls back to it during de-integration, where the comparator
stops the count. Every move of the selected unit's current is one latch edge: its test select rises and falls
while its bit is 0. In test mode the drivers' latches are clocked only on the clocks where a unit bit moves, and
the comparator from two clocks before de-integration to its end, so nothing in the converter switches during
the 64 clocks of integration. The comparator amplifies VINT less VCM about 16 to 20 times in two stages ahead
of its latch, so each decision follows VINT to well under a quarter count (1.7 mV).

Pass and fail
~~~~~~~~~~~~~

A unit fails the screen if its count is 0 or above 118. The part passes if the running sum of the 15 unit errors
(step 4), taken in code order, stays within 0.6 LSB of zero at every thermometer step: that sum is the thermometer
part of the INL at codes 16, 32, ..., 240. The remaining 0.15 LSB of the 0.75 LSB limit holds the binary units,
which the test path does not read, and the readings' own error.

The reading of a difference of two units is held within 0.03 LSB of their DC difference (the test_read row),
shared as follows:

.. list-table::
   :header-rows: 1

   * - Share
     - LSB
   * - Difference of two counts, one count each (1/64 LSB a count)
     - 0.016
   * - Scale: the 1-LSB unit against the mean LSB, 5 % of a 0.2 LSB difference
     - 0.010
   * - Unit-dependent charge at the phase edges (one latch edge a move)
     - 0.002
   * - Margin
     - 0.002

Serial output
-------------

SDO is driven from DVDD by sdo_driver, two inverters whose output stage (n 10 um, p 32 um) takes the rated load
outside the logic block, so the logic's own output sees only the driver's input. Each bit is launched on the
falling edge of CLK and the tester samples it on the next rising edge, half a clock later. SDO moves only in the
shift phase, after the count is latched. The flow's constraint gives the logic 10 ns of the half clock for the
tester's setup and 5 ns for the driver, which the sdo_delay row holds.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Rated load
     - 5 pF
     -
     -
   * - Driver delay, input to 90 % (sdo_delay, at most 5 ns)
     - 2.11 ns
     - 3.14 ns
     - 2.16 ns
   * - Edge, 10 to 90 %, rising and falling
     - 1.78, 1.75 ns
     - 2.72, 1.98 ns
     - 1.53, 1.83 ns
   * - Peak DVDD current of an edge
     - 5.9 mA
     - 3.3 mA
     - 7.4 mA

The figures come from ``signoff sim signoff/mitcas.toml sdo_driver --corner tt,ss_cold,ff_hot`` on 2026-12-20,
with the logic's last buffer (sky130_fd_sc_hd__buf_2) driving the driver's input.

Leakage into the test sum
-------------------------

A unit steered to IOUTN holds its test switch off with a gate-source voltage of only VSB less the switch
source, 22 to 82 mV (ss_cold to ff_hot), so the 14 unselected units' test switches leak into TSUM during a
conversion. At ff_hot they leak 3.35 nA, nearly all of it through their drain junctions (each channel carries
about 0.2 pA), and at tt about 11 pA. The leakage adds to the selected unit's current during integration and to the
1-LSB unit's current during de-integration. The part common to the two conversions of a pair cancels in the
difference of their counts. What remains is a scale error of 0.086 % on that difference at ff_hot
(under 1e-4 LSB on a difference of 0.1 LSB) and the difference between the two selected units' own switch
leakage, since each of them is off during the other's conversion, which is under 1 pA. The figure is the
bench's ``tsum_leak_pa``, averaged over the first integration.

Unit sizing
-----------

The unit sources are sized for INL from the kit's threshold mismatch constant of pfet_g5v0d10v5, taken as one
device's, and gm/Id from a DC run of one sub-device, with a yield factor C of 3.2. ``python3
scripts/size_units.py`` on 2026-12-20 printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Matching constant, one device
     - 12.00 mV um
   * - gm/Id and overdrive at 15.625 uA
     - 4.173 /V, 0.452 V
   * - Least gate area for 0.75 LSB INL
     - 26.29 um² per LSB
   * - Drawn gate area
     - 46.27 um² per LSB (sub-device W 28.92 um, L 6.40 um)
   * - Random share of the INL at that area, 3.2 sigma
     - 0.565 LSB
   * - 16-LSB unit from the mean of 15, one sigma
     - 0.0284 LSB
   * - Worst of 15 units in 10 samples, 1 % risk (the unit_match bound)
     - 0.113 LSB

With the gradient residue (0.10 LSB) and the output impedance (0.05 LSB) of the INL budget, and a source drop
that the layout's report puts under 0.001 LSB, the random share leaves 0.03 LSB of the 0.75 LSB row. The
mismatch runs read 0.071 to 0.164 LSB of INL over ten samples.

Dynamic performance
-------------------

SNDR and SFDR come from the error-and-noise model (doc/model.rst), not from a transistor record: a 4096-sample
coherent sine of 1.030 MHz at 20 MS/s is too long for the whole circuit in ngspice. The model takes each unit's
current and output conductance, each switching unit's delay, time constant and glitch charge, the slow tail
that VSB's recovery leaves after every edge (section Switch drive), the output node's capacitance and the output
noise from short block runs at the same corner and mismatch sample, and reads both outputs over the first Nyquist
zone. The wave bench checks the model against a transistor record: from its own block runs it predicts the
whole circuit's 64-sample sine record, and the project's wave_model row holds the worst sample's difference to
0.1 LSB at every corner. By this measure an ideal 8-bit converter reads 51.0 dB, since the output's
hold takes about 1.1 dB of the quantization noise out of the first zone.

The noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the
model adds the output noise of a .noise run at code 255 with the clock held, integrated from 4.88 kHz to 10 MHz,
at every code. It is 0.031 to 0.034 LSB rms and costs under 0.1 dB of SNDR.

Results
-------

Every figure below is from the ``signoff run`` of signoff/mitcas.toml and signoff/unit_array.toml that .ci/run
made on a clean clone on 2026-12-21, restricted to two cores (SIGNOFF PASS for both). "Extracted array" means the
drawn half-area unit array as
Magic extracts it (capacitance only) with every other block as its schematic with estimated wire loads;
"schematic" marks a bench of blocks without the array (the integrator and comparator, the unit driver). The model rows come from the
error-and-noise model fed by block runs at the same corner and sample (doc/model.rst). The logic rows come from
Icarus and from the kit's OpenROAD flow, whose setup and hold slack are the worst of its own slow and fast
Liberty corners (doc/flow.rst). The worst column names the corner or the mismatch sample.

.. list-table::
   :header-rows: 1

   * - Parameter (row)
     - Limit
     - Worst figure (where)
     - Source
   * - INL, DC, 256 codes, both outputs (inl)
     - 0.75 LSB
     - 0.030 LSB (ff_hot); 0.023 tt, 0.018 ss_cold
     - extracted array
   * - INL, ten mismatch samples at tt (inl_mismatch)
     - 0.75 LSB
     - 0.166 LSB (sample 10)
     - extracted array
   * - DNL, DC (dnl)
     - 0.5 LSB
     - 0.037 LSB (ff_hot)
     - extracted array
   * - DNL, ten mismatch samples at tt (dnl_mismatch)
     - 0.5 LSB
     - 0.130 LSB (sample 6)
     - extracted array
   * - Full-scale shift, AVDD 2.4 to 3.6 V (fs_vs_avdd)
     - 0.25 LSB
     - 0.140 LSB (ss_cold)
     - extracted array
   * - Stack margin beyond saturation, AVDD 2.4 V (headroom)
     - at least 100 mV
     - 151.3 mV (ss_cold)
     - extracted array
   * - Settling to 0.5 LSB, every step of both outputs (settling)
     - 40 ns
     - 15.99 ns (ss_cold)
     - extracted array
   * - Supply current, AVDD plus DVDD, 20 MS/s sine (supply_current)
     - 2.7 mA
     - 1.426 mA (tt)
     - extracted array, kit-cell logic
   * - Whole circuit, 256-code ramp at 20 MS/s (function_ramp)
     - 1 LSB
     - 0.023 LSB (tt)
     - extracted array
   * - Whole circuit, sine at 20 MS/s (function_wave)
     - 1 LSB
     - 0.076 LSB (ss_cold)
     - extracted array
   * - Test reading against the DC difference, two samples (test_read)
     - 0.03 LSB
     - 0.0131 LSB (tt sample 1)
     - extracted array
   * - Active-cascode loop phase margin (acas_stability)
     - at least 60 deg
     - 76.5 deg (ss_cold)
     - extracted array
   * - Integrator loop phase margin (integrator_stability)
     - at least 60 deg
     - 80.9 deg (ff_hot)
     - extracted array
   * - VSB loop phase margin (vsb_stability)
     - at least 60 deg
     - 89.6 deg (ff_hot)
     - extracted array
   * - Start-up after a 10 us supply ramp (startup)
     - 20 us
     - 9.52 us (ss_cold)
     - extracted array
   * - SNDR, 1.030 MHz at 20 MS/s, three samples (sndr)
     - at least 47 dB
     - 50.68 dB (ss_cold sample 3)
     - model
   * - SFDR, same tone, three samples (sfdr, stretch)
     - at least 60 dBc
     - 66.57 dBc (ss_cold sample 2)
     - model
   * - Model INL against transistor INL, two samples (model_agreement)
     - 0.1 LSB
     - 0.012 LSB (ss_cold sample 2)
     - model and extracted array
   * - Logic bench failures (logic_bench), checks (logic_bench_checks)
     - 0; at least 256
     - 0 in 41,962 checks
     - RTL and synthesised netlist
   * - Reset test unknown bits (logic_reset), bits checked (logic_reset_checks)
     - 0; at least 16
     - 0 of 37,520
     - RTL and synthesised netlist
   * - Setup slack, slow corner, 5 % derate (logic_setup)
     - at least 0 ns
     - 2.624 ns
     - routed logic
   * - Hold slack, fast corner, 5 % derate (logic_hold)
     - at least 0 ns
     - 0.127 ns
     - routed logic
   * - Routing, antenna, max-slew, max-capacitance and max-fanout violations (logic_routed)
     - 0
     - 0
     - routed logic

Rows of the project's own, in the same run:

.. list-table::
   :header-rows: 1

   * - Parameter (row)
     - Limit
     - Worst figure (where)
     - Source
   * - Full scale over reference against 255/8 (fs_ratio)
     - 2 %
     - 0.049 % (ff_hot)
     - extracted array
   * - Stack margin, AVDD 2.4 V, fast, 125 C, low resistors, ten samples (headroom_fast)
     - at least 100 mV
     - 126.8 mV (ff_hot sample 3)
     - extracted array
   * - Integrator summing node at the top count (integrator_range)
     - 5 mV
     - 2.90 mV (ff_hot)
     - schematic
   * - Power-up, 1 us AVDD ramp: switch sources, IOUTP, AVDD current (power_up rows)
     - 1.8 V, 1.8 V, 2.7 mA
     - 1.27 V, 0.62 V, 1.40 mA (ss_cold)
     - extracted array
   * - Retiming hold margin, clock through a kit clock gate (retiming_hold)
     - at least 300 ps
     - 523 ps (ff_hot)
     - schematic
   * - Switch source rise on an edge (switch_node_rise)
     - 50 mV
     - 25.2 mV (ss_cold)
     - schematic
   * - SDO driver delay into 5 pF (sdo_delay)
     - 5 ns
     - 3.14 ns (ss_cold)
     - schematic
   * - IOUTP's tail 60 ns after a full-scale rise (settle_tail)
     - 0.1 LSB
     - 0.062 LSB (ss_cold)
     - extracted array
   * - TSUM's swing through settle's warm-up (test_path_settled)
     - 1 mV
     - 0.0062 mV (ff_hot)
     - extracted array
   * - SNDR of the model with nominal devices (sndr_nominal)
     - at least 47 dB
     - 50.89 dB (ss_cold)
     - model
   * - Model's prediction of the sine record against the transistors (wave_model)
     - 0.1 LSB
     - 0.015 LSB (tt)
     - model and extracted array
   * - Unit current match of the drawn array, ten samples (unit_match)
     - 0.113 LSB
     - 0.079 LSB (sample 5)
     - extracted array
   * - Drawn area of the unit array, from LVS (area)
     - 55,000 um²
     - 52,054 um²
     - layout
   * - INL from the drawn MP1 gates under 1 %/mm gradients (gradient_inl)
     - 0.10 LSB
     - 0.0033 LSB
     - layout
   * - Worst unit centroid's distance from the array's centre (centroid_offset)
     - 1 um
     - 0.0000 um
     - layout

Corners: tt is typical, 3.3 V, 27 C; ss_cold is slow, 2.4 V, -40 C, DVDD 1.6 V; ff_hot is fast, 3.6 V, 125 C,
DVDD 1.95 V. Settling is read where the output last crosses the band's edge, between simulation points. Supply
current is the mean over one cycle of a full-scale 8-sample sine (2.5 MHz) with the logic as kit-cell
transistors.

.. image:: plots/linearity_tt_samples.png
   :alt: INL and DNL of IOUTP, tt, ten mismatch samples, from the CI run of 2026-12-21

.. image:: plots/wave_tt.png
   :alt: IOUTP through codes 0 and 255 and 64 samples of a sine, tt, from the CI run of 2026-12-21

.. image:: plots/spectrum_tt_sample_3.png
   :alt: the model's IOUTP spectrum, tt, mismatch sample 3

The plots are from the same CI run (the spectrum from model at tt, sample 3, SNDR 50.82 dB); the layout is in
doc/layout.rst. scripts/plot_datasheet.py writes every
plot from the run folders named.
