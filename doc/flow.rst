Place and route of the logic
============================

``mitcas_logic`` goes from its SystemVerilog to a routed sky130hd block through the stock
OpenROAD-flow-scripts flow, installed at ``$FLOW_HOME``. ``scripts/flow.py`` runs it with the project's
design configuration (``flow/config.mk``) and constraints (``flow/constraint.sdc``), and prints the worst setup
and hold slack over the slow and fast corners and the count of violations after detailed routing. The flow is
used as installed. No file of it is copied into the project.

What the script does
--------------------

1. It empties the flow's folders in its run folder (``$SIGNOFF_DIR`` under signoff, ``build/flow`` under
   ``make flow``), then runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`` there with
   ``WORK_HOME`` set to that folder, two cores and TMPDIR=/tmp. The flow synthesises with Yosys (read_slang),
   floorplans, places, builds the clock tree, repairs timing at both corners, routes, and extracts the routed
   parasitics with OpenRCX for its final report. A failed step fails the script.
2. It runs ``flow/slack.tcl`` in OpenROAD on the final database, constraints and parasitics, with the Liberty
   files that the final report read, which must be those of the slow and the fast corner. It prints each
   corner's worst setup and hold slack, and those of the outputs to the unit latches alone.
3. It prints the three figures below. The two slacks are taken from the flow's own final report, which times
   both corners in one session, and must agree within 1 ps with the worst of step 2. A missing or unreadable report fails the
   script, and no figure is then printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - ``setup_slack_ns``
     - finish__timing__setup__ws of the final report, worst over slow and fast
   * - ``hold_slack_ns``
     - finish__timing__hold__ws of the final report, worst over slow and fast
   * - ``violations``
     - routing violations after the last detailed-routing iteration plus nets that break the antenna rule

The command bench ``flow`` in signoff/mitcas.toml runs the script once and holds the figures to the rows
logic_setup, logic_hold and logic_routed.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - CORNERS
     - slow fast
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_100C_1v60 from the kit
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95 from the kit
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40 %, 0.45, which spreads the cells inside the same core: at 0.6 the detailed router spent 4.4 CPU
       minutes clearing met1 shorts at pin access, at 0.45 2.2
   * - SYNTH_ARGS
     - -nofsm, so the phase register keeps its binary code as in the transistor netlists
   * - PRE_GLOBAL_PLACE_TCL
     - ``flow/clock_ports.tcl``, which keeps the port buffering off dclk and cclk (Gated clocks, below)

The flow synthesises the RTL with its own Yosys script, so its netlist is not the one that ``flow/synth.tcl``
gives the transistor benches. Synthesis maps onto the typical Liberty, and every later step times the slow
and fast corners. The final report annotates one nominal OpenRCX extraction on both corners.

Constraints
-----------

