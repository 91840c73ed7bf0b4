* Sizing sweep of yolk_clkbuf_4: schematic with layout junctions and wiring, one process corner per run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param wn1=0.44 wp1=1.0 wn2=0.8 wp2=1.9 vdd=1.8
.param wirea=0.41f wires=1.18f wirex=0.75f
.csparam vhalf={vdd/2}

* Junctions as Magic extracts them from the stage drawing: stage 1 is one
* finger with two end regions 0.325 wide, stage 2 two fingers that share
* a drain 0.32 wide. PS and PD hold the gate edge (permod = 1). The wiring
* is the first extraction's, as capacitance to ground.
.subckt buf a x vpwr vgnd
xn1 s1 a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn1} l=0.15 ad={0.325*wn1} pd={0.65+2*wn1} as={0.325*wn1} ps={0.65+2*wn1}
xp1 s1 a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp1} l=0.15 ad={0.325*wp1} pd={0.65+2*wp1} as={0.325*wp1} ps={0.65+2*wp1}
xn2 x s1 vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.16*wn2} pd={0.32+wn2} as={0.325*wn2} ps={0.65+2*wn2}
xn3 x s1 vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.16*wn2} pd={0.32+wn2} as={0.325*wn2} ps={0.65+2*wn2}
xp2 x s1 vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={0.16*wp2} pd={0.32+wp2} as={0.325*wp2} ps={0.65+2*wp2}
xp3 x s1 vpwr vpwr sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={0.16*wp2} pd={0.32+wp2} as={0.325*wp2} ps={0.65+2*wp2}
cwa a vgnd {wirea}
cws s1 vgnd {wires}
cwx x vgnd {wirex}
.ends

vdd vdd 0 {vdd}

* one buffer per load (10, 20, 40 fF), each with its own 50 ps input edges
v10 a10 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v20 a20 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v40 a40 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
x10 a10 x10 vdd 0 buf
x20 a20 x20 vdd 0 buf
x40 a40 x40 vdd 0 buf
cl10 x10 0 10f
cl20 x20 0 20f
cl40 x40 0 40f

* every combination of the three width lists; one line per point
.control
foreach n1 0.44
  foreach p1 1.0
    foreach p2 1.9
      alterparam wn1 = $n1
      alterparam wp1 = $p1
      alterparam wp2 = $p2
      reset
      option temp = 25
      tran 1p 3.2n
      foreach s 10 20 40
        meas tran fall_$s trig v(a$s) val=$&vhalf fall=1 targ v(x$s) val=$&vhalf fall=1
        meas tran rise_$s trig v(a$s) val=$&vhalf rise=1 targ v(x$s) val=$&vhalf rise=1
        let rise_ps_$s = rise_$s * 1e12
        let fall_ps_$s = fall_$s * 1e12
      end
      echo "point $n1 $p1 $p2 $&rise_ps_10 $&fall_ps_10 $&rise_ps_20 $&fall_ps_20 $&rise_ps_40 $&fall_ps_40"
      destroy all
    end
  end
end
.endc

.end
