# yolk_conb_1 test case: the cross-coupled tie with its pull-up on HI
family = "tie"
sites = 4

[nfet]
w = 0.8
l = 0.15
fingers = 1

[pfet]
w = 1.0
l = 0.15
fingers = 1

[pull.pfet]
w = 1.0
l = 0.15
fingers = 1
