* Power-up of yolk_conb_1: HI and LO as shares of VPWR after a 1 us supply ramp, and the recovery from the second state
.param vdd=1.8
.csparam vhigh={0.95*vdd}
.csparam vlow={0.05*vdd}

* VPWR and VPB ramp together from 0 with every node at 0
xdut HI LO VPWR VGND VPWR VGND yolk_conb_1
vpwr VPWR 0 pwl(0 0 1u {vdd})
vgnd VGND 0 0
chi HI 0 5f
clo LO 0 5f

* The second state (HI low, LO high) on a standing supply. Both cross-coupled
* devices are off there, and only the pull-up on HI leaves it. A tie that stays
* prints no recovery time, which fails its rows.
xstuck HI_STUCK LO_STUCK VSTAND VGND VSTAND VGND yolk_conb_1
vstand VSTAND 0 {vdd}
chi_stuck HI_STUCK 0 5f
clo_stuck LO_STUCK 0 5f
.ic v(HI_STUCK)=0 v(LO_STUCK)={vdd}

.control
tran 1n 1.1u
meas tran vpwr_end find v(VPWR) at=1.1u
meas tran hi_end find v(HI) at=1.1u
meas tran lo_end find v(LO) at=1.1u
let hi_ratio = hi_end / vpwr_end
let lo_ratio = lo_end / vpwr_end
print hi_ratio lo_ratio

tran 5p 100n
meas tran hi_escape_s when v(HI_STUCK)=$&vhigh rise=1
meas tran lo_escape_s when v(LO_STUCK)=$&vlow fall=1
.endc

.end
