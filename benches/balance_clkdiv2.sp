* Balance of yolk_clkdiv2: CLK to Q rise delay over fall delay at 50 ps CLK edges into the stated load
.param vdd=1.8 cload=10f
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}

xdut CLK RESET_B Q VPWR VGND VPB VNB yolk_clkdiv2

vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vpb VPB 0 {vdd}
vnb VNB 0 0

* clear with CLK low, then two rising edges, the first to make Q rise and the second to make it fall
vreset RESET_B 0 pwl(0 0 0.5n 0 0.55n {vdd})
vclk CLK 0 pwl(0 0 1.5n 0 1.55n {vdd} 3n {vdd} 3.05n 0 4.5n 0 4.55n {vdd})
cl Q 0 {cload}

.control
tran 1p 6n

* Q must be low before the first edge, high between the edges and low after the second, or the
* delays below belong to some other event.
meas tran q_cleared find v(Q) at=1.5n
meas tran q_set find v(Q) at=4.5n
meas tran q_toggled find v(Q) at=6n
if q_cleared > vlow or q_set < vhigh or q_toggled > vlow
  echo "yolk_clkdiv2 did not clear, rise and fall in turn: Q $&q_cleared, $&q_set, $&q_toggled V"
  quit 1
end

meas tran trise trig v(CLK) val=$&vhalf rise=1 targ v(Q) val=$&vhalf rise=1
meas tran tfall trig v(CLK) val=$&vhalf rise=2 targ v(Q) val=$&vhalf fall=1
let rise_ps = trise * 1e12
let fall_ps = tfall * 1e12
let ratio = trise / tfall
print ratio rise_ps fall_ps
.endc

.end
