Logic
=====

``mitcas_logic`` holds the input register, the thermometer decoder and the
test sequencer. It is written in SystemVerilog (``rtl/mitcas_logic.sv``),
synthesised by Yosys onto sky130_fd_sc_hd at the typical Liberty corner and
converted to a SPICE subcircuit of kit cells for the transistor benches. It
runs from DVDD on a 20 MHz clock.

The logic also drives two gated clocks through kit clock gates: dclk to the
retiming latch in every unit_driver and cclk to the comparator. Every other
output is registered, and a clock gate holds its enable in a latch while CLK
is high, so no output glitches. Data, tsel and sdo are launched on the falling
edge of CLK, and the retiming latch in every unit_driver (transparent while
dclk is high) takes the data at the next rising edge. irst is the one output
launched on the rising edge, as explained under test mode.

Ports
-----

The SPICE subcircuit keeps the order below, with DVDD and VSS first. The cells'
VPWR and VPB connect to DVDD and their VGND and VNB to VSS.

.. list-table::
   :header-rows: 1

   * - RTL port
     - SPICE pins
     - Direction
     - Function
   * - (supply)
     - DVDD VSS
     - supply
     - 1.8 V logic supply and ground
   * - clk
     - CLK
     - in
     - 20 MHz clock
   * - test
     - TEST
     - in
     - high runs test conversions, low returns to normal decode
   * - d[7:0]
     - D0 to D7
     - in
     - code, sampled on the rising edge; d[3:0] is the unit index in test mode
   * - cmp
     - CMP
     - in
     - comparator output, high while VINT is above VCM
   * - data[19:0]
     - DATA0 to DATA19
     - out
     - unit bits: 0 to 14 thermometer units 1 to 15, 15 to 18 binary 8, 4, 2
       and 1 LSB, 19 the master
   * - tsel[15:0]
     - TSEL0 to TSEL15
     - out
     - test select: tsel[k] routes thermometer unit k+1 to TSUM, tsel[15]
       the 1-LSB unit
   * - irst
     - IRST
     - out
     - integrator reset, high closes it
   * - sdo
     - SDO
     - out
     - serial count
   * - dclk
     - DCLK
     - out
     - gated clock of the 20 unit drivers' retiming latches
   * - cclk
     - CCLK
     - out
     - gated clock of the comparator

Normal mode
-----------

The input register samples d on the rising edge. Data bit k (k = 0 to 14) is 1
when d[7:4] is greater than k, data[15] to data[18] carry d[3] to d[0], and
data[19] is 0, so the master steers to its dump. The decoded word is launched
on the next falling edge and reaches the units at the following rising edge,
one clock after the sampling edge. In normal mode every tsel is 0, irst is 1
and sdo is 0.

Test mode
---------

TEST passes a two-flop synchronizer. The first clock with the synchronized
TEST high clears every data bit, and d[3:0] is sampled on the rising edge that
ends it, which starts setup. Conversions then repeat while TEST stays high.

The table gives the outputs by the clock of each phase in which they are
decoded. Clock 0 is the period that begins with the rising edge entering the
phase. Data and tsel change at the falling edge inside that clock. A data
change reaches the unit at the rising edge that ends the clock, and irst
changes on that same rising edge, so every current step and the irst edge fall
on rising edges, one clock after the phase that decodes them. The selected
unit is u (tsel[u-1] and data[u-1]).

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - Clock
     - Change
   * - setup
     - 16
     - 0
     - irst rises (closes) at the end of the clock
   * -
     -
     - 1
     - tsel[u-1] and tsel[15] rise
   * -
     -
     - 2
     - data[u-1] and data[19] rise
   * - integrate
     - 64
     - 0
     - irst falls (opens) at the end of the clock
   * - de-integrate
     - count + 1, at most 255
     - 0
     - data[u-1] and data[19] fall and data[18] rises, one latch edge
   * -
     -
     - each
     - count rises by one while the registered CMP is high
   * - shift
     - 9
     - 0
     - data[18] falls, sdo sends the start bit 1
   * -
     -
     - 1
     - tsel[u-1] and tsel[15] fall, sdo sends count[7]
   * -
     -
     - 2 to 8
     - sdo sends count[6] to count[0]

The next setup follows shift at once. A tsel therefore changes only at a
falling edge while its unit's latched bit is 0, so no tsel edge moves current,
and the irst opening and the swap to the 1-LSB unit are exactly 64 clock
periods apart.

