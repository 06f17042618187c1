# The clock tree is in the RTL, so CTS leaves the clock net and everything under it alone.
set_cts_config -skip_nets [get_nets clk]
