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

From ``signoff sim signoff/crossed/mitcas.toml headroom fs_supply stability startup integ_range settle driver
power_up --corner ss_cold_3v6,ff_hot_2v4,ss_cold_low_rc,ff_hot_high_rc -j 4 --out build/crossed`` (the benches
of ``make crossed``) on 2026-12-20, with the half-area unit array extracted, MP3 at W 12 um per LSB and the held
VSB; every locked row's limit applied at each crossing. The headroom bench also ran its ten mismatch samples at
each crossing, since the headroom_fast row takes ten.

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
     - 176, 151, 233
     - 241, 210, 155
     - 177, 235, 148
     - 240, 106, 262
   * - Least stack margin over ten mismatch samples, mV
     - 100 (the project's headroom_fast row holds it at ff_hot)
     - 118.3
     - 126.8
     - 119.0
     - 76.8 (MP2; five samples under 100)
   * - Full-scale shift, AVDD 2.4 to 3.6 V, LSB
     - 0.25
     - 0.140
     - 0.096
     - 0.137
     - 0.104
   * - Full scale over reference against 255/8, %
     - 2
     - 0.030
     - 0.011
     - -0.021
     - 0.047
   * - Phase margin, ACAS, integrator, VSB, deg
     - 60
     - 77, 105, 90
     - 80, 81, 90
     - 77, 84, 92
     - 79, 99, 90
   * - Start-up, us
     - 20
     - 7.59
     - 9.35
     - 9.43
     - 6.63
   * - Integrator summing-node error, mV
     - 5 (the project's own)
     - 1.77
     - 3.24
     - 1.97
     - 2.59
   * - Settling, ns
     - 40
     - 14.15
     - 14.41
     - 14.80
     - 14.41
   * - Settling tail 60 ns after a full-scale rise, LSB
     - 0.1 (the project's own)
     - 0.049
     - 0.024
     - 0.069
     - 0.008
   * - Power-up, 1 us AVDD ramp: switch source, IOUTP (V), AVDD peak (mA)
     - 1.8, 1.8, 2.7
     - 1.27, 0.62, 1.40
     - 0.99, 0.61, 1.40
     - 1.27, 0.62, 1.42
     - 0.98, 0.59, 1.35
   * - Driver: DVDD - VSB, mV; rise of S on an edge, mV
     - ; 50 (the project's own)
     - 651; 26.6
     - 571; 20.5
     - 325; 26.2
     - 904; 25.1

At ff_hot_high_rc the mismatch samples leave MP2 76.8 to 133.6 mV beyond saturation. The tree before MP3 was
widened gave 71.5 to 129.1 mV in the same samples (``signoff sim signoff/crossed/mitcas.toml headroom --corner
ff_hot_high_rc --samples 10``, 2026-12-20), so the shortfall is the active cascode's loop offset on top of the
resistor corner, not a share moved from MP3. The offset resistor follows res_high_po, so at high resistors MP3r
is held far into saturation (MP3 keeps 262 mV) and MP2 takes what is left. An offset that tracks a Vdsat
replica rather than the resistor would give MP2 that room; it is not built, and the case stands on the pending
list. No locked corner crosses fast devices with high resistors.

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
