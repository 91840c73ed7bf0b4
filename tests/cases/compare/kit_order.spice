* test input: a 1 / 2 inverter with its ports in the kit's order, the port list continued on a second line
.subckt testkit__inv_2 A VGND VNB
+ VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ends testkit__inv_2