The sequencer registers CMP on every rising edge and acts on the registered
value at the rising edge after that. The comparator decides on each falling
edge of cclk and holds its decision until the next one (see Gated clocks). If
the first decision with VINT below VCM is taken on the falling edge m and a
half clocks after the swap, the count is

.. math::

   \mathrm{count} = m + 2

The offset of 2 is the same for every unit, so it cancels in a difference of
two counts, as do the mirror, pedestal and comparator offsets. A count that
reaches 255 stops there. An index of 0 selects no thermometer unit and leaves
the master off, so nothing is integrated and the count reads near its offset.

Sdo is launched on the falling edge, so the tester samples it on the rising
edge. The start bit is valid at the rising edge that ends shift clock 0. Sdo
leaves the block into sdo_driver in the analog top, which drives the pin's
5 pF, because that load is beyond the slew limit of the kit's largest buffer
at the slow corner.

Gated clocks
------------

Each gate is a sky130_fd_sc_hd__dlclkp cell: a latch, open while CLK is low,
holds the enable, and an AND gate passes CLK while the held enable is high. A
gated clock therefore pulses high in the clock after one that ends with its
enable high, from the rising edge to the falling edge.

.. list-table::
   :header-rows: 1

   * - Clock
     - Gate
     - Enable
     - Pulses
   * - dclk
     - dlclkp_4
     - a falling-edge flop, set when the synchronized TEST is low or the unit
       bits launched on that edge differ from the ones before
     - every clock in normal mode; in test mode only at the rising edges that
       take new unit bits
   * - cclk
     - dlclkp_1
     - the synchronized TEST and the sequencer in integration clock 62 or 63
       or in de-integration
     - in test mode from integration clock 63 to the first shift clock

dclk thus closes the unit latches on the falling edge of every clock in normal
mode, and in test mode gives the drivers no clock edge while the unit bits
hold, so the integration sees no driver edge. The tsels reach the drivers'
steering gates unlatched and move only while their unit's bit is 0, so they
need no latch edge. Every move of a unit's current stays one latch edge. Its falling edge and the next word's launch come from the same
falling edge of CLK, a race that the drivers' hold-back and the flow's hold
constraint cover ("Place and route of the logic", section Unit latches).

The comparator resets while cclk is high and decides on its falling edge; held
low, it stays in evaluation, holds its last decision and draws no static
current. Its decision reaches CMP within the 20 ns that the flow's constraints
budget after cclk's falling edge, and the sequencer registers it on the next
rising edge. cclk starts two clocks ahead of de-integration, so the decision
that the first count test reads, in de-integration clock 0, was taken on the
falling edge of integration clock 63. Started one clock later, the first test
would read the decision held since the previous conversion, VINT below VCM,
and the count would be zero. The last pulse, in shift clock 0, follows the
enable of the last de-integration clock; the sequencer does not read its
decision.

Leaving test mode
-----------------

When the synchronized TEST falls, in any phase, the first clock clears every
data bit and holds the tsels, the second clears the tsels and the third and
later clocks pass normal codes again. The sequencer state, timer and count
are cleared on the first rising edge with TEST low, and irst rises one clock
later; its flop holds it inverted, so that the all-zero state resets the
integrator. dclk runs on every clock from the first with the synchronized TEST
low, and cclk stops. The same path sets every output from random flop states
at power-up: with TEST low all outputs are defined after the fourth rising edge
and the falling edge that follows it.

Netlist
-------

``make -f logic.mk logic`` builds ``build/logic/mitcas_logic.v`` with
``flow/synth.tcl`` and ``build/logic/mitcas_logic.spice`` with
``scripts/verilog_to_spice.py``, which takes each cell's pin order from the
kit's cell SPICE. The synthesis keeps the sequencer's binary encoding (no FSM
recoding) so that every state code is covered by its reset path, merges the
falling-edge flops' clock inverters into one, and keeps the low-power (lpflow)
and probe cells out. It reads the kit's Liberty as blackboxes first, so that
the two clock gates of the RTL stay kit cells. The netlist holds no wire
loads. ``scripts/logic_to_xspice.py`` builds the event-driven model from a
generic-gate synthesis (``flow/synth_event.tcl``), writes each clock gate as
an event-driven latch and AND gate, and drives each output pin through a kit
buffer, buf_4 on dclk and buf_2 on every other pin.

.. list-table::
   :header-rows: 1

   * - Figure (``make logic``, 2026-12-21)
     - Value
   * - cells
     - 318
   * - flip-flops
     - 73 (38 on the falling edge)
   * - clock gates
     - 2 (dlclkp_4 for dclk, dlclkp_1 for cclk)
   * - cell area, typical Liberty
     - 3038 um^2

