# The resizer leaves any cell named like CLKBUF out of its buffers, so with
# yolk_clkbuf_4 as the library's only buffer both repair_design and
# clock_tree_synthesis stop (RSZ-0022). The block's own clkbuf and inverter tree is
# its clock tree, and every instance and signal net is dont_touch, so neither step
# could change anything. Both are reported and left out.
proc repair_design_helper { } {
  puts "yolk12t: repair_design left out, the library has no data buffer"
}

proc clock_tree_synthesis { args } {
  puts "yolk12t: clock_tree_synthesis left out, the resizer takes no clock buffer"
}
