* Balance of yolk_clkinv_8: rise delay over fall delay at 50 ps edges into the stated load
.param vdd=1.8 cload=40f
.csparam vhalf={vdd/2}

xdut A Y VPWR VGND VPB VNB yolk_clkinv_8

vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vpb VPB 0 {vdd}
vnb VNB 0 0

* 0 % to 100 % edges of 50 ps, rising first
vin A 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
cl Y 0 {cload}

.control
tran 1p 3.2n
meas tran tfall trig v(A) val=$&vhalf rise=1 targ v(Y) val=$&vhalf fall=1
meas tran trise trig v(A) val=$&vhalf fall=1 targ v(Y) val=$&vhalf rise=1
let fall_ps = tfall * 1e12
let rise_ps = trise * 1e12
let ratio = trise / tfall
print ratio rise_ps fall_ps
.endc

.end
