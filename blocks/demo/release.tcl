# pdn's global connections edit dont_touch instances' power pins: release them
# (dont_touch.tcl sets it again in the step's POST hook).
unset_dont_touch [get_cells -hierarchical *k_*]
unset_dont_touch [get_nets -hierarchical {*ring_* *tdc_d*}]
