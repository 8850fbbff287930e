# nyarc_ctrl timing constraints

create_clock -name clk -period 3.906 [get_ports clk]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]

# Relax the division to two clocks. Its registers load only when advance is
# set, which is every second control clock, and their sources change only on
# those clocks or when reading rises, one clock before the first load. The
# counters' first stages sit on gated copies of clk, but they stop at the
# window's end, several clocks before reading rises. The reading flop is found
# through its read gates, because synthesis names its net after them.
proc flops_driving {pattern} {
  return [get_cells -of_objects [get_pins -of_objects [get_nets $pattern] -filter "direction == output"]]
}
proc flops_clocked_by {pattern} {
  return [get_cells -of_objects [get_pins -of_objects [get_nets $pattern] -filter "direction == input"]]
}
proc flops_driving_pins {pattern} {
  return [get_cells -of_objects [get_pins -of_objects [get_nets -of_objects [get_pins $pattern]] -filter "direction == output"]]
}

set division_sources [concat \
  [flops_clocked_by {count_high.clk count_low.clk}] \
  [flops_driving_pins {read_high.bit_gate*/B}] [flops_driving {total_held[*]}] \
  [flops_driving {remainder[*]}] [flops_driving {quotient[*]}]]
set division_results [concat \
  [flops_driving {total_held[*]}] [flops_driving {remainder[*]}] \
  [flops_driving {quotient[*]}] [flops_driving {code[*]}] [flops_driving error]]

set_multicycle_path 2 -setup -from $division_sources -to $division_results
set_multicycle_path 1 -hold  -from $division_sources -to $division_results
