# The library holds no buffer until yolk_clkbuf_4 is drawn, and both repair_design
# (RSZ-0022) and clock_tree_synthesis (RSZ-0110) stop without one. The block's own
# inverter tree is its clock tree, and every instance and signal net is dont_touch,
# so neither step could change anything. Both are reported and left out.
proc repair_design_helper { } {
  puts "yolk12t: repair_design left out, the library has no buffer cell yet"
}

proc clock_tree_synthesis { args } {
  puts "yolk12t: clock_tree_synthesis left out, the library has no buffer cell yet"
}
