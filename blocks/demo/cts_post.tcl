# TritonCTS clones the driver of a clock defined at an instance pin (the DCO clock at
# k_clk_buf/X) once per sink cluster, and its clones get no power connections: without this
# the final netlist has 9 unpowered CLKBUF_4s (block LVS caught it). Then keep again.
global_connect
source [file join [file dirname [info script]] dont_touch.tcl]
