# Entries that the fake tech file and deck can answer, each at kit + margin.

[nwell_width]
kit = "nwell.1"
layers = "nwell"
kind = "width"
margin = 0.05
value = 0.89

[licon_gate_space]
kit = "licon.11"
layers = "diff licon to gate"
kind = "spacing"
line = "Diffusion contact to gate"
margin = 0.02
value = 0.075

[li_area]
kit = "li.6"
layers = "li1"
kind = "area"
margin = 0.01
value = 0.0661

[npc_polycon_enclosure]
kit = "licon.15"
layers = "npc around poly licon"
kind = "enclosure"
line = "layer NPC pc"
source = "magic-cif"
margin = 0.02
value = 0.12

[npc_width]
kit = "npc.1"
layers = "npc"
kind = "width"
source = "klayout"
margin = 0.02
value = 0.29

[nsdm_space]
kit = "nsdm.1"
layers = "nsdm"
kind = "spacing"
source = "klayout"
margin = 0.02
value = 0.40

[met2_via_enclosure]
kit = "m2.4"
layers = "met2 around via"
kind = "enclosure"
line = "min. m2 enclosure of via"
source = "klayout"
margin = 0.02
value = 0.075

[via_size]
kit = "via.1a_a"
layers = "via"
kind = "cut"
source = "klayout"
margin = 0.0
value = 0.15

[met1_via_enclosure]
kit = "via.4a"
layers = "met1 around via"
kind = "enclosure"
form = "via.1a + 2 * via.4a"
margin = 0.02
value = 0.075

[via_space]
kit = "via.2"
layers = "via"
kind = "spacing"
form = "via.2 - 2 * via.4a"
margin = 0.02
value = 0.19

[met1_via_enclosure_end]
kit = "via.5a"
layers = "met1 around via, one direction"
kind = "enclosure"
form = "via.5a - via.4a"
margin = 0.02
value = 0.105
