###############################################################################
# Created by write_sdc
###############################################################################
current_design pilark_logic
create_clock -name clk_i -period 2000.0000 [get_ports {clk_i}]
set_max_delay -ignore_clock_latency\
    -from [get_ports {rst_ni}] 2000.0000
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
