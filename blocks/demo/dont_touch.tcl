# Keep the structural DCO, TDC and readout (instances k_*, ring and TDC nets) as drawn: the
# resizer would otherwise resize, buffer or remove them (remove_buffers takes the buf_2s).
set_dont_touch [get_cells -hierarchical *k_*]
set_dont_touch [get_nets -hierarchical {*ring_* *tdc_d*}]
