Logic
=====

``mitcas_logic`` holds the input register, the thermometer decoder and the
test sequencer. It is written in SystemVerilog (``rtl/mitcas_logic.sv``),
synthesised by Yosys onto sky130_fd_sc_hd at the typical Liberty corner and
converted to a SPICE subcircuit of kit cells for the transistor benches. It
runs from DVDD on a 20 MHz clock.

Every output is registered, so no output glitches. Data, tsel and sdo are
launched on the falling edge of CLK, and the retiming latch in every
unit_driver (transparent while CLK is high) takes the data at the next rising
edge. irst is the one output launched on the rising edge, as explained under
test mode.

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
value at the rising edge after that. The comparator is assumed to decide on
the rising edge and to hold its result until the next one. If VINT first
falls below VCM on the comparator edge m clocks after the swap, the count is

.. math::

   \mathrm{count} = m + 2

The offset of 2 is the same for every unit, so it cancels in a difference of
two counts, as do the mirror, pedestal and comparator offsets. A count that
reaches 255 stops there. An index of 0 selects no thermometer unit and leaves
the master off, so nothing is integrated and the count reads near its offset.

Sdo is launched on the falling edge, so the tester samples it on the rising
edge. The start bit is valid at the rising edge that ends shift clock 0. Sdo
leaves the block through a sky130_fd_sc_hd__buf_16, which both netlists add
after the synthesised flop, because its 5 pF load is far above what a
flop or a small buffer swings within half a clock at ss_cold.

Leaving test mode
-----------------

When the synchronized TEST falls, in any phase, the first clock clears every
data bit and holds the tsels, the second clears the tsels and the third and
later clocks pass normal codes again. The sequencer state, timer and count
are cleared on the first rising edge with TEST low, and irst rises one clock
later. The same path sets every output from random flop states at power-up:
with TEST low all outputs are defined after the fourth rising edge and the
falling edge that follows it.

Netlist
-------

``make -f logic.mk logic`` builds ``build/logic/mitcas_logic.v`` with
``flow/synth.tcl`` and ``build/logic/mitcas_logic.spice`` with
``scripts/verilog_to_spice.py``, which takes each cell's pin order from the
kit's cell SPICE. The synthesis keeps the sequencer's binary encoding
(no FSM recoding) so that every state code is covered by its reset path,
merges the falling-edge flops' clock inverters into one, and keeps the
low-power (lpflow) and probe cells out. The netlist holds no wire loads.
``scripts/verilog_to_spice.py`` then adds the output driver of sdo, and
``scripts/logic_to_xspice.py`` gives the event-driven model the same kit cell
on that pin (buf_2 on every other output).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells
     - 280
   * - flip-flops
     - 72 (37 on the falling edge)
   * - cell area, typical Liberty
     - 2750 um^2

What was run
------------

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

"Place and route of the logic" describes the OpenROAD flow and its timing.
The self-checking logic bench and the reset test are not written yet.
