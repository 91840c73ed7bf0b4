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
set report [open $::env(REPORTS_DIR)/4_cts_clocks.rpt w]
foreach clock [all_clocks] {
  set waveform {}
  foreach time [$clock waveform] {
    lappend waveform [sta::time_sta_ui $time]
  }
  set latencies [dict create]
  puts $report "clock [get_name $clock], period [get_property $clock period] ns"
  puts $report [format "%-12s %-24s %-36s %s" register "clock net" driver "latency (ns)"]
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
    set group [expr { $driver != "" && ![$driver isDoNotTouch] ? "cts" : "hand-written" }]
    dict lappend latencies $group $latency
    dict lappend latencies all $latency
    set driven_by [expr { $driver == "" ? "port" : "[$driver getName] ([[$driver getMaster] getName])" }]
    puts $report [format "%-12s %-24s %-36s %.3f" [[$iterm getInst] getName] [$net getName] $driven_by $latency]
  }
  puts $report ""
  puts $report [format "%-14s %6s %8s %8s %8s" group pins min max skew]
  foreach group [lsort [dict keys $latencies]] {
    set values [lsort -real [dict get $latencies $group]]
    set low [lindex $values 0]
    set high [lindex $values end]
    puts $report [format "%-14s %6d %8.3f %8.3f %8.3f" $group [llength $values] $low $high [expr { $high - $low }]]
  }
  puts $report ""
}
close $report
