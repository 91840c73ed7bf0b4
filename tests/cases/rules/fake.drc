# A few statements in the shape of the sky130A_mr KLayout deck.
npc = polygons(95, 20)
npc.width(0.27, euclidian).output("npc.1", "npc.1 : min. npc width : 0.27um")
# npc.space(0.27, euclidian).output("npc.2", "npc.2 : min. npc spacing : 0.27um")

if SRAM_EXCLUDE
  not_sram_nsdm.not(areaid_ce).space(0.38, euclidian).output("nsdm.1", "nsdm.1 : min. nsdm spacing in periphery : 0.38um")
else
  nsdm.not(areaid_ce).space(0.38, euclidian).output("nsdm.1", "nsdm.1 : min. nsdm spacing in periphery : 0.38um")
end

via_not_mt.non_rectangles.output("via.1a", "via.1a : via outside of moduleCut should be rectangular")
via_not_mt.width(0.15, euclidian).output("via.1a_a", "via.1a_a : min. width of via outside of moduleCut : 0.15um")
m1.edges.enclosing(rectVIA.drc(width == 0.15), 0.055, euclidian).output("via.4a", "via.4a : min. m1 enclosure of 0.15um via : 0.055um")

m2.enclosing(via_outside_periphery, 0.055, euclidian).output("m2.4", "m2.4 : min. m2 enclosure of via : 0.055um")
m2.enclosing(via_inside_periphery, 0.045, euclidian).output("m2.4", "m2.4 : min. m2 enclosure of via inside areaid:core : 0.045um")
