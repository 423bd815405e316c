Design review
=============

The plan was reviewed by reading and hand calculation before design work (cases R), once more on the
specification and the plan (cases S), and again when the active second cascode changed during design (cases A,
from a reviewer who read only the specification and the changed plan). Cases C come from a review of the
plan's parts not yet built, and cases D from the review of the first circuit and from the crossed corners. Each
case below held. The table gives the failing case, its severity, the fix, and the test or run that covers it.
Cases E and L, from the review of the finished design, follow in a table of their own.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The selected unit returned from the test sum in two clock steps, so for one clock its current split
       between GN and GT with the reset switch open; the split follows switch mismatch and costs 0.008 to
       0.012 LSB on a difference of two units.
     - The unit driver steers its latched bit to OP, or to OT while the static TSEL is high, and the
       sequencer changes TSEL only while the unit's bit is 0. Every move of a unit's current is one latch edge.
     - test_read at every corner, both samples; ``make read-all`` converts all 15 units of sample 1 at tt
       (doc/read_all_units.rst): every reading within 0.0071 LSB of its unit's DC error, run of 2026-12-20
   * - R2
     - medium
     - With 16 pF the integrator clips above about count 82 at DVDD 1.6 V, so counts read short with no flag.
     - VINT at most DVDD - 0.35 V at the top count; C_int sized for it (see S4).
     - integ_range at every corner (the project's integrator_range row); test_read prints peak VINT
   * - R3
     - medium
     - A pfet_01v8 input pair cannot take the 0.4 V common mode at DVDD 1.6 V, ss, -40 C.
     - pfet_01v8_lvt input pairs in the integrator and the comparator.
     - stability at ss_cold (integrator loop); test_read and integ_range at ss_cold
   * - R4
     - medium
     - 2,400 V of gm ro times Early voltage on each path adds to 0.276 LSB against 0.25 LSB, and the FCAS
       sink cannot be cascoded at ss_cold.
     - 3,100 V on the MASTER path, 6,200 V for MP2 with MP1; only the MASTER sink is cascoded.
     - fs_supply at every corner, printing the bias chain's and one unit's shift beside the total
   * - R5
     - high
     - Headroom held at every corner fails at ff_hot full scale, where the on switch leaves saturation.
     - The headroom row stands at 2.4 V, slow, -40 C; at ff_hot the INL row covers the switch.
     - headroom at ss_cold; dc_linearity and wave at ff_hot
   * - R6
     - high
     - A probe cannot be placed inside a cell, and device probes stop resolving once the array is extracted.
     - Break ports (ACAS and ACASR, AMP and VINT, VSB and VSBS) tied only at the top; headroom read from
       node voltages against reference devices in the testbench.
     - stability and headroom under ``signoff run``
   * - R7
     - medium
     - DC linearity as a slow transient staircase puts the whole run near 340 CPU minutes.
     - Each code held 60 ns in a transient with the latches transparent, gear integration and the step free
       to grow through each code's edges (a DC sweep steps gmin at every point, dc_sweep_gmin.rst).
     - dc_linearity; CPU minutes of each bench in the README
   * - R8
     - medium
     - Extraction is capacitance only, so no simulation sees the AVDD source drop in the array.
     - A met5 plane over the array feeds every MP1 through alike via stacks; the layout script reports each
       unit's source-path resistance and the worst drop difference (worst 0.0041 mV between 16-LSB units,
       0.0003 LSB, against 0.3 mV).
     - the report of `make layout` (layout/unit_array.py) on 2026-12-20, in doc/layout.rst; no simulation
       sees the drop
   * - S1
     - medium
     - A bias-mirror error or a temperature drift of full scale passes every row, since each judges a
       ratio or a run's own end points.
     - fs_supply prints full-scale current over the reference current against 255/8 at every corner.
     - fs_supply (the project's fs_ratio row, within 2 %)
   * - S2
     - medium
     - Start-up judged against its own final value passes an output that settles in a wrong state.
     - The startup bench holds a reference copy solved at full supply and fails a run whose output does not
       reach that copy's full scale.
     - startup at every corner
   * - S3
     - medium
     - TEST falling during a conversion clears TSEL while the selected unit's bit is 1, so the current
       leaves OT through gating that is not retimed.
     - Leaving test mode clears the data bits first, lets one latching edge pass, then clears TSEL, and only
       then passes normal codes.
     - logic_bench, which ends a conversion in the first clock and in each phase and checks the order at
       the latch edges, and its planted fault (tsels cleared with the unit bits)
   * - S4
     - medium
     - 22 pF leaves no room for the mirror's ratio error: a unit 0.5 LSB below the master with the mirror
       2 % high and C_int 10 % low needs 1.57 V at DVDD 1.6 V.
     - C_int sized for the top count with the mirror's 3-sigma ratio error, at minimum capacitance and DVDD.
     - integ_range at every corner
   * - C1
     - high
     - test_read's two conversions are about 306 clocks of the whole circuit. At the 150 time points a clock and
       8 ms an iteration seen on the first circuit, one run costs 12 to 18 CPU minutes however the deck is
       written, and six runs take up to 110 of the 240 minutes.
     - The staircase holds each code 2 clocks, the readout stops at the rise of IRST after the second frame, and
       both transients run at ngspice's trtol of 7, which the comparator's preamplifier made safe: with it the
       counts at ff_hot agree within one count between trtol 1 and 7. A run takes about 94,000 iterations
       against 167,000 (doc/failures/bench_cost.rst).
     - the README's cost table, from the CI run's folders
   * - C2
     - high
     - signoff fixes a mismatch sample by the simulator's seed, and ngspice draws each device's mismatch in the
       order that it expands the netlist, so a model fed from another netlist than the transistor record is
       compared with another sample: two samples differ in INL by over 0.1 LSB at some code in most pairs.
     - model_agree takes the record and the model's unit currents from one netlist in one ngspice session,
       ``alterparam`` and ``reset`` between them, each unit's current from code differences with both outputs
       held by the bench's sources. It prints one thermometer unit and the 8-LSB unit from both parts and fails
       if they differ by over 0.02 LSB; they differed by 0.0012 to 0.0014 LSB in every run of 2026-12-20.
     - model_agree at every corner, both samples (the model_agreement row)
   * - C3
     - medium
     - Each unit's latch closes on the falling edge that also launches the next word. With a word launched at
       that edge through one kit buffer the margin was -91 ps at tt and -7 ps at ff_hot, and the CI run with the
       drawn array read one sine sample at ss_cold half a clock early (25.9 LSB).
     - Two long-channel inverters ahead of each latch hold the word back: 658 ps of margin at tt, 1,224 ps at
       ss_cold, 701 ps at ff_hot. The flow's constraints hold the kit-cell logic's outputs to the latches with
       the clock skew and the hold-back stated, so its hold check covers the race.
     - driver at every corner (the project's retiming_hold row, at least 300 ps); wave at every corner;
       logic_hold in the flow, at its fast corner
   * - C5
     - medium
     - With DVDD and IREF up first, a 2 us AVDD ramp at ff, 125 C drove IOUTP to 2.05 V and the switch sources
       to 2.12 V; no row looked at device voltages during power-up. The cause was the reference input, which
       had no path until AVDD started the bias chain, so IREF floated up and overdrove every sink it feeds.
     - A diode-connected device carries the reference while the input cascode is off. A 1 us ramp to 3.6 V now
       peaks at 1.29 V on the switch sources and 0.72 V on IOUTP.
     - power_up at ss_cold and ff_hot (the project's power_up_switch, power_up_output and power_up_current rows)
   * - D1
     - low
     - The driver has no level shifter between its DVDD logic and the switch gates on VSB.
     - None needed: the VSB inverters are the level shift, since VSB lies below DVDD at every corner. Their
       p devices are held off by 325 mV or more of reverse gate drive. The gates crossed at half of VSB at
       ss_cold until case E6 lowered the crossing to 0.11 of VSB.
     - driver at every corner (figures in the datasheet, section Switch drive)
   * - D2
     - low
     - The drawn array holds no p-tap and has no ground port, so its extraction leaves the substrate under it
       as a node of its own (untied_substrate, about 7.6 pF, mostly to AVDD) that no bench ties to VSS.
     - None in the block at first, since it holds no NMOS and the kit's rules ask for no p-tap there. Case L4
       later gave the array a p-tap ring on a VSS port.
     - LVS and extraction of unit_array in its own configuration and in the models configuration
   * - D3
     - medium
     - At fast devices, 125 C and AVDD 2.4 V with low resistors, MP3 kept 94 mV beyond saturation, since the
       active cascode's offset follows the res_high_po corner.
     - The offset resistor grew from 160 to 166 um, centring the spread between MP3's margin at low resistors and
       MP2's at high ones (106 and 105 mV).
     - headroom at ff_hot (the project's headroom_fast row); ``make crossed`` (doc/crossed_corners.rst)
   * - A1
     - high
     - The first cut held MP2 at a fixed Vds (MP2's impact-ionization current, with its well on AVDD, moved
       full scale by 4.17 LSB at ss_cold), so MP3 took the AVDD swing with 1.4 to 1.8 V of Vds at 3.6 V: just in
       saturation only at 2.4 V, against the specification's words for the active second cascode.
     - The loop again holds the replica MP3 at Vdsat plus about 0.2 V, MP2 takes the swing, and every MP2 sits
       in an n-well tied to its own source, so its impact-ionization current circulates inside the device.
     - headroom at ss_cold, printing every margin at 2.4 and 3.6 V; fs_supply at every corner
   * - A2
     - high
     - With FCAS near 0.2 V the stack left MP3 40 to 70 mV beyond saturation at 2.4 V, ss, -40 C, and ACAS near
       0.1 V put the non-cascoded output sink at the edge of triode.
     - MP1's Vds set near 0.5 V by the FCAS replica, so FCAS sits near 0.54 V and ACAS at 0.25 V or more.
     - headroom at ss_cold, printing FCAS, MP1's drain, MP3's source and ACAS; stability at every corner

Review of the finished design
-----------------------------

The finished design was read with its records: the circuits and their benches, the drawn array and its
extraction, and the model, logic, measurement code and CI. Every locked row held. The cases are where a figure
claimed more than it showed, where a margin was thinner than stated, and what the drawn array lacked.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - high
     - settle judged IOUTP alone from the second code, so the first 0 to 255 rise (14.69 ns at ss_cold against
       the 14.48 reported) and IOUTN went unjudged, and a record whose output never moved read 0.0 ns.
     - The deck saves IOUTN too, and every code change of both outputs from the warm-up code on is judged; the
       worse is the figure. A step that moves more than 10 % away from its code change, or an output already
       inside its band at the edge, fails the run.
     - settle at every corner; tests/test_dynamic.py with unequal rise and fall time constants on either
       output in both orders, a flat record and a small step
   * - E3
     - medium
     - model_agreement judged the model built from held patterns with real leakage, while sndr and sfdr came
       from the model built from operating points of a sensed copy, so the model that gave SNDR was compared
       with nothing.
     - One extractor of unit currents serves both benches: two operating points of the sensed copy with every
       unit on IOUTP at 0 V and 0.5 V. model_agree runs its staircase on that same netlist in one session, so
       both parts still see one mismatch draw (case C2).
     - model_agree at every corner, both samples
   * - E4
     - medium
     - headroom_fast was judged on nominal devices. With mismatch at ff_hot and AVDD 2.4 V, MP3's least margin
       fell to 84 to 87 mV in some samples, common to every unit: the active cascode's loop offset.
     - MP3 and the amplifier's replica MP3r are twice as wide (W 12 um per LSB), so the same offset costs less
       margin. MP3 keeps 126.3 to 173.5 mV and MP2 183.2 to 229.8 mV over ten samples.
     - the project's headroom_fast row at ff_hot over ten mismatch samples
   * - E6
     - low
     - At ss_cold the VSB inverters crossed at half of VSB, so both switches of a toggling unit were off for a
       moment and S rose 99 mV; three statements said that S never floats.
     - The output inverters' p devices are narrowed to W 1.65 um against the n devices' 4 um, so a falling gate
       turns its switch on before the other turns off: the crossing is 0.11 of VSB at ss_cold and S rises 22 to
       26 mV. The statements are corrected.
     - driver at every corner, with the project's switch_node_rise row (at most 50 mV)
   * - E2
     - medium
     - logic_routed counted routing and antenna errors only, while the routed logic kept a max-slew
       violation on SDO's buf_16 into the rated 5 pF at the slow corner (7.36 against 7.32 ns). No kit cell
       drives 5 pF within its own slew limit there.
     - The flow's max-slew, max-capacitance and max-fanout counts are part of the logic_routed figure. SDO now
       drives sdo_driver, two inverters in the analog top sized for the pin (n 10 um, p 32 um), so the logic
       sees only its input; the constraint gives the driver 5 ns of the tester's half clock, which the
       project's sdo_delay row holds (3.14 ns at ss_cold).
     - logic_routed (0 violations of every kind in ``python3 scripts/flow.py``, 2026-12-20); sdo_delay at every
       corner; tests/test_flow.py
   * - E7
     - medium
     - After a full-scale rise at ss_cold IOUTP carried a +0.1 LSB tail for about six clocks, following VSB,
       which the 20 drivers' edge charge pulled down 49 mV; the model had no memory between clocks, and no row
       compared its dynamic output with a transistor record.
     - vsb_bias holds VSB with 40 pF of MOS capacitance and four times the loop current, so VSB droops 16 to
       19 mV and the tail at 60 ns is 0.03 to 0.05 LSB. The model carries what is left as a slow term of every
       edge, fitted from its own step run, and the wave bench predicts its sine record from the model's block
       runs and compares it with the transistor record sample by sample.
     - settle at every corner (the project's settle_tail row, within 0.1 LSB, with the VSB droop printed);
       the project's wave_model row at every corner (at most 0.1 LSB); vsb_stability
   * - E8
     - low
     - The sizing script applied a relation written for a pair's matching constant to the kit's constant of
       one device, so the random share it printed (0.40 LSB) was too small by the square root of 2.
     - The script takes the constant as one device's throughout and prints the share of the drawn area:
       0.565 LSB at C = 3.2, with 26.29 um² per LSB the least area for the whole 0.75 LSB.
     - ``python3 scripts/size_units.py`` on 2026-12-20, printed in the datasheet, section Unit sizing
   * - E9
     - low
     - operating_currents took the last 20 numbers of a line whatever its length, fractional codes passed
       through rint, and agree_figures had no known-answer test.
     - A row of the operating points must hold exactly 21 numbers, codes must be whole, and agree_figures is
       tested with a known unit error placed in the record or in the model.
     - pytest (tests/test_model_bench.py, tests/test_measure.py, cases in tests/cases/)
   * - L1
     - high
     - The drawn array was 110,900 um², 52 full-size dummy places taking 37 % and MP2's own wells 19 %.
     - A 16 by 5 core of places with one dummy finger at each row's end and none across the centre, and one
       MP2 a unit in one well on the unit's joined d1 (20 wells), which keeps case A1's fix: 52,054 um².
     - the project's area row on signoff's unit_array.area_um2 (at most 55,000 um²); the layout script's
       printout of what each part costs
   * - L2
     - high
     - Extraction is capacitance only and unit_match is a DC point, so no check saw the common centroid: a
       misplaced sub-device passed everything.
     - scripts/array_geometry.py reads the GDS back, traces each MP1 gate to the C port its MP2 drives, and
       gives each unit's centroid and the INL over 256 codes under a linear gradient of 1 %/mm and a quadratic
       one of that slope at the edge, along x, y and both diagonals.
     - the project's gradient_inl row (0.0033 LSB, at most 0.10) and centroid_offset row (0.0000 um, at most
       1 um) in signoff/unit_array.toml; tests/test_array_geometry.py
   * - L3
     - medium
     - The layout fault left a track floating, which any LVS catches, so it did not exercise the geometry.
     - tests/faults/sub_devices_swapped.patch exchanges the places of a sub-device of C0 and one of C1, each
       with its own track; DRC and LVS pass it. A swap of two places moves a unit's gradient error by at most
       0.0074 LSB, so gradient_inl passes it too, and the centroid row is what refuses it.
     - the array's fault, caught by centroid_offset (31.5 um)
   * - L4
     - medium
     - The array had no p-tap, so its extraction left the substrate on 1 mohm to ground and no bench saw the
       MP2 wells' capacitance to a substrate that moves.
     - A p-tap ring on a new VSS port, tied to ground in every instance and bench; case D2 is closed by it.
     - DRC, LVS and extraction of unit_array (substrate is VSS)
   * - L5
     - low
     - The C nets differed by 28 % (164 to 210 fF for 16-LSB units), half of it coupling between C tracks at a
       1.2 um pitch.
     - With MP2 out of the places, each C net runs only from its MP2 to the channel and is drawn alike: 20.4 fF
       for every 16-LSB unit. The long buses are now d1, the cascoded node, 199 to 233 fF, which no budget
       reads; every bus runs the full width.
     - the C and d1 net capacitances that ``make layout`` prints from the extraction

Review of the half-area array and the next stage
------------------------------------------------

The half-area array and the third round's repairs were read with fresh mismatch samples and a two-core CI run
(cases F and K2), and the plan's next stage (the reading on any sample, gated clocks and cost) by a reviewer
with only the specification and the plan (cases P from the third round's reading of it, Q from the fourth's).
The gated clocks, the comparator and the integrator's reset state as built were then read once more by a
reviewer with only the specification and the changed plan (cases G). Cases F2, F3, F5, F6 and Q4 belong to the
switch bias under activity and the array's checks, which come next.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - Fresh samples at ff_hot read the difference of two units' counts short or long by more than the two
       counts' quantisation allows: 0.0347 and 0.0424 LSB in the review's samples, 0.0287 LSB (1.84 counts) in
       one of six of seeds 1 to 3 here. The analog record was accurate to 0.2 count; the comparator's
       threshold moved by 6 mV or more between two conversions of one die.
     - The comparator's single preamplifier stage gave a gain of 3.5 to 4, not the 14 its comment claimed, so
       the latch decided on a few millivolts, where its regeneration and its last decision, not VINT, set the
       result. A second stage, alike, gives 16 to 20 in all; a slow ramp through VCM now changes the decision
       once at every corner where it chattered over 2 to 9 mV (doc/failures/comparator_resolution.rst).
     - test_read at every corner, both samples (0.0131 LSB at worst in the CI run of 2026-12-21); ``make
       read-samples`` on 2026-12-21: eight samples of seed 7 at ff_hot and ss_cold, no miss, the worst 0.0159 LSB,
       each reading with its counts in the README
   * - F4
     - low
     - Every whole-circuit record started with IRST low at the operating point, so the reset closed onto a
       charged capacitor at the first clock and TSUM swung through the first steps of settle.
     - irst is held inverted in its flop, so the all-zero state that the event-driven logic starts in has the
       reset closed, and the operating point is the settled test path.
     - the project's test_path_settled row: TSUM within 1 mV through settle's warm-up at every corner (2.6, 2.0
       and 6.2 uV at tt, ss_cold and ff_hot in the CI run of 2026-12-21)
   * - Q2
     - medium
     - A comparator clock started one clock ahead of de-integration leaves the first count test reading a
       decision held since the previous conversion, VINT below VCM, so every count after the first is zero.
     - CCLK's gate enable rises at integration clock 62, so the first test reads a decision taken in this
       conversion; the logic bench models CMP changing only on CCLK's falling edge.
     - logic_bench (0 failures); the planted fault tests/faults/cclk_enable_late.patch (enable at clock 63)
       fails it with 6,061 failures on the RTL view; test_read at every corner
   * - P3
     - medium
     - With DCLK from a clock gate, the logic's tree delay appears on both sides of the retiming race and
       cancels, and the gate's delay adds to the closing side: about 0 plus or minus 50 ps at ff_hot before the
       driver's hold-back.
     - The SDC declares DCLK and CCLK as generated clocks and states the latches' hold as a minimum output
       delay on every data and select output against clk at the DCLK gate's output (OpenSTA gave the
       propagated generated clock the slow corner's latency at every corner); the flow holds every output to
       it (doc/flow.rst).
     - retiming_hold at every corner with the clock through a kit dlclkp_4: 640, 973 and 523 ps at tt,
       ss_cold and ff_hot; logic_hold in the flow (0.127 ns, 0 violations of every kind), both in the CI run
       of 2026-12-21
   * - K1, K2, P4, Q1
     - high
     - The sign-off did not fit CI on a machine of two cores: 150 minutes and about 275 CPU minutes in the
       last such run, against 120, and the named levers gave about 70 of the 110 CPU minutes needed.
     - The test integration is quiet (DCLK only on unit moves, CCLK only around de-integration), the benches'
       tester drives clock, code and test through 50 ohm instead of kit buffers and launches code bits with the
       clock's falling edge, the long records' bit edges and tolerances were reworked, and the model's fault
       reruns three runs instead of nine on a row of its own.
     - the two-core CI run of 2026-12-21 (README, simulation cost): 99.4 minutes and 189.6 CPU minutes against
       150 and about 275, still over the 90-minute bound, so bench_cost stays on the pending list with its
       figures
   * - G1
     - not a fault
     - The reviewer held that the comparator's first stage sits in triode at ff_hot, so its gain leaves no
       margin over the latch's 25 mV band.
     - The cell's operating point at ff_hot puts the pair at 0.32 V source to drain against a Vdsat of 0.09 V;
       the gain of 16 to 20 is measured, and the slow ramp resolves every 0.7 mV step at every corner.
     - the comparator's DC gain and the slow-ramp record (doc/failures/comparator_resolution.rst)
   * - G2
     - medium
     - The unit and the master flow while IRST is closed, so C_int holds the net current times the reset
       switch's resistance when IRST opens: the integration starts 0.65 count early at ff_hot, a scale error of
       1 % on the difference of two units.
     - The reset switch is 4 um wide in place of 2, which halves it; 8 um moved TSUM 5.4 mV on opening, past
       the integrator_range row.
     - integrator_range (2.32, 1.88 and 2.90 mV) and integrator_stability (80.9 degrees or more) at every
       corner, 2026-12-21; test_read at every corner
   * - G3
     - medium
     - The reading's budget assumes a 0.2 LSB difference. A sample whose extreme units differ by 0.32 LSB, with
       the 1-LSB unit 5 % off the mean LSB, spends 0.016 on scale, and with the counts' 0.016 the sum passes
       0.03.
     - None in the circuit: the test sequence's 64 clocks and one-LSB pedestal are the specification's. The
       eight-sample record measures the reading where the sum is largest.
     - ``make read-samples`` (README); test_read's fixed samples
   * - G4
     - not a fault
     - Leaving test mode in integration or de-integration clears the tsels with the bits, so a unit moves
       through its select outside a latch edge.
     - The logic clears the bits first, with a DCLK edge, and the tsels one clock later (case S3); on entry
       the first word clears the bits before any tsel rises.
     - logic_bench, which leaves test mode in 18 places across every phase
   * - G5
     - not a fault
     - The reviewer read the hold constraint as referenced to the rising edge and the skew's sign as wrong.
     - The minimum output delay is on the falling edge, and the skew shortens the lead that a word may take
       over DCLK's fall at a far latch, so it is subtracted.
     - flow/constraint.sdc; logic_hold
   * - G6
     - not a fault
     - The reviewer held that dc_linearity holds CLK high, which would leave DCLK low.
     - The analog core takes DCLK and CCLK as ports; dc_linearity and the model's operating points hold DCLK
       high and CCLK low.
     - dc_linearity and model at every corner
   * - H1
     - medium
     - The datasheet's screen of counts 32 to 96 ignored the mirror's ratio error and path offsets common to a
       part's counts (22 counts at 3 sigma), rejecting good parts.
     - The screen fails counts of 0 or above 118.
     - the README's eight-sample test reading
