* Stand-in with the ports of the kit's dfrbp_1 in the kit's order
.subckt sky130_fd_sc_hd__dfrbp_1 CLK D RESET_B VGND VNB VPB
+ VPWR Q Q_N
rq Q VGND 1k
rqn Q_N VPWR 1k
.ends