The clock is 50 ns (20 MHz) on clk. Every cell and net delay is derated by 5 %, early and late. Every input is
driven by a sky130_fd_sc_hd__buf_4, as in the benches. Each output to the analog blocks carries 30 fF (the
hold-delay gates of a unit driver, about 11 fF, and its route), sdo 30 fF (sdo_driver's input and its route),
dclk 0.2 pF (120 fF of route and the 20 latches' clock inputs, about 4 fF each) and cclk 30 fF (15 fF of route
and the comparator's clock gates).

.. list-table::
   :header-rows: 1

   * - Ports
     - Launched by
     - Constraint
     - Reason
   * - d[7:0], test
     - the host, rising edge
     - input delay 10 ns (max), 0 (min)
     - A fifth of the clock is budgeted for the host. The test input has no hold check, since a two-flop
       synchronizer takes it.
   * - cmp
     - the comparator, after cclk's falling edge
     - input delay 20 ns (max), 0 (min) from cclk's falling edge
     - The comparator decides on cclk's falling edge and holds its decision otherwise. The 20 ns is a budget,
       not a simulated figure.
   * - data[19:0], tsel[15:0]
     - the falling edge
     - output delay 2.15 ns (max) to clk's rising edge and 0.458 ns (min) from its falling edge, both at the
       output of dclk's gate
     - the unit latches, below
   * - irst
     - the rising edge
     - output delay 45 ns (max), 0 (min)
     - irst settles within 5 ns of its edge. A fixed irst delay shortens every integration alike, so it
       cancels in the difference of two counts.
   * - sdo
     - the falling edge
     - output delay 15 ns (max), 0 (min)
     - the tester samples on the next rising edge; sdo_driver, below
   * - dclk, cclk
     - clk, through the kit clock gates
     - generated clocks
     - Gated clocks, below

Gated clocks
~~~~~~~~~~~~

dclk and cclk are declared as clocks generated from clk, divided by one, on their ports, where each gate's
output leaves the block. Propagated, each one's latency runs from clk through the clock tree and its gate to the
port. The clock tree synthesis builds one tree for the two gates, two buffers deep, and another for the flops,
three deep.

The flow buffers every port by default, here with sky130_fd_sc_hd__clkdlybuf4s15_1, and repairs no clock net
afterwards. On dclk that buffer took 2.39 ns at the fast corner into 0.2 pF, with a 2.68 ns slew, all of it on
the latches' closing side, and the flow stopped at its hold-buffer limit (failure note "Flow stops on dclk's
port buffer"). ``flow/clock_ports.tcl`` therefore marks the dclk and cclk nets dont-touch before global
placement, and each gate drives its port itself.

OpenSTA gives a propagated generated clock a single source latency, the slowest corner's, at every corner. With
the outputs to the unit latches timed against dclk, its falling edge at the fast corner was timed 1.30 ns after
clk's, where the path takes 0.45 ns there, and the flow inserted 48 hold buffers that the race does not need
(``python3 scripts/flow.py --out /work/runs/logic/flow3 --cores 2``, 2026-12-21). Those outputs are therefore
timed against clk's edges as they arrive at the output pin of dclk's gate (``set_output_delay -reference_pin``),
which drives the port alone, so that each corner sees its own tree and gate delay. cmp keeps cclk's falling
edge as its reference: its setup check binds at the slow corner, whose latency it carries.

Unit latches
~~~~~~~~~~~~

Each unit driver's latch is transparent while dclk is high and closes on dclk's falling edge, which comes from
the same falling edge of clk that launches the next word (design review, case C3). A word must therefore reach
the latch before dclk's rising edge opens it, and must not change there before the latch has closed. The two
long-channel inverters ahead of each latch hold the word back, and that hold-back counts in the word's favour.
The tree's insertion is on both sides of this race and largely cancels, while the gate's delay is on the
closing side.

The driver bench builds both sides from kit cells, from one buffered clock: DCLK through a dlclkp_4, enabled,
into the route's 120 fF and the other 19 drivers' clock inputs, and the word through the clkinv_1 and
dfxtp_1 of the synthesised falling-edge launch. The inverter drives one flop and the flop one driver, the
fastest launch. ``signoff sim signoff/mitcas.toml driver --corner tt,ss_cold,ff_hot --out
/work/runs/logic/driver -j 2`` on 2026-12-21 printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - hold_margin_ps (retiming_hold, at least 300): the held word's mid-swing after the latch has closed
     - 640.1
     - 973.1
     - 523.4
   * - word_lag_ps: the word's mid-swing at the driver's data pin after DCLK's at its clock pin
     - -72.2
     - -64.4
     - -85.1
   * - pin_hold_ps: hold_margin_ps less word_lag_ps, the time by which the word may lead DCLK's falling edge
       at the pins
     - 712.3
     - 1037.5
     - 608.5
   * - hold_delay_ps: the long-channel pair's delay, data pin to the latch's input
     - 775.3
     - 1176.9
     - 643.5
   * - s_rise_mv (switch_node_rise, at most 50)
     - 22.5
     - 25.2
     - 19.0

The gate's delay into DCLK's load exceeds that of the launch inverter and flop into one driver, so the word
leads DCLK's falling edge at the pins by 64 to 85 ps, and the hold-back alone carries the race. The constraints
take the pins' figures:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - dclk's delay from the port to the farthest latch
     - 0.15 ns
     - The top wires DCLK to the 20 drivers as one net of 800 um of met1 and 120 fF, which has no resistance
       in the benches. At minimum width that route is about 0.7 kohm, and its Elmore delay into the wire and
       the latches' 80 fF is about 0.1 ns.
   * - hold-back at the pins (hold check)
     - 0.608 ns
     - pin_hold_ps at ff_hot, the least
   * - hold-back delay (setup check)
     - 2.0 ns
     - bound: hold_delay_ps at ss_cold, 1.177 ns, rounded up, since no bench corner is slow and hot like the
       slow Liberty

- setup: output delay, max, to dclk's rising edge at its gate's output = 2.0 + 0.15 = 2.15 ns
- hold: output delay, min, from dclk's falling edge there = 0.608 - 0.15 = 0.458 ns

``report_checks -path_delay min -to data[15]``, the worst of these hold checks, on the run below shows both
sides:

.. list-table::
   :header-rows: 1

   * - Side
     - Path
     - Fast corner (ns after clk's falling edge)
     - Slow corner
   * - the word at its port
     - clk, three clkbuf_16 of the flops' tree, the flop's clock inverter, dfxtp_1, the port's clkdlybuf4s15_1
     - 0.78
     - 2.11
   * - dclk's falling edge at the gate's output
     - clk, two clkbuf_16 of the gates' tree, the dlclkp_4 into 0.2 pF
     - 0.45
     - 1.17
   * - slack, with the 0.458 ns output delay
     -
     - 0.79
     - 1.40

The flops' tree is one buffer deeper than the gates', and the flop with its port buffer is slower than the
gate, so the word leaves the block 0.33 ns after dclk's falling edge at the fast corner before the drivers'
hold-back counts. The driver bench has no fast cold corner, while the fast Liberty is at -40 C.

SDO driver
~~~~~~~~~~

sdo leaves the block into sdo_driver, a two-inverter driver of the analog top (cells/sdo_driver.spice) that
takes the rated 5 pF, so the constraint loads the port with 30 fF (the driver's input and its route) and gives
the tester's 10 ns setup and the driver's 5 ns, which the sdo_delay row bounds, as output delay. The kit's
largest buffer could not drive 5 pF within its own slew limit at the slow corner (failure note "Flow stops on the
SDO load").

Results
-------

``python3 scripts/flow.py --out /work/runs/flow_pd45 --cores 2`` (the flow bench's command, as ``make flow``
runs it) on 2026-12-21 printed the figures below in 4.9 CPU minutes of the flow's own, on a machine shared with
other work. With dclk's enable comparing all 36 outputs to the unit latches with their next values, and a
placement density of 0.6, the flow had taken 9.2 CPU minutes; with the enable on the 20 unit bits alone it took
7.4 at 0.6, nearly all of it in routing (the first detailed routing pass left 141 violations, 73 of them met1
shorts), and 4.9 at 0.45. The tree before the gated clocks took 3.4 CPU minutes on the same day.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst setup slack (ns)
     - Worst hold slack (ns)
     - Outputs to the unit latches, setup (ns)
     - Outputs to the unit latches, hold (ns)
   * - slow (ss_100C_1v60)
     - 2.624
     - 0.478
     - 21.787
     - 1.409
   * - fast (ff_n40C_1v95)
     - 4.105
     - 0.127
     - 22.496
     - 0.793

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - setup_slack_ns (logic_setup, at least 0)
     - 2.6239, on irst, whose 5 ns budget binds
   * - hold_slack_ns (logic_hold, at least 0)
     - 0.1273, at the fast corner
   * - violations (logic_routed, at most 0)
     - 0: no routing, antenna, max-slew, max-capacitance or max-fanout violation in the flow's final reports
   * - cells
     - 570 (73 flip-flops, 2 clock gates, 102 taps, 16 clock buffers, 43 clock inverters and 71 repair
       buffers, 15 of them for hold), 4,577 um^2
   * - die
     - 92.98 um by 92.98 um

At the fast corner the outputs to the unit latches change 0.793 ns later than the hold-back and skew require.
Without the hold-back inverters that margin would be 0.793 - 0.608 = 0.185 ns (arithmetic, not a run), so the
logic's clock trees, clock-to-output delay and port buffers alone cover dclk's skew there.

What was not run
----------------

The flow's ``make lvs`` fails as installed and was not run, nor was any DRC of the GDS. The logic has no
configuration of kind block, so signoff's own timing, layout and electrical checks do not judge this layout. The
host's and the comparator's budgets and the hold-back bound for setup were not simulated, nor was the driver
bench at a fast cold corner like the fast Liberty's.
