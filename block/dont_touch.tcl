# The tree exists to exercise our cells, so no step may resize, buffer or remove any of it.
# Supplies are connected first, because global_connect skips an instance once it is dont_touch.
source $::env(PLATFORM_DIR)/global_connect.tcl
set_dont_touch [get_cells *]

# signal nets only: pdngen must still add pins and wires to VDD and VSS
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] ni {POWER GROUND} } {
    $net setDoNotTouch 1
  }
}
