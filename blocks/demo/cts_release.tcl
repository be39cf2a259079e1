# CTS reconnects the CLK pins of its sinks to the new tree, and the TDC taps are sinks of sclk:
# release only them (cts_post.tcl keeps them again after CTS).
unset_dont_touch [get_cells -hierarchical *k_tdc_tap]
