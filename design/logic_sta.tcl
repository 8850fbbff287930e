# nyarc_ctrl setup and hold at the slow corner
read_liberty $::env(SLOW_LIB)
read_verilog build/logic/nyarc_ctrl.v
link_design nyarc_ctrl
read_sdc design/logic_timing.sdc
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# report the division's two-clock and one-clock paths separately
puts "division, two-clock paths"
report_checks -path_delay max -from $division_sources -to $division_results -format end -group_path_count 5
report_checks -path_delay max -from $division_sources -to $division_results -fields {slew cap}
puts "division, one-clock paths into its registers"
report_checks -path_delay max -to $division_results -format end -group_path_count 5 -unique_paths_to_endpoint
puts "whole design"
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_check_types -max_slew -max_capacitance -violators

