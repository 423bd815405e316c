# leave dclk and cclk out of the port buffering: the flow's port buffer, a clkdlybuf4s15_1, put 2.4 ns into
# dclk's edge at the fast corner and slewed past the limit, and no later step repairs a clock net
set_dont_touch [get_nets {dclk cclk}]
