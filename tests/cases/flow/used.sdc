###############################################################################
# Created by write_sdc
###############################################################################
current_design aldra_ctrl
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.1000 clk
create_clock -name fb -period 8.6000 [get_ports {fb}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {fb}]\
    -to [get_clocks {clk}] 4.0000
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
