# ==============================================================================
# layout.tcl            Antennas, area and cells of the routed block
# ==============================================================================

read_db $::env(ALDRA_ODB)

puts "==== antennas"
check_antennas -report_file $::env(ALDRA_ANTENNA_REPORT)

puts "==== area"
report_design_area

puts "==== cells"
report_cell_usage

puts "==== end"
