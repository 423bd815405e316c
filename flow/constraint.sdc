current_design mitcas_logic

set period 50.0
create_clock -name clk -period $period [get_ports clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.03 [get_ports {data[*] tsel[*] irst}]
# sdo drives the input of sdo_driver, which drives the pin's rated 5 pF outside this block
set_load 0.03 [get_ports sdo]

# d and test from the host, launched on the rising edge
set host_input_max 10.0
set_input_delay -clock clk -max $host_input_max [get_ports {d[*] test}]
set_input_delay -clock clk -min 0.0 [get_ports {d[*] test}]

# test may change at any time, since the tester drives it asynchronously, and a two-flop synchronizer takes it
set_false_path -hold -from [get_ports test]

# cmp moves only while clk is low: the comparator evaluates from the falling edge and its latch holds while clk is high
set comparator_max 20.0
set_input_delay -clock clk -clock_fall -max $comparator_max [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 -add_delay [get_ports cmp]

# skew of the drivers' clock against clk here, either sign: about 0.12 ns through the top's 800 um of met1
set clock_skew 0.15

# the driver bench's retiming_hold at tt, the least of its corners, already net of the latch's own hold
set hold_back 0.658

# the long-channel pair's delay at the slow corner, bounded from retiming_hold at ss_cold
set hold_back_slow 2.0

# unit latches, open while clk is high and closed by the falling edge that launches the next word
# setup: the word, held back by the driver's long-channel pair, reaches the latch before the rising edge opens it
# hold: the word leaves the logic no earlier than the latch's closing, plus the skew, less the held-back time
set latch_ports [get_ports {data[*] tsel[*]}]
set_output_delay -clock clk -max [expr {$hold_back_slow + $clock_skew}] $latch_ports
set_output_delay -clock clk -clock_fall -min [expr {$hold_back - $clock_skew}] -add_delay $latch_ports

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
