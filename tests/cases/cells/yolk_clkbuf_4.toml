# yolk_clkbuf_4 test case: a two-stage buffer
family = "buffer"
sites = 6

[stage1.nfet]
w = 0.44
l = 0.15
fingers = 1

[stage1.pfet]
w = 1.0
l = 0.15
fingers = 1

[stage2.nfet]
w = 0.8
l = 0.15
fingers = 2

[stage2.pfet]
w = 1.9
l = 0.15
fingers = 2
