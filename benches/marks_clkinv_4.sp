* Marks of yolk_clkinv_4: delays and input charge into 20 fF with 50 ps edges
.param vdd=1.8 cload=20f
.csparam vhalf={vdd/2}
.csparam vsettled={vdd/1000}

xdut A Y VPWR VGND VPB VNB yolk_clkinv_4

vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vpb VPB 0 {vdd}
vnb VNB 0 0

* 0 % to 100 % edges of 50 ps, rising first
vin A 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
cl Y 0 {cload}

* The charge runs from the start of the rising edge until Y is within 0.1 %
* of the supply, because the Miller charge keeps flowing after the ramp.
.control
tran 1p 3.2n
meas tran tfall trig v(A) val=$&vhalf rise=1 targ v(Y) val=$&vhalf fall=1
meas tran trise trig v(A) val=$&vhalf fall=1 targ v(Y) val=$&vhalf rise=1
meas tran tsettled when v(Y)=$&vsettled fall=1
meas tran qsettled integ i(vin) from=200p to=$&tsettled
let fall_ps = tfall * 1e12
let rise_ps = trise * 1e12
let charge_fc = -qsettled * 1e15
print fall_ps rise_ps charge_fc
.endc

.end
