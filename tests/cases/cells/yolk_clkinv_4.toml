# test input: an inverter near the yolk_clkinv_4 sizes
family = "inverter"
sites = 7

[nfet]
w = 0.77        # per finger, um
l = 0.15
fingers = 2

[pfet]
w = 2.12
l = 0.15
fingers = 2
