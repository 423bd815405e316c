set results $::env(FLOW_RESULTS)

# the flow's own libraries, constraints and parasitics
set corners {}
foreach {corner library} $::env(FLOW_LIBRARIES) {
  if { [lsearch $corners $corner] < 0 } {
    lappend corners $corner
  }
}
define_corners {*}$corners
foreach {corner library} $::env(FLOW_LIBRARIES) {
  read_liberty -corner $corner $library
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

proc port_slack { ports corner delay } {
  set ends [find_timing_paths -to $ports -path_delay $delay -corner $corner -sort_by_slack]
  if { [llength $ends] == 0 } {
    error "no $delay path to the unit latches at corner $corner"
  }
  return [get_property [lindex $ends 0] slack]
}

# worst slack of each corner, then that of the outputs to the unit latches alone
set latches [get_ports {data[*] tsel[*]}]
foreach corner $corners {
  puts [format "slack %s %.4f %.4f %.4f %.4f" $corner \
    [worst_slack -max -corner $corner] [worst_slack -min -corner $corner] \
    [port_slack $latches $corner max] [port_slack $latches $corner min]]
}
