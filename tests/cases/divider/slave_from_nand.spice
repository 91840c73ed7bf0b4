* yolk_clkdiv2's schematic with the master fed from S1 and the slave from the master's NAND output MB, a deliberately wrong divider for tests/test_divider_reset.py
.subckt yolk_clkdiv2 CLK RESET_B Q VPWR VGND VPB VNB
XN1 CKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XP1 CKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XN2 CK CKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XP2 CK CKB VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XN3 MA CKB S1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XP3 MA CK S1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XN4 MB MA N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XN5 N1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XP4 MB MA VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XP5 MB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XN6 MA CK KN1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XN7 KN1 MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XP6 MA CKB KP1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XP7 KP1 MB VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XN8 S1 CK MB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XP8 S1 CKB MB VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XN9 S2 S1 N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XN10 N2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XP9 S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XP10 S2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XN11 S1 CKB KN2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XN12 KN2 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XP11 S1 CK KP2 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XP12 KP2 S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XN13 Q S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1
XP13 Q S2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 m=1
.ends yolk_clkdiv2
