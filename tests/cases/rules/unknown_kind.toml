[nwell_width]
kit = "nwell.1"
layers = "nwell"
kind = "overlap"
margin = 0.05
value = 0.89
