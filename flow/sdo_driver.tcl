# drive sdo's 5 pF through one buf_16, as the transistor netlists do, and keep the resizer off that net:
# the rated load is the largest entry of the kit buffer's tables, so any route tips it past max_capacitance,
# and the resizer's rebuffering then finds no option and stops the flow (RSZ-2008)
set driver [insert_buffer -buffer_cell sky130_fd_sc_hd__buf_16 -net sdo -buffer_name sdo_driver]
set_dont_touch $driver
set_dont_touch [get_nets sdo]
