create_clock -name clk -period 12.5000 -waveform {0.0000 6.2500} [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -net_delay -late 1.0300
set_timing_derate -cell_delay -early 0.9000 [get_cells {fb_counter}]
