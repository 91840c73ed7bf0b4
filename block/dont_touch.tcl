# The tree exists to exercise our cells, so no step may resize, buffer or remove any of it.
# Supplies are connected first, because global_connect skips an instance once it is dont_touch.
source $::env(PLATFORM_DIR)/global_connect.tcl

# CTS moves the bank's clock pins onto the buffers it inserts, so the dividers and the
# nets that clock them stay free. Such a net must feed no hand-written cell as well,
# because CTS would move that cell's pin too and stop with ODB-0370.
set bank_clocks {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "yolk_clkdiv2" } {
    lappend bank_clocks [[$inst findITerm CLK] getNet]
    continue
  }
  $inst setDoNotTouch 1
}

# signal nets only: pdngen must still add pins and wires to VDD and VSS
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] ni {POWER GROUND} && $net ni $bank_clocks } {
    $net setDoNotTouch 1
  }
}
