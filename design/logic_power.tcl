# nyarc_ctrl power at typical from one conversion's activity
read_liberty $::env(LIB)
read_verilog build/logic/nyarc_ctrl.v
link_design nyarc_ctrl
create_clock -name clk -period 3.90625 [get_ports clk]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# Estimate the wires from the kit's own wire-load table, picked by cell area
# through its 4_metls_routing selection. OpenSTA applies neither by itself.
set area 0
foreach cell [get_cells *] {
  set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
}
set liberty [open $::env(LIB)]
set bands [regexp -all -inline {wire_load_from_area \(([0-9.e+]+), *([0-9.e+]+), *(\w+)\)} [read $liberty]]
close $liberty
set wire_model ""
foreach {match low high model} $bands {
  if {$area >= $low && $area < $high} { set wire_model $model }
}
if {$wire_model == ""} { error "no wire-load band in the kit for an area of $area um2" }
set_wire_load_mode top
set_wire_load_model -name $wire_model
puts [format "cell area %.0f um2, wire-load model %s" $area $wire_model]

read_vcd -scope tb_power/dut build/logic/power.vcd
report_power -digits 6

# The clk port has no driving cell here, so logic_power.py adds its net.
report_net -digits 5 clk
