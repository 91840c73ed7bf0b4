* test input: an inverter whose input port is B, which the inverter family does not have
.subckt testkit__inv_2 B VGND VNB VPB VPWR Y
X0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ends testkit__inv_2
