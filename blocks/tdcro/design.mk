# tdcro, the synthesized TDC readout: what both of its ORFS configs share (config_wt333.mk with
# our cells, config_hs.mk with the kit's sky130_fd_sc_hs read in place from the platform).
# witrack/synth.py passes WITRACK_ROOT and WITRACK_SDC (this run's copy of constraint.sdc with
# its clock period).
export DESIGN_NAME     = tdcro
export DESIGN_NICKNAME = tdcro
export PLATFORM        = sky130hs

export VERILOG_FILES = $(WITRACK_ROOT)/blocks/tdcro/tdcro.v
export SDC_FILE      = $(WITRACK_SDC)

include $(WITRACK_ROOT)/blocks/flow.mk

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
# one free site each side of a cell in detail placement (both libraries, same settings): without
# it the wt333 run kept one met1 short through 60 detailed-routing iterations, where
# OAI21_1's vertical met1 Y strap abutted FA_1's COUT pin at the neighbour's edge (our cells
# route some nets in met1 inside the cell; the kit's use li1)
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export ABC_AREA          = 1
export EQUIVALENCE_CHECK = 0
export SYNTH_HIERARCHICAL = 0
