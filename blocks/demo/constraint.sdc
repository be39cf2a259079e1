# Clocks of the demo block. sclk samples the TDC; the DCO clock is defined at the clock buffer
# output that drives the counter (the ring itself is a combinational loop, not a timing path).
current_design demo
create_clock -name sclk -period 5.0 [get_ports sclk]
create_clock -name dco  -period 2.5 [get_pins {k_clk_buf/X}]
set_clock_groups -asynchronous -group {sclk} -group {dco}
set_input_delay  1.0 -clock sclk [delete_from_list [all_inputs] [get_ports sclk]]
set_output_delay 1.0 -clock sclk [all_outputs]
set_load 0.005 [all_outputs]
