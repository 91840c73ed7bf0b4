# Stand-in for repair_design, which the block leaves out

# repair_design would stop with RSZ-0022, because the resizer has no buffer it may use
# (yolk_clkbuf_4 and yolk_clkbuf_16 are kept out by their names and yolk_dlygate4 is dont-use).
proc repair_design_helper { } {
  puts "yolk12t: repair_design left out, the resizer has no buffer it may use"
}
