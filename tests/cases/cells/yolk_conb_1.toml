# yolk_conb_1 test case: the cross-coupled tie pair
family = "tie"
sites = 3

[nfet]
w = 0.44
l = 0.15
fingers = 1

[pfet]
w = 0.44
l = 0.15
fingers = 1
