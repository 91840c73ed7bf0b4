* Stand-in for yolk_clkdiv2 without the PDK: a master-slave toggle of ideal elements whose feedback
* settles through an RC, tau_rise after Q falls and tau_fall after Q rises
.subckt yolk_clkdiv2 CLK RESET_B Q VPWR VGND VPB VNB
.param tau_rise=1p tau_fall=1p tau_latch=1p

* feedback, !Q late
bfeedback VGND FEEDBACK I = 1p * (v(VPWR) - v(Q) - v(FEEDBACK)) / (v(VPWR) - v(Q) > v(FEEDBACK) ? tau_rise : tau_fall)
cfeedback FEEDBACK VGND 1p

* Each latch drives its node to the rail on the side of mid-supply that its input is on, so that it
* regenerates like a flop. The master is open while CLK is low, the slave while CLK is high, and
* RESET_B low clears the slave.
bmaster VGND MASTER I = 1p * (v(VPWR) * (v(FEEDBACK) > v(VPWR) / 2 ? 1 : 0) - v(MASTER)) / tau_latch * (v(CLK) < v(VPWR) / 2 ? 1 : 0)
cmaster MASTER VGND 1p
rmaster MASTER VGND 1T
bslave VGND SLAVE I = 1p * ((v(VPWR) * (v(MASTER) > v(VPWR) / 2 ? 1 : 0) - v(SLAVE)) * (v(CLK) > v(VPWR) / 2 ? 1 : 0) - v(SLAVE) * (v(RESET_B) < v(VPWR) / 2 ? 1 : 0)) / tau_latch
cslave SLAVE VGND 1p
rslave SLAVE VGND 1T

bout Q VGND V = v(SLAVE)
.ends yolk_clkdiv2
