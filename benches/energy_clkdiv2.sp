* Energy of yolk_clkdiv2 per CLK cycle at 1 GHz: supply charge over whole cycles times the supply
.param vdd=1.8 cload=10f
.csparam supply={vdd}

xdut CLK RESET_B Q VPWR VGND VPB VNB yolk_clkdiv2

vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vpb VPB 0 {vdd}
vnb VNB 0 0

vreset RESET_B 0 pwl(0 0 0.5n 0 0.55n {vdd})
vclk CLK 0 pulse(0 {vdd} 2n 50p 50p 450p 1n)
cl Q 0 {cload}

.control
tran 1p 12.5n

* Two cycles after the first edge are left out, then eight whole cycles are counted from the start of a
* rising edge. The count is even, so Q and its load end where they started.
meas tran charge_vpwr integ i(vpwr) from=4n to=12n
meas tran charge_vpb integ i(vpb) from=4n to=12n
let clock_mhz = 1000
let energy_fj = -(charge_vpwr + charge_vpb) * supply / 8 * 1e15
print clock_mhz energy_fj
.endc

.end
