# CTS's own summary, and the latency of every register clock pin after CTS
report_cts -out_file $::env(REPORTS_DIR)/4_cts_tree.rpt

proc inversions { iterm } {
  set count 0
  set net [$iterm getNet]
  while { 1 } {
    set driver ""
    foreach other [$net getITerms] {
      if { [$other isOutputSignal] } {
        set driver $other
      }
    }
    if { $driver == "" } {
      return $count
    }
    set inst [$driver getInst]
    set cell [get_lib_cells -of_objects [get_cells [$inst getName]]]
    if { [get_property $cell is_inverter] } {
      incr count
    } elseif { ![get_property $cell is_buffer] } {
      error "yolk12t: the clock passes [$inst getName] ([get_name $cell]), which is neither a buffer nor an inverter"
    }
    foreach other [$inst getITerms] {
      if { [$other isInputSignal] } {
        set net [$other getNet]
      }
    }
  }
}

# A pin's rising edge follows the clock's falling edge when an odd count of inverters lies between them.
# The tree is cts where CTS drives the pin and hand where a dont_touch cell does.
set report [open $::env(REPORTS_DIR)/4_cts_clocks.rpt w]
foreach clock [all_clocks] {
  set waveform {}
  foreach time [$clock waveform] {
    lappend waveform [sta::time_sta_ui $time]
  }
  puts $report "clock [get_name $clock] period [get_property $clock period]"
  puts $report [format "%-12s %-24s %-20s %-16s %-5s %s" register "clock_net" driver driver_cell tree latency_ns]
  set names {}
  foreach pin [all_registers -clock $clock -clock_pins] {
    lappend names [get_full_name $pin]
  }
  if { $names == {} } {
    error "yolk12t: STA finds no register clock pin on clock [get_name $clock], so no latency can be read"
  }
  foreach name [lsort -dictionary $names] {
    set pin [get_pins $name]
    set iterm [[ord::get_db_block] findITerm $name]
    set net [$iterm getNet]
    set driver ""
    foreach other [$net getITerms] {
      if { [$other isOutputSignal] } {
        set driver [$other getInst]
      }
    }
    set edge [lindex $waveform [expr { [inversions $iterm] % 2 }]]
    set latency [expr { [get_property $pin arrival_max_rise] - $edge }]
    if { $driver == "" } {
      set tree hand
      set driver_name -
      set driver_cell port
    } else {
      set tree [expr { [$driver isDoNotTouch] ? "hand" : "cts" }]
      set driver_name [$driver getName]
      set driver_cell [[$driver getMaster] getName]
    }
    puts $report [format "%-12s %-24s %-20s %-16s %-5s %.4f" [[$iterm getInst] getName] [$net getName] \
      $driver_name $driver_cell $tree $latency]
  }
  puts $report ""
}
close $report
