# CTS builds from yolk_clkbuf_4 only. The string also makes yolk_clkbuf_16 the resizer's
# buffer in this step, without which CTS stops with RSZ-0022 (no buffers found).
set_cts_config -clock_buffer_string yolk_clkbuf_4

# CTS would rebuild the hand-written tree's nets too, so every dont_touch net is skipped.
# The clock ports' own nets stay in, because CTS walks no further than a skipped root.
# Keep the bank on one net below each clock. With trees on two nets, CTS balances their
# latency by buffering the skipped nets above them and stops with ODB-0370.
set block [ord::get_db_block]
set roots {}
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    lappend roots [[[$block findBTerm [get_full_name $source]] getNet] getName]
  }
}
set hand_written {}
foreach net [$block getNets] {
  if { [$net isDoNotTouch] && [$net getName] ni $roots } {
    lappend hand_written [$net getName]
  }
}
set_cts_config -skip_nets $hand_written
