* Rails of yolk_fill_1: standing current and capacitance from VPWR to VGND
.param vdd=1.8
.csparam vtop={vdd}

xdut VPWR VGND VPB VNB yolk_fill_1

* VPWR ramps up in 1 ns and then stands
vpwr VPWR 0 pwl(0 0 1n {vdd})
vgnd VGND 0 0

* wells tied as in a row
vpb VPB VPWR 0
vnb VNB VGND 0

.control
tran 1p 3n
meas tran qramp integ i(vpwr) from=0 to=2n
meas tran istand avg i(vpwr) from=2.5n to=3n
let cap_ff = abs(qramp) / $&vtop * 1e15
let leak_pa = abs(istand) * 1e12
print cap_ff leak_pa
.endc

.end
