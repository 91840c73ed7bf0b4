# A column every 14 um keeps every cell within 15 um of a tap (worst 14.03 um).
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
