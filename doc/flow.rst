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
     - 40 %, 0.6
   * - SYNTH_ARGS
     - -nofsm, so the phase register keeps its binary code as in the transistor netlists

The flow synthesises the RTL with its own Yosys script, so its netlist is not the one that ``flow/synth.tcl``
gives the transistor benches. Synthesis maps onto the typical Liberty, and every later step times the slow
and fast corners. The final report annotates one nominal OpenRCX extraction on both corners.

Constraints
-----------

The clock is 50 ns (20 MHz) on clk. Every cell and net delay is derated by 5 %, early and late. Every input is
driven by a sky130_fd_sc_hd__buf_4, as in the benches. Each output to the analog blocks carries 30 fF (the
hold-delay gates of a unit driver, about 11 fF, and its route), and sdo the datasheet's 5 pF.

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
     - the comparator, after the falling edge
     - input delay 20 ns (max), 0 (min) from the falling edge
     - The comparator evaluates while CLK is low and its latch holds while CLK is high. The 20 ns is a
       budget, not a simulated figure.
   * - data[19:0], tsel[15:0]
     - the falling edge
     - output delay 2.15 ns (max) to the rising edge, 0.508 ns (min) from the falling edge
     - the unit latches, below
   * - irst
     - the rising edge
     - output delay 45 ns (max), 0 (min)
     - irst settles within 5 ns of its edge. A fixed irst delay shortens every integration alike, so it
       cancels in the difference of two counts.
   * - sdo
     - the falling edge
     - output delay 10 ns (max), 0 (min), 5 pF
     - the tester samples on the next rising edge and is given 10 ns of the half clock

Unit latches
~~~~~~~~~~~~

Each unit driver's latch is transparent while CLK is high and closes on the falling edge, which is the edge
that launches the next word (design review, case C3). A word must therefore reach the latch before the rising
edge that opens it, and must not change there before the latch has closed. The two long-channel inverters ahead
of each latch hold the word back, and that hold-back counts in the word's favour.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - skew between the drivers' clock and the logic's clk pin
     - 0.15 ns, either sign
     - The top wires CLK to both as one net of 800 um of met1 and 120 fF, which has no resistance in the
       benches. At minimum width that route is about 0.7 kohm, and its Elmore delay into the wire and about
       0.1 pF of latch and comparator gates is 0.12 ns.
   * - hold-back, less the latch's hold (hold check)
     - 0.658 ns
     - the driver bench's retiming_hold (MITCAS README, Results): 658 ps at tt, 1,224 ps at ss_cold, 701 ps at
       ff_hot, the least taken
   * - hold-back delay (setup check)
     - 2.0 ns
     - bound at the slow corner: ss_cold's 1.224 ns plus the delay of the driver's clock inverse, which the
       bench does not print, rounded up

The driver bench launches the word and the clock together, each through one kit buffer, and measures from the
clock inverse's mid-swing, where the latch is closed, to the held word's mid-swing. Its margin is therefore the
time by which the word may change at the driver's pins before CLK falls there, within the difference of the two
buffers' delays (a few tens of picoseconds). The constraints follow from it:

- setup: output delay, max, from the rising edge = 2.0 + 0.15 = 2.15 ns
- hold: output delay, min, from the falling edge = 0.658 - 0.15 = 0.508 ns

The hold check thus compares the word's arrival at the logic's port, which includes the logic's clock insertion
and clock-to-output delay, with the same falling edge, and so covers the C3 race at the fast corner. The driver
bench has no fast cold corner, while the fast Liberty is at -40 C, so the results also give the margin without
the hold-back.

SDO driver
~~~~~~~~~~

sdo leaves the block into sdo_driver, a two-inverter driver of the analog top (cells/sdo_driver.spice) that
takes the rated 5 pF, so the constraint loads the port with 30 fF (the driver's input and its route) and gives
the tester's 10 ns setup and the driver's 5 ns, which the sdo_delay row bounds, as output delay. The kit's
largest buffer could not drive 5 pF within its own slew limit at the slow corner (failure note "Flow stops on the
SDO load").

Results
-------

``python3 scripts/flow.py --out build/flow --cores 2`` (the flow bench's command, as ``make flow`` runs it) on
2026-12-20 printed the figures below in 4.9 CPU minutes of the flow's own.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst setup slack (ns)
     - Worst hold slack (ns)
     - Outputs to the unit latches, setup (ns)
     - Outputs to the unit latches, hold (ns)
   * - slow (ss_100C_1v60)
     - 2.945
     - 0.635
     - 20.525
     - 2.312
   * - fast (ff_n40C_1v95)
     - 4.247
     - 0.190
     - 22.050
     - 1.169

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - setup_slack_ns (logic_setup, at least 0)
     - 2.9447, on irst, whose 5 ns budget binds
   * - hold_slack_ns (logic_hold, at least 0)
     - 0.1897, at the fast corner
   * - violations (logic_routed, at most 0)
     - 0: no routing, antenna, max-slew, max-capacitance or max-fanout violation in the flow's final reports
   * - cells
     - 479 (72 flip-flops, 96 taps, 9 clock buffers and 64 repair buffers), 4,005 um^2
   * - die
     - 88.37 um by 88.37 um

At the fast corner the outputs to the unit latches change 1.169 ns later than the hold-back and skew require. Without the hold-back inverters that margin would be 1.169 - 0.658 = 0.511 ns (arithmetic, not a
run), so the logic's clock insertion and clock-to-output delay alone cover the skew there.

What was not run
----------------

The flow's ``make lvs`` fails as installed and was not run, nor was any DRC of the GDS. The logic has no
configuration of kind block, so signoff's own timing, layout and electrical checks do not judge this layout. The
host's and the comparator's budgets and the hold-back bound for setup were not simulated.
