[polycon_diff_space]
kit = "licon.14"
layers = "poly licon to diff"
kind = "spacing"
kit_value = 0.19
margin = 0.02
value = 0.21
