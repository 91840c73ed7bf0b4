* Stand-in for yolk_clkdiv2 without the PDK whose Q never leaves VGND
.subckt yolk_clkdiv2 CLK RESET_B Q VPWR VGND VPB VNB
rout Q VGND 1k
.ends yolk_clkdiv2
