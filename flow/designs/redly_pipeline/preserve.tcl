# The block's netlist is written by hand: every cell in it is there on purpose
# (the trim cells, the latches, the buffers between ranks), so the resizer may
# neither remove nor resize them.  The pulse nets P/PN go straight from each
# pulse generator to its ten latches: the generator is sized for that load, and
# a buffer on P but not on PN would skew the pair the latch's tri-state needs.
# Power pins first: a dont_touch instance is left out of later global connects.
source $::env(PLATFORM_DIR)/global_connect.tcl
# The pulse generators stay free so that CTS can drive their CLK pins.
set_dont_touch [get_cells * -filter "ref_name !~ redly_sc7__pulsegen*"]
set_dont_touch [get_nets {p0 pn0 p1 pn1}]
