# pdn's global connections and CTS's clock tree edit dont_touch instances' pins: release them
# (dont_touch.tcl sets it again in the step's POST hook).
unset_dont_touch [get_cells -hierarchical *k_*]
unset_dont_touch [get_nets -hierarchical {*ring_* *tdc_d*}]
