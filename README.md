# MITCAS

MITCAS is an 8-bit, 20 MS/s current-steering DAC IP on SKY130 for a general-purpose microcontroller. It has
complementary 1 mA full-scale current outputs, untrimmed INL within 0.75 LSB, full-scale current that holds from
2.4 to 3.6 V on AVDD, an active second cascode, and a dual-slope test path that a production tester reads as a
serial count. The circuits are hand-written SPICE on the kit's devices, the logic is SystemVerilog on
sky130_fd_sc_hd, and doc/datasheet.rst describes the block as its users see it.

```
 D[7:0] TEST CLK                     IREF          AVDD
    |     |    |                       |             |
 +--v-----v----v----+  data[19:0]  +--v-------+  MASTER, FCAS  +-------------------+
 | mitcas_logic     |------------->| bias_gen |--------------->| unit_array        |-- C[19:0] --+
 | register, decoder|  tsel[15:0]  +----------+                | MP1 + MP2 x 20    |             |
 | test sequencer   |  irst          | IBA  | IBV  | IBT, VCM   +-------------------+             |
 +---^---------+----+                v      v      v                                              v
     | CMP     | SDO        acas_amp --ACAS-->  vsb_bias --VSB--> unit_driver x 20 --GP GN GT--> unit_switch x 20
     |         v                                                                       (MP3 + switches)
     |                                                                   IOUTP   IOUTN   TSUM   TMIR (master)
 comparator <--VINT-- integrator <--------------------------------------------------------+      |
                                                  test_mirror (17/16 of the master) <-----+------+
```

## Results

