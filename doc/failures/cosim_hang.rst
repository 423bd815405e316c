Logic co-simulation hangs at the first falling edge
===================================================

What was seen
-------------

ngspice's d_cosim with Icarus (simulation "ivlng") ran a one-flop module correctly, but with mitcas_logic it
hung at the first falling clock edge (75 ns) and never returned. A wrapper with one input and one output vector
did not help, nor did the RTL rewritten by Yosys as plain Verilog, nor delays on every output bit. With four
data outputs connected it ran; with eight it hung; each bit alone ran. The same RTL runs in Icarus alone.
Verilator's vlnggen built an executable but no library with the installed Verilator. Scratch runs at tt.

Cause
-----

Not found: it lies in the co-simulation, not in the logic, which simulates cleanly in Icarus and as kit-cell
transistors.

Fix
---

The long benches (ramp, settle, test_read) run the logic as an event-driven gate model instead: Yosys maps the
same RTL onto generic gates and flip-flops, and scripts/logic_to_xspice.py writes them as ngspice's XSPICE
primitives, with bridges to DVDD levels and a kit buffer on every output, so the analog blocks still see kit
cells' edges. Only the supply deck of the wave bench, where supply current counts, runs the logic as kit-cell
transistors, which take about 4.5 CPU minutes per simulated microsecond with the analog path
(bench_cost.rst).
