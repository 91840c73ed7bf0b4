* test input: the 1 / 1 inverter of the inverter experiment (Example 1) with the row ports
.subckt inverter_1_1 A Y VPWR VGND VPB VNB
xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends inverter_1_1
