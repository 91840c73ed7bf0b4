* Inverter experiment: one sizing of the inverter sizing problem at schematic level
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param wn=1 wp=1 vdd=1.8 cload=20f
.csparam vhalf={vdd/2}
.csparam vsettled={vdd/1000}

* inverter under test
xn y a 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15

* supply, 0 % to 100 % edges of 50 ps, load
vdd vdd 0 {vdd}
vin a 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
cl y 0 {cload}

* The input charge runs from the start of the rising edge until the output
* is within 0.1 % of the supply, because the Miller charge keeps flowing
* after the ramp ends (the ramp alone gives about 15 % less).
.control
tran 0.1p 3.2n
meas tran tfall trig v(a) val=$&vhalf rise=1 targ v(y) val=$&vhalf fall=1
meas tran trise trig v(a) val=$&vhalf fall=1 targ v(y) val=$&vhalf rise=1
meas tran tsettled when v(y)=$&vsettled fall=1
meas tran qsettled integ i(vin) from=200p to=$&tsettled
meas tran qramp integ i(vin) from=200p to=250p
let fall_ps = tfall * 1e12
let rise_ps = trise * 1e12
let ratio = trise / tfall
let charge_fc = -qsettled * 1e15
let ramp_charge_fc = -qramp * 1e15
let settled_ps = (tsettled - 200e-12) * 1e12
print fall_ps rise_ps ratio charge_fc ramp_charge_fc settled_ps
.endc

.end
