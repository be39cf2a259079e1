# ORFS design config of the witrack demo block on PLATFORM sky130hs with the wt333 cells
# (blocks/wt333.mk binds the library; witrack/block.py passes the variables it reads).
export DESIGN_NAME     = demo
export DESIGN_NICKNAME = demo
export PLATFORM        = sky130hs

export VERILOG_FILES = $(WITRACK_ROOT)/blocks/demo/demo.v
export SDC_FILE      = $(WITRACK_ROOT)/blocks/demo/constraint.sdc

include $(WITRACK_ROOT)/blocks/wt333.mk
include $(WITRACK_ROOT)/blocks/flow.mk

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export ABC_AREA         = 1
export EQUIVALENCE_CHECK = 0
export SYNTH_HIERARCHICAL = 0

# structural instances (k_*) and ring/TDC nets are dont_touch from synthesis on (the flag is
# kept in the odb), released around pdn, whose global connections edit their power pins, and
# for the TDC taps (clock sinks) around CTS, which reconnects their CLK pins to its tree
export POST_SYNTH_TCL = $(WITRACK_ROOT)/blocks/demo/dont_touch.tcl
export PRE_PDN_TCL    = $(WITRACK_ROOT)/blocks/demo/release.tcl
export POST_PDN_TCL   = $(WITRACK_ROOT)/blocks/demo/dont_touch.tcl
export PRE_CTS_TCL    = $(WITRACK_ROOT)/blocks/demo/cts_release.tcl
export POST_CTS_TCL   = $(WITRACK_ROOT)/blocks/demo/cts_post.tcl


# a block of ~100 cells gains nothing from timing-driven placement, and its repair loop
# spun for minutes on the DCO's combinational loops
export GPL_TIMING_DRIVEN = 0