Figures come from the `signoff run` that `.ci/run` made on a clean clone of this tree on 2026-12-21, restricted to
two cores (`taskset -c 0,1`): SIGNOFF PASS for signoff/mitcas.toml (37 of 37 spec items, the four planted faults
caught) and for signoff/unit_array.toml (zero DRC errors, an LVS match, its four rows and the layout fault
caught). Every transistor bench there simulates the drawn unit array (the half-area array with its p-tap ring) as
Magic extracts it (capacitance only), and every other block as its schematic with estimated wire loads, except
integ_range, driver and sdo_driver, which hold blocks without the array. unit_match, area, gradient_inl and
centroid_offset are the unit array's own rows, from its extracted netlist, its LVS and its GDS. sndr, sndr_nominal,
sfdr, model_agreement and wave_model come from the error-and-noise model (doc/model.rst); the logic rows from
Icarus and the kit's OpenROAD flow, whose slack is the worst of its own slow and fast Liberty corners
(doc/flow.rst). Rows marked "the project's own" are not in the locked limits. doc/datasheet.rst gives the same
figures with their sources, and doc/plots/ holds the INL and DNL of the ten mismatch samples, the sine record, the
model's spectrum and the layout.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| inl (LSB) | at most 0.75 | 0.023 | 0.018 | 0.030 | met |
| inl_mismatch (LSB, ten samples) | at most 0.75 | 0.060 to 0.166 |  |  | met |
| dnl (LSB) | at most 0.5 | 0.031 | 0.027 | 0.037 | met |
| dnl_mismatch (LSB, ten samples) | at most 0.5 | 0.058 to 0.130 |  |  | met |
| fs_vs_avdd (LSB) | at most 0.25 | 0.106 | 0.140 | 0.096 | met |
| fs_ratio (%, the project's own row) | -2 to 2 | 0.026 | -0.026 | 0.049 | met |
| headroom (mV) | at least 100 |  | 151.3 |  | met |
| headroom_fast (mV, ten samples, the project's own row) | at least 100 |  |  | 126.8 to 168.1 | met |
| settling (ns, both outputs, every step) | at most 40 | 15.00 | 15.99 | 15.16 | met |
| settle_tail (LSB, 60 ns after a full-scale rise, the project's own row) | -0.1 to 0.1 | 0.041 | 0.062 | 0.030 | met |
| test_path_settled (mV, TSUM through settle's warm-up, the project's own row) | at most 1 | 0.0026 | 0.0020 | 0.0062 | met |
| supply_current (mA) | at most 2.7 | 1.426 |  |  | met |
| function_ramp (LSB) | at most 1 | 0.023 |  |  | met |
| function_wave (LSB) | at most 1 | 0.059 | 0.076 | 0.054 | met |
| test_read (LSB, two samples) | at most 0.03 | 0.0131, 0.0114 | 0.0006, 0.0068 | 0.0025, 0.0002 | met |
| acas_stability (deg) | at least 60 | 78.1 | 76.5 | 79.9 | met |
| integrator_stability (deg) | at least 60 | 92.8 | 102.0 | 80.9 | met |
| vsb_stability (deg) | at least 60 | 90.1 | 92.1 | 89.6 | met |
| startup (us) | at most 20 | 7.07 | 9.52 | 6.46 | met |
| integrator_range (mV, the project's own row) | at most 5 | 2.32 | 1.88 | 2.90 | met |
| power_up_switch (V, the project's own row) | at most 1.8 |  | 1.27 | 0.99 | met |
| power_up_output (V, the project's own row) | at most 1.8 |  | 0.62 | 0.61 | met |
| power_up_current (mA, the project's own row) | at most 2.7 |  | 1.40 | 1.40 | met |
| retiming_hold (ps, clock through a kit clock gate, the project's own row) | at least 300 | 640 | 973 | 523 | met |
| switch_node_rise (mV, the project's own row) | at most 50 | 22.5 | 25.2 | 19.0 | met |
| sdo_delay (ns, the project's own row) | at most 5 | 2.10 | 3.14 | 2.16 | met |
| sndr (dB, model, three samples) | at least 47 | 50.82 to 50.88 | 50.68 to 50.82 | 50.83 to 50.90 | met |
| sndr_nominal (dB, model, nominal devices, the project's own row) | at least 47 | 50.91 | 50.89 | 50.91 | met |
| sfdr (dBc, model, three samples; stretch) | at least 60 | 67.14 to 67.37 | 66.57 to 67.12 | 67.15 to 67.36 | met (stretch, gates nothing) |
| model_agreement (LSB, two samples) | at most 0.1 | 0.0087, 0.0096 | 0.0109, 0.0122 | 0.0069, 0.0076 | met |
| wave_model (LSB, model against the sine record, the project's own row) | at most 0.1 | 0.0146 | 0.0037 | 0.0141 | met |
| logic_bench (failures) and logic_bench_checks | at most 0; at least 256 checks | 0 in 41,962 checks | | | met |
| logic_reset (unknown output bits) and logic_reset_checks | at most 0; at least 16 bits | 0 of 37,520 bits | | | met |
| logic_setup (ns, worst of the flow's slow and fast corners) | at least 0 | 2.624 | | | met |
| logic_hold (ns, as above) | at least 0 | 0.127 | | | met |
| logic_routed (routing, antenna, max-slew, max-capacitance and max-fanout violations) | at most 0 | 0 | | | met |
| unit_match (LSB, ten samples; signoff/unit_array.toml, the project's own row) | at most 0.113 | 0.046 to 0.079 | | | met |
| area (um², from LVS; signoff/unit_array.toml, the project's own row) | at most 55,000 | 52,054 | | | met |
| gradient_inl (LSB, drawn MP1 gates under 1 %/mm gradients; the project's own row) | at most 0.10 | 0.0033 | | | met |
| centroid_offset (um, drawn MP1 gates; the project's own row) | at most 1 | 0.0000 | | | met |

## Building and testing

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | builds everything (the logic netlists, the benches' stimulus, the unit array's GDS and its extraction, with the array's area, source-path and net-capacitance printouts) and runs the DAC at typical: a 20 MS/s sine through the whole circuit, logic included (the wave bench's sine record at tt), and the model's prediction of that record; it prints the two rows it measures (function_wave and wave_model) and the path of the plot it writes, build/wave_tt.png |
| `make test` | runs the measurement code's tests (pytest), then `signoff run` whole on each configuration in signoff/ |

Four more targets make records too long for CI, whose results are kept in the README and doc/:

| Command | What it does |
|---|---|
| `make crossed` | runs each block's shortest bench at the crossings of process, supply, temperature and passives that the locked corners leave out (signoff/crossed/mitcas.toml, doc/crossed_corners.rst) |
| `make read-samples` | reads eight mismatch samples of the project's own seed (7) at ff_hot and ss_cold in test mode (16 test_read runs, four at once) and prints each reading with its two counts, their expected values and its error against the DC difference, the worst, and the misses; it fails on a miss or on a run that left no reading |
| `make fresh-samples` | runs the rows judged on fixed mismatch samples (inl_mismatch, dnl_mismatch, headroom_fast, sndr and sfdr, model_agreement, unit_match) on samples of the project's own seed (13) instead, FRESH_SAMPLES_JOBS runs at once, prints each row's line and fails unless every one is met |
| `make read-all` | converts all 15 thermometer units of one mismatch sample at tt in test mode and compares each reading with the unit's DC error (signoff/read_all/mitcas.toml, doc/read_all_units.rst); 121.5 CPU minutes, 37 minutes with four runs at once, on 2026-12-20, on the array as first drawn: it has not been run on the half-area array |

`make flow` runs the flow bench's script alone, into build/flow: the logic through the stock OpenROAD flow on sky130hd
to a routed block, then its setup and hold slack over the slow and fast corners and its routing, antenna,
max-slew, max-capacitance and max-fanout violations (doc/flow.rst). It took 4.9 CPU minutes of the flow's own on
a shared machine on 2026-12-21 (`make flow`), and 6.4 in the CI run above.

### Test reading on fresh samples

`make read-samples READ_SAMPLES_JOBS=6` on 2026-12-21, on this tree, read eight mismatch samples of seed 7 at
ff_hot and at ss_cold, the whole circuit with the extracted array: 16 readings, no miss, the worst 0.0159 LSB against the specification's 0.03 (ff_hot,
sample 70006). Units are numbered from 1; the first count converts the first unit, the second the other, and the
expected counts take the master as the mean unit, so a sample's master mismatch shifts both alike. The run took
about 8 minutes a reading with six at once on eight cores.

| Corner | Sample | Units | Count, expected | Count, expected | DC difference (LSB) | Reading (LSB) | Error (LSB) |
|---|---|---|---|---|---|---|---|
| ff_hot | 70001 | 1, 12 | 62, 63.00 | 67, 68.40 | 0.0845 | 0.0781 | -0.0063 |
| ff_hot | 70002 | 2, 9 | 60, 63.30 | 66, 69.96 | 0.1040 | 0.0938 | -0.0103 |
| ff_hot | 70003 | 8, 6 | 60, 63.20 | 65, 69.06 | 0.0916 | 0.0781 | -0.0135 |
| ff_hot | 70004 | 4, 15 | 70, 63.89 | 75, 68.49 | 0.0720 | 0.0781 | +0.0062 |
| ff_hot | 70005 | 11, 10 | 69, 62.85 | 74, 68.35 | 0.0859 | 0.0781 | -0.0078 |
| ff_hot | 70006 | 9, 4 | 68, 63.06 | 74, 68.04 | 0.0779 | 0.0938 | +0.0159 |
| ff_hot | 70007 | 7, 14 | 67, 63.37 | 73, 69.30 | 0.0926 | 0.0938 | +0.0011 |
| ff_hot | 70008 | 11, 15 | 50, 61.67 | 59, 70.35 | 0.1356 | 0.1406 | +0.0051 |
| ss_cold | 70001 | 1, 12 | 50, 62.07 | 57, 69.15 | 0.1105 | 0.1094 | -0.0012 |
| ss_cold | 70002 | 2, 9 | 49, 62.45 | 58, 71.20 | 0.1366 | 0.1406 | +0.0040 |
| ss_cold | 70003 | 8, 6 | 47, 62.34 | 55, 69.99 | 0.1197 | 0.1250 | +0.0053 |
| ss_cold | 70004 | 4, 15 | 64, 63.22 | 70, 69.26 | 0.0943 | 0.0938 | -0.0005 |
| ss_cold | 70005 | 11, 10 | 60, 61.90 | 67, 69.08 | 0.1120 | 0.1094 | -0.0027 |
| ss_cold | 70006 | 9, 4 | 62, 62.13 | 69, 68.66 | 0.1019 | 0.1094 | +0.0075 |
| ss_cold | 70007 | 7, 14 | 58, 62.56 | 66, 70.34 | 0.1215 | 0.1250 | +0.0035 |
| ss_cold | 70008 | 11, 15 | 35, 60.37 | 47, 71.66 | 0.1765 | 0.1875 | +0.0110 |

### Sampled rows on fresh samples

`make fresh-samples FRESH_SAMPLES_JOBS=7` on 2026-12-21, on this tree, ran every row that the sign-off judges on
fixed mismatch samples on as many samples of seed 13 instead (samples 130001 on), each from the same source as
in CI (the extracted array, the model, or for unit_match the array's own extraction), about 22 minutes with seven
runs at once on eight cores. Every row held; test_read's samples are the record above.

| Row | Limit | Samples | Least to worst | Worst sample | Fixed samples in CI |
|---|---|---|---|---|---|
| inl_mismatch (LSB) | at most 0.75 | 10 at tt | 0.071 to 0.144 | 130004 | 0.060 to 0.166 |
| dnl_mismatch (LSB) | at most 0.5 | 10 at tt | 0.041 to 0.143 | 130002 | 0.058 to 0.130 |
| headroom_fast (mV) | at least 100 | 10 at ff_hot | 170.7 to 125.9 | 130009 | 168.1 to 126.8 |
| sndr (dB, model) | at least 47 | 3 at each corner | 50.89 to 50.66 | ss_cold 130001 | 50.90 to 50.68 |
| sfdr (dBc, model; stretch) | at least 60 | 3 at each corner | 67.46 to 64.54 | ss_cold 130001 | 67.37 to 66.57 |
| model_agreement (LSB) | at most 0.1 | 2 at each corner | 0.0070 to 0.0125 | ss_cold 130002 | 0.0069 to 0.0122 |
| unit_match (LSB, signoff/unit_array.toml) | at most 0.113 | 10 at tt | 0.037 to 0.072 | 130003 | 0.046 to 0.079 |

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice, Yosys
(with read_slang), Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts at $FLOW_HOME, Magic, netgen, KLayout with its Python module, and Python 3 with NumPy, pytest and matplotlib; `.ci/run` installs what a clean machine
lacks and calls `make test`. The last line of `signoff run` is its verdict, and only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means every miss stands on the pending list, signoff/pending, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, and cells/mitcas.spice, which wires them into the top |
| rtl/, flow/ | the logic, its synthesis scripts, and the OpenROAD flow's design configuration, constraints and hooks |
| layout/ | the unit array's layout script (doc/layout.rst); scripts/array_geometry.py reads its GDS back for the geometry rows |
| benches/ | one ngspice deck a bench; wave runs two (wave.sp and wave_supply.sp) through scripts/wave_bench.py; logic_bench.sv and logic_reset.sv are the logic's Icarus testbenches, run by scripts/logic_bench.py |
| model/ | the measurement code (INL and DNL, SNDR and SFDR, dynamic records, the tester's count), the stimulus timing, and the error-and-noise model with the readers of its block runs (doc/model.rst) |
| scripts/ | the unit sizing script, the netlist generators, the stimulus writer, the wave, model and logic benches' commands, the test-reading records' tables and the plot scripts |
| signoff/ | the sign-off configurations (the whole circuit, and the drawn unit array alone), the locked limits and the pending list; signoff/crossed/ and signoff/read_all/ hold the configurations of the two records outside CI |
| tests/ | pytest tests, cases the project writes (tests/cases/) and planted faults (tests/faults/) |
| doc/ | datasheet, design review, logic reference and one note for each design failure (doc/failures/) |

## Simulation cost

Minutes of one run in the CI run of 2026-12-21 above, on a clean clone restricted to two cores with two
simulations at once (`SIGNOFF_JOBS` is one simulation for every two cores, or one a core on a machine of three
cores or fewer): ngspice's own elapsed seconds from the `rusage all` profile in each deck, the flow's own CPU
time, and for the decks without a profile the span of their run folder's files. The column beside it is the
150-minute two-core CI run of 2026-12-20 on the tree before the gated clocks.

| Bench | Budget a run (CPU min) | One run (min) | 150-minute run | Runs in `make test` | CPU min in all |
|---|---|---|---|---|---|
| test_read | 7 (MITCAS architecture, section Cost; 12 before) | 7.8 to 9.5 | 14.4 to 17.4 | 6 (three corners, two samples) | 51.7 |
| dc_linearity | 3.5 | 1.9 to 2.6 | 3.6 to 4.5 | 13 (three corners, ten mismatch samples) | 28.4 |
| model_agree | 4 | 2.9 to 4.7 | 3.8 to 4.6 | 6 (three corners, two samples) | 21.8 |
| model | 2 | 1.1 to 1.8 | 1.2 to 2.0 | 12 (three corners with three samples each and nominal), and 3 more with its planted fault (1.4 to 1.8) | 22.8 |
| wave | 6 | 4.3 to 4.4; 7.4 at tt with its supply deck (the model's block deck for wave_model, about 1, included) | 6.5 to 6.7; 9.9 | 3 | 16.0 |
| ramp | 20 | 12.6 | 19.1 | 1 | 12.6 |
| settle | 2 | 1.2 to 1.3 | 1.7 to 1.9 | 3 | 3.8 |
| driver, sdo_driver (the project's own) | | 1.0 to 1.1; 0.1 | 0.2; 0.1 | 3 each | 3.3 |
| power_up (the project's own) | 1 | 0.6 | 0.5 to 0.6 | 2 | 1.2 |
| headroom (no profile) | 0.3 | 0.3 to 0.6 | under 1 | 1, 10 for headroom_fast's samples at ff_hot, and 1 more with its planted fault | about 4.5 |
| stability, startup (no profile) | 1; 2 | 1.1 to 1.5; 1.8 to 2.1 | under 1 | 3 each | about 9.6 |
| fs_supply, integ_range (no profile) | 0.5; 0.3 | 0.3; 0.2 | under 1 | 3 each | about 1.5 |
| flow (command, the OpenROAD flow on two cores) | 10 with logic_bench and logic_reset | 6.4 (the flow's own CPU time) | 5.7 | 1 | 6.4 |
| logic_bench, logic_reset (Icarus) | as above | under 0.1 each | under 0.1 | 1 each, logic_bench 2 more with its planted faults | under 0.5 |
| signoff/unit_array.toml (DRC, LVS, extraction, unit_match, geometry, its fault) | | 4.1 in all (wall) | about 3 | 1 | about 4 |

The whole .ci/run took 99.4 minutes of wall time and 189.6 CPU minutes (user and system time of the run, build,
pytest and both configurations included), against 150 and about 275 before: over the 90 minutes that CI on a
machine of two cores needs, under CI's 120. Of the wall time, signoff/mitcas.toml's rows took 90.4 minutes, its
four planted faults 5.9 and signoff/unit_array.toml about 4; the sign-off command orders the runs itself, and
ramp started about 16 minutes into the sign-off, after dc_linearity, fs_supply, headroom, settle and the first wave run. test_read stays over its 7 minutes a run: the
comparator's clocking through de-integration takes 56 time points a clock, and the quiet clocks about 27, most of
them at the tester clock's edges. The pending row bench_cost carries these figures; doc/failures/bench_cost.rst records
each mend with its figures before and after.

A second two-core CI run on a clean clone on 2026-12-21, of a tree that differs from the first only in
documents, took about 79 minutes of wall time (signoff/mitcas.toml's rows 72.6 minutes, its planted faults 3.7);
its CPU time was not measured, and the table keeps the first run's figures.

