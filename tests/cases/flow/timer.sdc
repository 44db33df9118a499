###############################################################################
# Created by write_sdc
###############################################################################
current_design sequencer
create_clock -name clkw -period 25.0000 [get_ports {clkw}]
set_propagated_clock [get_clocks {clkw}]
###############################################################################
# Timing Derate
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
