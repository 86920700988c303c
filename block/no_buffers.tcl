# the library has no buffer: repair_design can only fail, so the block keeps its netlist as
# synthesised, and its slew and capacitance are what the drivers give
proc repair_design_helper { } {
  puts "repair_design skipped: the library has no buffer"
}

# the block is combinational and its clock is virtual, so it has no clock tree to build
proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis skipped: no clock net and no clock buffer"
}
