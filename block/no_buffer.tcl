# Stand-ins for repair_design and CTS, which the block leaves out

# repair_design would stop with RSZ-0022, because the resizer has no buffer it may use
# (yolk_clkbuf_4 and yolk_clkbuf_16 are kept out by their names and yolk_dlygate4 is dont-use).
proc repair_design_helper { } {
  puts "yolk12t: repair_design left out, the resizer has no buffer it may use"
}

# The clock tree is hand-written and dont_touch. CTS would also crash (signal 11) on it,
# because the leaf inverters' output nets end on ports and reach no cell input.
proc clock_tree_synthesis { args } {
  puts "yolk12t: clock_tree_synthesis left out, the clock tree is hand-written"
}