Logic bench
-----------

``benches/logic_bench.sv`` is a self-checking testbench around a reference
model of the decoder and the sequencer. The model is written in the testbench
from the tables of this document, not from the RTL. It steps the TEST
synchronizer, the sequencer's clock within a conversion, the exit count and
the gated clocks due on each rising edge, and forms the launched word and
dclk's enable on each falling edge. Its phase lengths are the bench's
parameters. It takes the length of de-integration from the count the
comparator model implies (count = m + 2, clipped at 0 and 255, and count + 1
clocks, at most 255), not from its own copy of the CMP register.

The bench clocks at 20 MHz and changes d after the rising edge. A comparator
model sets cmp 3 ns after each falling edge of cclk to its decision and holds
it otherwise, also while cclk is held low. From the last 8 clocks of
integration to the end of the conversion the decision is high until the trip,
m and a half clocks after the swap (m may be negative), and low after it.
Elsewhere it is random, which only a cclk pulse out of place lets through. The
unit latches are modelled as latches on the data outputs, transparent while
dclk is high, with the tsels passing unlatched, as in the driver; what they
hold as dclk falls, with the tsels, is what the units do.

Data, tsel, irst and sdo are compared with the model 1 ns before the falling
edge and 1 ns before the rising edge of every clock, so a word launched on the
wrong edge or a clock late fails. At the same moments dclk and cclk must be
high before the falling edge exactly when a pulse is due and low before the
rising edge, having risen once in the clock if due and never otherwise. A
tester model samples SDO on rising edges and reads each frame (a 1 after a 0,
then eight bits, most significant first), which must end on the last shift
clock and equal m + 2. The random stimulus has a fixed seed.

.. list-table::
   :header-rows: 1

   * - Part
     - Stimulus
     - Checked beyond the model comparison
   * - power-up
     - TEST low for 4 clocks, d all ones
     - none; comparisons start after the fourth falling edge
   * - decode
     - the 256 codes ascending, then all 256 again in the order
       (157 k + 91) mod 256
     - every code seen decoded correctly in the unit latches
   * - conversions
     - ten conversions of units 7, 1, 15, 0, 3, 9, 12, 5, 8 and 14 with
       counts 64, 0, 255 (clipped), 2, 254, 1, 255 (no trip), 32, 96 and 3;
       d random, with the next unit set on the edge that starts setup
     - each SDO frame against m + 2
   * - TEST raised
     - asynchronously in five slots of the clock: 0.5 ns after the rising
       edge, 12.5 ns after it, with the falling edge, 37.5 ns after the
       rising edge and 0.5 ns before the next
     - none
   * - TEST dropped
     - 18 exits, the last word launched in test mode being the first clock
       (a one-clock TEST pulse), setup clocks 0, 1, 2, 3 and 15, integrate
       clocks 0, 1, 40 and 63, de-integrate clocks 0, 1, 2 and the last, and
       shift clocks 0, 1, 4 and 8; drop slots as for raising
     - in the unit latches: unit bits cleared with the tsels held, then the
       tsels cleared, then a normal code (design review case S3)
   * - every clock
     - the above
     - the unit latches hold the model's bits as dclk falls; a tsel changes
       only while its unit's latched bit is 0, and no unit outside the tsels
       is on while any tsel is; dclk pulses on every clock in normal mode and
       in test mode exactly on the clocks whose unit bits differ from the ones
       the latches hold; cclk pulses from integration clock 63 to the first
       shift clock and on no other clock

``scripts/logic_bench.py`` runs the bench in Icarus (version 13 or later,
``-g2012``) on two views, the RTL and the synthesised netlist
``build/logic/mitcas_logic.v``, each with the kit's functional cell models,
since the RTL instantiates the kit's clock gates. The models' flops switch 1
ns after their clock; a clock gate passes CLK with no delay. It prints
``failures`` and ``checks`` summed over the views. The command fails, printing
no figure, if a view does not compile, exits with an error (the bench stops
itself after 50,000 clocks), or prints either figure other than once. ``make
logic-bench`` runs the same command into ``build/logic/bench``.

Each of these slips in a copy of the RTL made the bench fail on the RTL view
(scratch runs of 2026-12-21, on the bench as it was while dclk's enable also
followed the tsels; the dclk rows were rerun on the bench as it is). The first
three are test cases in
``tests/test_logic_bench.py``, and the two planted faults
(``tests/faults/tsel_cleared_with_data.patch`` and
``tests/faults/cclk_enable_late.patch``) are test cases there too.

