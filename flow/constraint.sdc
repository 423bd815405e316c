current_design mitcas_logic

set period 50.0
create_clock -name clk -period $period [get_ports clk]

# gated clocks, defined on their ports so that each one's latency, once propagated, runs from clk through the
# clock tree and its kit clock gate to where it leaves the block
create_generated_clock -name dclk -source [get_ports clk] -divide_by 1 [get_ports dclk]
create_generated_clock -name cclk -source [get_ports clk] -divide_by 1 [get_ports cclk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.03 [get_ports {data[*] tsel[*] irst}]
# sdo drives the input of sdo_driver, which drives the pin's rated 5 pF outside this block
set_load 0.03 [get_ports sdo]
# dclk: 120 fF of route and the 20 latches' clock inputs, about 4 fF each; cclk: 15 fF of route and the
# comparator's clock gates
set_load 0.2 [get_ports dclk]
set_load 0.03 [get_ports cclk]

# d and test from the host, launched on the rising edge
set host_input_max 10.0
set_input_delay -clock clk -max $host_input_max [get_ports {d[*] test}]
set_input_delay -clock clk -min 0.0 [get_ports {d[*] test}]

# test may change at any time, since the tester drives it asynchronously, and a two-flop synchronizer takes it
set_false_path -hold -from [get_ports test]

# cmp moves only after a falling edge of cclk, on which the comparator decides, and holds otherwise
set comparator_max 20.0
set_input_delay -clock cclk -clock_fall -max $comparator_max [get_ports cmp]
set_input_delay -clock cclk -clock_fall -min 0.0 -add_delay [get_ports cmp]

# dclk's delay from this port to the farthest latch: about 0.1 ns through the top's 800 um of met1
set clock_skew 0.15

# the driver bench's pin_hold_ps at ff_hot, the least of its corners: the time by which the word may lead dclk's
# falling edge at a driver's pins, the long-channel pair's delay less the latch's closing
set hold_back 0.608

# the long-channel pair's delay at the slow corner, bounded from the driver bench's hold_delay_ps at ss_cold
set hold_back_slow 2.0

# unit latches, open while dclk is high and closed by its falling edge, with which the next word leaves
# setup: the word, held back by the driver's long-channel pair, reaches the latch before dclk's rising edge opens it
# hold: the word leaves no earlier than dclk's falling edge here, plus the skew, less the hold-back
# time both against clk at the output of dclk's gate, which drives the port alone: OpenSTA gives the propagated
# generated clock the slowest corner's latency at every corner, which put dclk's edge 0.85 ns late at the fast one
set latch_ports [get_ports {data[*] tsel[*]}]
set dclk_source [get_pins dclk_gate/GCLK]
set_output_delay -clock clk -reference_pin $dclk_source -max [expr {$hold_back_slow + $clock_skew}] $latch_ports
set_output_delay -clock clk -clock_fall -reference_pin $dclk_source -min [expr {$hold_back - $clock_skew}] \
    -add_delay $latch_ports

# irst drives the integrator's reset switch and settles within a tenth of the clock that it starts
set irst_settle 5.0
set_output_delay -clock clk -max [expr {$period - $irst_settle}] [get_ports irst]
set_output_delay -clock clk -min 0.0 [get_ports irst]

# sdo, launched on the falling edge, is sampled by the tester on the next rising edge, after sdo_driver's
# delay into 5 pF, bounded by the sdo_delay row
set tester_setup 10.0
set sdo_driver_delay 5.0
set_output_delay -clock clk -max [expr {$tester_setup + $sdo_driver_delay}] [get_ports sdo]
set_output_delay -clock clk -min 0.0 [get_ports sdo]
