Crossed corners
===============

The locked corners pair slow devices with low supply and cold, and fast devices with high supply and heat. The
specification's ranges also allow the crossings below, which ``make crossed`` runs outside CI through
signoff/crossed/mitcas.toml (the project's configuration with four more corners), on each block's shortest
bench: headroom (unit stack and active cascode), fs_supply (bias chain), stability (the three loops), startup,
integ_range (integrator and comparator), settle (drivers and switches, whole circuit), driver (VSB inverters)
and power_up.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - AVDD
     - DVDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold_3v6
     - ss
     - 3.6 V
     - 1.95 V
     - -40 C
     - high
   * - ff_hot_2v4
     - ff
     - 2.4 V
     - 1.6 V
     - 125 C
     - low
   * - ss_cold_low_rc
     - ss
     - 2.4 V
     - 1.6 V
     - -40 C
     - low
   * - ff_hot_high_rc
     - ff
     - 3.6 V
     - 1.95 V
     - 125 C
     - high

Results
-------

From ``make crossed`` (``signoff sim signoff/crossed/mitcas.toml ... -j 3 --out build/crossed``) on 2026-12-20,
with the drawn unit array extracted; every locked row's limit applied at each crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_3v6
     - ff_hot_2v4
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - Stack margin at AVDD 2.4 V (MP1, MP2, MP3), mV
     - 100
     - 178, 151, 199
     - 243, 209, 106
     - 179, 234, 114
     - 241, 105, 213
   * - Full-scale shift, AVDD 2.4 to 3.6 V, LSB
     - 0.25
     - 0.140
     - 0.096
     - 0.137
     - 0.104
   * - Full scale over reference against 255/8, %
     - 2
     - 0.028
     - 0.008
     - -0.023
     - 0.044
   * - Phase margin, ACAS, integrator, VSB, deg
     - 60
     - 74, 105, 90
     - 78, 81, 90
     - 76, 84, 92
     - 77, 99, 90
   * - Start-up, us
     - 20
     - 10.02
     - 10.01
     - 10.01
     - 10.02
   * - Integrator summing-node error, mV
     - 5 (the project's own)
     - 1.77
     - 3.24
     - 1.97
     - 2.59
   * - Settling, ns
     - 40
     - 14.17
     - 14.17
     - 14.92
     - 14.07
   * - Power-up, 1 us AVDD ramp: switch source, IOUTP (V), AVDD peak (mA)
     - 1.8, 1.8, 2.7
     - 1.29, 0.72, 1.62
     - 0.98, 0.58, 1.36
     - 1.29, 0.74, 1.67
     - 0.98, 0.55, 1.29
   * - Driver: DVDD - VSB, mV
     -
     - 654
     - 570
     - 328
     - 904

What failed and was mended
--------------------------

Two cases failed on the first run of the crossings, before the fixes below were in the circuit.

At ff_hot_2v4, MP3 kept only 94 mV beyond saturation at AVDD 2.4 V. The active cascode's offset is 2 uA through a
res_high_po resistor, so it follows the resistor's corner: over the resistor corners at ff, 125 C, 2.4 V, it moved
MP3's margin between 94 and 198 mV and MP2's, which shares the same stack, the other way. The resistor grew from
160 to 166 um, which centres the spread: MP3 keeps 106 mV at low resistors and MP2 105 mV at high ones. The
project's headroom_fast row holds the 2.4 V point at ff_hot in CI. An offset that does not follow the resistor's
corner would widen that margin; it is not built.

At ss_cold_3v6, the startup bench (both supplies ramped together in 10 us, the reference present from the start)
drove a switch source to 1.68 V and the AVDD current to 2.74 mA, and a 10 us AVDD ramp after DVDD gave 1.22 V on
IOUTP: the reference input floated while AVDD was low (doc/failures/power_up_surge.rst). bias_gen now carries the
reference meanwhile, and the power_up rows hold the case at ss_cold and ff_hot.

The integrator's summing-node error missed at ff_hot_high_rc (5.67 mV) as it did at ff_hot. The comparator's
kickback was its cause, and a preamplifier ahead of the comparator's latch mended it
(doc/failures/comparator_kickback.rst). The row above is from ``signoff sim signoff/crossed/mitcas.toml
integ_range --corner ss_cold_3v6,ff_hot_2v4,ss_cold_low_rc,ff_hot_high_rc`` on 2026-12-20, after that change;
the other rows were not rerun, since their figures come from the AVDD side and the outputs, where the
comparator, on DVDD and in the test path, takes no part. At ss_cold_low_rc the top count took VINT to 1.258 V, 8 mV above the plan's
DVDD - 0.35 V, with the summing node still within 1.97 mV. Nothing else missed a locked row's limit.