.. list-table::
   :header-rows: 1

   * - Slip
     - Failures
   * - count starts at 1 after integration
     - 942
   * - count sent least significant bit first
     - 66
   * - tsels cleared one clock before the unit bits on exit
     - 67
   * - tsels cleared with the unit bits on exit (planted fault)
     - 67
   * - count jumps by two once, at 30
     - 932
   * - clip at 254 instead of 255
     - 929
   * - no start bit
     - 49
   * - thermometer bit k on for d[7:4] of k or more
     - 1725
   * - binary bits in reverse order
     - 1431
   * - outputs launched on the rising edge
     - 800
   * - unit index taken from the registered code
     - 7121
   * - normal codes one clock early on exit
     - 83
   * - integration of 63 clocks
     - 5442
   * - cclk enabled from integration clock 63 (planted fault)
     - 6061
   * - cclk enabled from integration clock 61
     - 38
   * - cclk enabled in shift too
     - 214
   * - cclk enabled without the synchronized TEST
     - 8
   * - dclk enabled on every clock
     - 5764
   * - dclk enabled in normal mode only
     - 5957
   * - dclk enable launched on the rising edge
     - 2851

Reset test
----------

``benches/logic_reset.sv`` starts with every flop unknown: RTL variables and
the kit's flop primitives both start at x, and the test stops with an error if
no output is unknown before the first clock edge. It holds TEST low for the 4
clocks that the datasheet's tester procedure gives, with d all ones so that an
unknown select shows, and then examines the 40 output bits (data, tsel, irst,
sdo, dclk and cclk) after the falling edge that follows the fourth rising edge
and 1 ns before every edge of the next 234 clocks: normal codes, one
conversion and the exit from test mode. Any bit that is x or z counts as
unknown. It runs on the synthesised netlist with the kit's cell Verilog models
and on the RTL, through the same script (``make logic-reset``), and prints
``unknown_bits`` and ``checked_bits`` summed over the two views.

With 3 clocks of TEST low instead of 4, the same test reported 38 unknown
bits on the RTL and 39 on the netlist (2026-12-21), so 4 is the least number
that works.

Results
-------

.. list-table::
   :header-rows: 1

   * - Command (2026-12-21)
     - Figures
     - CPU
   * - ``signoff sim signoff/mitcas.toml logic_bench --out /work/runs/logic/logic_bench -j 1``
     - failures 0, checks 41,962 (20,981 a view)
     - 4.5 s
   * - ``signoff sim signoff/mitcas.toml logic_reset --out /work/runs/logic/logic_reset -j 1``
     - unknown bits 0, checked bits 37,520 (18,760 a view)
     - 3.1 s
   * - ``python3 scripts/logic_bench.py bench --out /work/runs/logic/fault_bench``
       on a copy with ``tests/faults/cclk_enable_late.patch`` applied and
       ``make -B logic``
     - failures 12,133 (6,061 on the RTL, 6,072 on the netlist) in 41,902
       checks
     - 2.8 s, and 5.4 s for ``make -B logic``

Earlier checks
--------------

.. list-table::
   :header-rows: 1

   * - Check
     - Tool
     - Result
   * - normal ramp of all 256 codes, latency and every output
     - Icarus, RTL and the synthesised netlist on the kit's Verilog models
     - pass
   * - two full conversions of units 7 and 1 with a model integrator and
       comparator, count against m + 2, 64-period window, single swap edge
     - as above
     - pass
   * - leaving test mode at each of the first 100 clocks and every 7th clock
       to 260, then 3000 clocks of random TEST and d
     - as above
     - pass, no tsel edge with its bit 1 and no normal bit while a tsel is on
   * - count saturation at 255
     - as above
     - pass
   * - defined outputs after power-up with TEST low
     - as above
     - pass at the fifth rising edge
   * - generated SPICE, 900 ns at 20 MHz, DVDD 1.8 V, tt, 27 C, inputs through
       kit buffers, six code changes in normal mode
     - ngspice, one thread
     - every data bit right one clock after its code, outputs settled within
       1 ns of the falling edge; 5.4 CPU minutes per simulated microsecond

The Icarus checks in this table used testbenches that were not kept, which
the logic bench and the reset test replace. "Place and route of the logic"
describes the OpenROAD flow and its timing.
