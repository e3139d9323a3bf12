# ==============================================================================
# aldra_ctrl.sdc        Constraints of the calibration logic
# ==============================================================================

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# fb is 100 MHz in lock and reaches about 115 MHz at the top band, so its
# counter is timed at 8.6 ns
create_clock -name fb -period 8.6 [get_ports fb]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# The host bus and the analog controls get a fifth of the period each side,
# counted from the mean clock arrival at the registers
set outside [at_mean_arrival clk]
set inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n amp_hi}]

set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# amp_hi is the amplitude detector's level, unrelated to clk, and enters the
# two-stage synchroniser amplitude_sync, so its first stage is not timed
set_false_path -from [get_ports amp_hi]

# The Gray count crosses from fb into clk on clk's falling edge. In lock fb
# rises within a few hundred ps of clk, so the bits must settle within 4 ns
# to be sampled whole 5 ns later. Hold is not checked between the domains.
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]

# The fb counter leaves reset on whichever fb edge follows rst_n, and only
# differences of its count are used, so the release is not timed against fb
set_false_path -from [get_ports rst_n] -to [get_clocks fb]
