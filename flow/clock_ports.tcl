# leave dclk and cclk unbuffered: the clock gates drive the ports, where a port buffer, the kit's slowest
# delay buffer here, put 2.4 ns into dclk's edge at the fast corner and slewed past the limit
set_dont_touch [get_nets {dclk cclk}]
