# yolk_dlygate4 test case: four stages, the inner pair on long gates
family = "delay"
sites = 10

[stage1.nfet]
w = 0.44
l = 0.15
fingers = 1

[stage1.pfet]
w = 1.0
l = 0.15
fingers = 1

[stage2.nfet]
w = 0.44
l = 0.65
fingers = 1

[stage2.pfet]
w = 1.0
l = 0.65
fingers = 1

[stage3.nfet]
w = 0.5
l = 0.65
fingers = 1

[stage3.pfet]
w = 0.9
l = 0.65
fingers = 1

[stage4.nfet]
w = 0.5
l = 0.15
fingers = 1

[stage4.pfet]
w = 0.9
l = 0.15
fingers = 1
