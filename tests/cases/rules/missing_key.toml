[nwell_width]
kit = "nwell.1"
layers = "nwell"
kind = "width"
value = 0.89
