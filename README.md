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

Figures come from the `signoff run` that `.ci/run` made on a clean clone of this tree on 2026-12-20: SIGNOFF PASS
for signoff/mitcas.toml (31 of 31 spec items, the three planted faults caught) and for signoff/unit_array.toml
(zero DRC errors, an LVS match, its row and the layout fault caught); .ci/run took 74 minutes on 8 cores. Every
transistor bench there simulates the drawn unit array as Magic extracts it (capacitance only) and every other
block as its schematic with estimated wire loads, except integ_range and driver, which hold blocks without the
array. unit_match is the unit array's own row, from its extracted netlist alone. sndr, sfdr and
model_agreement come from the error-and-noise model (doc/model.rst); the logic rows from Icarus and the kit's
OpenROAD flow, whose slack is the worst of its own slow and fast Liberty corners (doc/flow.rst). Rows marked "the
project's own" are not in the locked limits. doc/datasheet.rst gives the same figures with their sources, and
doc/plots/ holds the INL and DNL of the ten mismatch samples, the sine record, the model's spectrum and the layout.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| inl (LSB) | at most 0.75 | 0.026 | 0.025 | 0.020 | met |
| inl_mismatch (LSB, ten samples) | at most 0.75 | 0.071 to 0.164 |  |  | met |
| dnl (LSB) | at most 0.5 | 0.031 | 0.027 | 0.031 | met |
| dnl_mismatch (LSB, ten samples) | at most 0.5 | 0.068 to 0.174 |  |  | met |
| fs_vs_avdd (LSB) | at most 0.25 | 0.106 | 0.139 | 0.096 | met |
| fs_ratio (%, the project's own row) | -2 to 2 | 0.023 | -0.027 | 0.045 | met |
| headroom (mV) | at least 100 |  | 151.0 |  | met |
| headroom_fast (mV, the project's own row) | at least 100 |  |  | 105.7 | met |
| settling (ns) | at most 40 | 14.19 | 14.48 | 14.12 | met |
| supply_current (mA) | at most 2.7 | 1.318 |  |  | met |
| function_ramp (LSB) | at most 1 | 0.013 |  |  | met |
| function_wave (LSB) | at most 1 | 0.111 | 0.095 | 0.095 | met |
| test_read (LSB, two samples) | at most 0.03 | 0.0037, 0.0126 | 0.0178, 0.0075 | 0.0071, 0.0160 | met |
| acas_stability (deg) | at least 60 | 75.8 | 74.3 | 77.8 | met |
| integrator_stability (deg) | at least 60 | 93.2 | 102.5 | 81.2 | met |
| vsb_stability (deg) | at least 60 | 90.1 | 92.4 | 89.5 | met |
| startup (us) | at most 20 | 10.01 | 10.03 | 10.02 | met |
| integrator_range (mV, the project's own row) | at most 5 | 2.10 | 1.89 | 2.63 | met |
| power_up_switch (V, the project's own row) | at most 1.8 |  | 1.29 | 0.98 | met |
| power_up_output (V, the project's own row) | at most 1.8 |  | 0.72 | 0.58 | met |
| power_up_current (mA, the project's own row) | at most 2.7 |  | 1.63 | 1.36 | met |
| retiming_hold (ps, the project's own row) | at least 300 | 658 | 1224 | 701 | met |
| unit_match (LSB, ten samples; signoff/unit_array.toml, the project's own row) | at most 0.113 | 0.043 to 0.081 | | | met |
| sndr (dB, model, three samples) | at least 47 | 50.77 to 50.89 | 50.62 to 50.81 | 50.79 to 50.87 | met |
| sfdr (dBc, model, three samples; stretch) | at least 60 | 67.22 to 67.37 | 66.54 to 67.29 | 67.23 to 67.38 | met (stretch, gates nothing) |
| model_agreement (LSB, two samples) | at most 0.1 | 0.0226, 0.0238 | 0.0229, 0.0242 | 0.0181, 0.0180 | met |
| logic_bench (failures) and logic_bench_checks | at most 0; at least 256 checks | 0 in 20,328 checks | | | met |
| logic_reset (unknown output bits) and logic_reset_checks | at most 0; at least 16 bits | 0 of 35,644 bits | | | met |
| logic_setup (ns, worst of the flow's slow and fast corners) | at least 0 | 2.966 | | | met |
| logic_hold (ns, as above) | at least 0 | 0.193 | | | met |
| logic_routed (violations after detailed routing) | at most 0 | 0 | | | met |

## Building and testing

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | builds everything (the logic netlists, the benches' stimulus, the unit array's GDS and its extraction, with the array's area, source-path and net-capacitance printouts) and runs the DAC at typical: a 20 MS/s sine through the whole circuit, logic included (the wave bench's sine record at tt), and the model's prediction of that record; it prints the two rows it measures (function_wave and wave_model) and the path of the plot it writes, build/wave_tt.png |
| `make test` | runs the measurement code's tests (pytest), then `signoff run` whole on each configuration in signoff/ |

Two more targets make records too long for CI, whose results are kept in doc/:

| Command | What it does |
|---|---|
| `make crossed` | runs each block's shortest bench at the crossings of process, supply, temperature and passives that the locked corners leave out (signoff/crossed/mitcas.toml, doc/crossed_corners.rst) |
| `make read-all` | converts all 15 thermometer units of one mismatch sample at tt in test mode and compares each reading with the unit's DC error (signoff/read_all/mitcas.toml, doc/read_all_units.rst); 121.5 CPU minutes, 37 minutes with four runs at once, on 2026-12-20, on the array as first drawn: it has not been run on the half-area array |

`make flow` runs the flow bench's script alone, into build/flow: the logic through the stock OpenROAD flow on sky130hd
to a routed block, then its setup and hold slack over the slow and fast corners and its routing, antenna,
max-slew, max-capacitance and max-fanout violations (doc/flow.rst). It took 4.9 CPU minutes of the flow's own on
two cores on 2026-12-20.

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
| scripts/ | the unit sizing script, the netlist generators, the stimulus writer, the wave, model and logic benches' commands and the plot scripts |
| signoff/ | the sign-off configurations (the whole circuit, and the drawn unit array alone), the locked limits and the pending list; signoff/crossed/ and signoff/read_all/ hold the configurations of the two records outside CI |
| tests/ | pytest tests, cases the project writes (tests/cases/) and planted faults (tests/faults/) |
| doc/ | datasheet, design review, logic reference and one note for each design failure (doc/failures/) |

## Simulation cost

CPU minutes of one run in the CI run above: ngspice's own elapsed seconds from the `rusage all` profile in each
deck, with `make test` running four simulations at once on the machine's 8 cores (`SIGNOFF_JOBS`, one for every
two cores, since eight at once ran each about twice as long as alone). The benches without a profile (fs_supply,
headroom, stability, startup, integ_range) took under a minute each. The column before is the CI run of
2026-12-20 that preceded this work, at eight simulations at once. doc/failures/bench_cost.rst records each mend
with its figures before and after.

| Bench | Budget (CPU min) | One run (min) | Before | Runs in `make test` |
|---|---|---|---|---|
| dc_linearity | 3.5 | 2.8 to 3.6 | 5.0 to 5.4 | 13 (three corners, ten mismatch samples) |
| settle | 2 | 1.4 to 1.5 | 2.3 to 2.7 | 3 |
| wave | 6 | 5.1 to 5.2; 8.7 at tt with its supply deck | 6.6; 10.4 at tt | 3 |
| ramp | 20 | 19.2 | 21.0 | 1 |
| test_read | 12 (at most 15) | 13.8 to 15.8 | 32 to 36 | 6 (three corners, two samples) |
| model | 2 | 1.0 to 1.7 | | 9 (three corners, three samples), and 9 more with its planted fault (12.4 in all) |
| model_agree | 4 | 4.0 to 4.3 | | 6 (three corners, two samples) |
| power_up (the project's own) | 1 | 0.5 to 0.6 | 0.5 to 0.7 | 2 |
| driver (the project's own) | | 0.2 | 0.2 | 3 |
| fs_supply, headroom, stability, startup, integ_range | 0.3 to 2 | under 1 | under 1 | 3 each, headroom 1 and 1 more with its planted fault |
| flow (command, the OpenROAD flow on two cores) | 10 with logic_bench and logic_reset | 6.4 (the flow's own CPU time) | | 1 |
| logic_bench, logic_reset (Icarus) | as above | under 0.1 each | | 1 each, logic_bench 1 more with its planted fault |

`make test` in that CI run took 244 minutes of user CPU time and 74 minutes of wall time, builds and
signoff/unit_array.toml included; the profiled simulations and the flow account for about 237 of them. That is
within the 300 that bound a run but about 2 % over the 240 aimed at, which on a 2-core machine is CI's whole
120 minutes; four benches ran over their budget a run (pending row bench_cost). test_read went from 32 to 36
minutes a run to 13.8 to 15.8: the comparator's preamplifier made its counts independent of the step control, so
both transients run at ngspice's default trtol of 7, and a run takes about 94,000 iterations where it took
167,000. ramp stays the longest single run, at 19.2 minutes.
