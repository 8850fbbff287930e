# nyarc_ctrl power at typical from one conversion's activity
read_liberty $::env(LIB)
read_verilog build/logic/nyarc_ctrl.v
link_design nyarc_ctrl
create_clock -name clk -period 3.90625 [get_ports clk]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
read_vcd -scope tb_power/dut build/logic/power.vcd
report_power -digits 6
