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

Every figure is from the schematic, with estimated wire loads (the array is not drawn yet), and comes from the
`signoff run signoff/mitcas.toml` that `.ci/run` made on a clean clone of this tree on 2026-12-20 (SIGNOFF OPEN,
15 of 26 spec items passed, the planted fault caught); its own pending rows stand on signoff/pending and are marked open.
The rows of dc_linearity, settle, wave and ramp come from `signoff sim` runs of the cheaper benches later that day
(doc/failures/bench_cost.rst): settling is now read between simulation points, and the sine record runs on the
gate-model logic, which reads about 0.05 LSB lower (doc/failures/wave_logic_model.rst).
doc/plots/ holds the INL and DNL of one mismatch sample and the sine record of the wave bench, drawn by
scripts/plot_datasheet.py from the records of earlier `signoff sim` runs of the same circuits. The test_read row
and its minutes come from `signoff sim signoff/mitcas.toml test_read --corner tt,ss_cold,ff_hot --samples 2 -j 2`
on 2026-12-20, after SDO got its output driver and the bench its cheaper readout, with trtol 7; ff_hot sample 1
is from a run with trtol 1, to which the deck then returned (doc/failures/bench_cost.rst).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| inl (LSB) | at most 0.75 | 0.023 | 0.022 | 0.023 | met |
| inl_mismatch (LSB, ten samples) | at most 0.75 | 0.085 to 0.137 | | | met |
| dnl (LSB) | at most 0.5 | 0.028 | 0.025 | 0.032 | met |
| dnl_mismatch (LSB, ten samples) | at most 0.5 | 0.064 to 0.135 | | | met |
| fs_vs_avdd (LSB) | at most 0.25 | 0.105 | 0.139 | 0.095 | met |
| fs_ratio (%, the project's own row) | -2 to 2 | 0.022 | -0.028 | 0.044 | met |
| headroom (mV) | at least 100 | | 163.0 | | met |
| settling (ns) | at most 40 | 14.09 | 14.50 | 14.03 | met |
| supply_current (mA) | at most 2.7 | 1.311 | | | met |
| function_ramp (LSB) | at most 1 | 0.017 | | | met |
| function_wave (LSB) | at most 1 | 0.105 | 0.092 | 0.078 | met |
| test_read (LSB, two samples) | at most 0.03 | 0.0064, 0.0038 | 0.018, 0.0092 | 0.020, 0.0028 | met |
| acas_stability (deg) | at least 60 | 76.6 | 75.0 | 78.7 | met |
| integrator_stability (deg) | at least 60 | 93.2 | 102.5 | 81.3 | met |
| vsb_stability (deg) | at least 60 | 90.1 | 92.4 | 89.5 | met |
| startup (us) | at most 20 | 9.44 | 10.16 | 10.00 | met |
| integrator_range (mV, the project's own row) | at most 5 | 4.39 | 2.98 | 5.73 | open |
| sndr, sfdr, model_agreement | | | | | open: the model is not built yet |
| logic_bench, logic_reset, logic_setup, logic_hold, logic_routed | | | | | open: not built yet |

## Building and testing

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | builds everything (the logic netlists and the benches' stimulus) and runs the DAC at typical: a 20 MS/s sine through the whole circuit, logic included (the wave bench's sine record at tt), then writes its plot to build/wave_tt.png and prints where it is; about 4.5 minutes on one core |
| `make test` | runs the measurement code's tests (pytest), then `signoff run` whole on each configuration in signoff/ |

The project needs `signoff`, the sign-off command installed on the design machines, besides ngspice, Yosys
(with read_slang), Magic, netgen, KLayout with its Python module, and Python 3 with NumPy, pytest and matplotlib; `.ci/run` installs what a clean machine
lacks and calls `make test`. The last line of `signoff run` is its verdict, and only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means every miss stands on the pending list, signoff/pending, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, and cells/mitcas.spice, which wires them into the top |
| rtl/, flow/ | the logic and its synthesis scripts |
| layout/ | the unit array's layout script (doc/layout.rst) |
| benches/ | one ngspice deck a bench; wave runs two (wave.sp and wave_supply.sp) through scripts/wave_bench.py |
| model/ | the measurement code (INL and DNL, dynamic records, the tester's count) and the stimulus timing |
| scripts/ | the unit sizing script, the netlist generators, the stimulus writer, the wave bench's command and the plot scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, cases the project writes (tests/cases/) and planted faults (tests/faults/) |
| doc/ | datasheet, design review, logic reference and one note for each design failure (doc/failures/) |

## Simulation cost

CPU minutes of one run (ngspice's own elapsed seconds from its rusage profile, three runs sharing a busy 8-core
machine), against the architecture plan's budget. dc_linearity, settle, wave and ramp are from the `signoff sim`
runs of 2026-12-20 after the cost work (doc/failures/bench_cost.rst); the rest are from the CI run before it.

| Bench | Budget (CPU min) | One run (min) | Before the cost work | Runs in `make test` |
|---|---|---|---|---|
| dc_linearity | 3.5 | 2.2 to 3.4 | 8 to 12 | 13 (three corners, ten mismatch samples) |
| fs_supply | 0.5 | 0.5 | | 3 |
| headroom | 0.3 | 0.3 | | 1, and 1 more with the planted fault |
| settle | 2 | 1.4 to 1.8 | 2 to 3 | 3 |
| wave | 6 | 4.9 and 5.1; 7.3 at tt with its supply deck | 22 to 25 | 3 |
| ramp | 20 | 15.4 | 42 | 1 |
| stability | 1 | 1 | | 3 |
| startup | 2 | 2 | | 3 |
| integ_range (the project's own) | | 0.3 | | 3 |
| test_read | 12 | 11 to 14 (trtol 7), 23 to 26 (trtol 1, ff_hot) | 6 (three corners, two samples) |

The CI run before the cost work took about 83 minutes on 8 cores (about 510 CPU minutes). The four benches above
now take about 72 CPU minutes in all where they took about 250, which puts the whole run near 330; test_read, at
about 264, is most of what stands above the plan's 240.
