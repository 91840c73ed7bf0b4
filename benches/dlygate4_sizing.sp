* Sizing sweep of yolk_dlygate4: schematic with layout junctions and wiring, one process corner per run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param wn=0.44 wpa=1.0 wpb=0.8 ll=0.6 vdd=1.8
.csparam vhalf={vdd/2}

* Junctions as Magic extracts them from the pair drawing: each stage has an
* outer drain 0.325 wide and half of a shared source column 0.32 wide, and
* PS and PD hold the gate edge (permod = 1). Stages 1 and 2 share their
* widths, as do stages 3 and 4. The wiring is the first extraction's, with
* the couplings between neighbouring nets kept and the rest to ground.
.subckt dly a x vpwr vgnd
xn1 s1 a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.325*wn} pd={0.65+2*wn} as={0.16*wn} ps={0.32+wn}
xp1 s1 a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={0.325*wpa} pd={0.65+2*wpa} as={0.16*wpa} ps={0.32+wpa}
xn2 s2 s1 vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn} l={ll} ad={0.325*wn} pd={0.65+2*wn} as={0.16*wn} ps={0.32+wn}
xp2 s2 s1 vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpa} l={ll} ad={0.325*wpa} pd={0.65+2*wpa} as={0.16*wpa} ps={0.32+wpa}
xn3 s3 s2 vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn} l={ll} ad={0.325*wn} pd={0.65+2*wn} as={0.16*wn} ps={0.32+wn}
xp3 s3 s2 vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpb} l={ll} ad={0.325*wpb} pd={0.65+2*wpb} as={0.16*wpb} ps={0.32+wpb}
xn4 x s3 vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.325*wn} pd={0.65+2*wn} as={0.16*wn} ps={0.32+wn}
xp4 x s3 vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={0.325*wpb} pd={0.65+2*wpb} as={0.16*wpb} ps={0.32+wpb}
cwa a vgnd 0.256f
cw1 s1 vgnd 0.830f
cw2 s2 vgnd 0.538f
cw3 s3 vgnd 0.595f
cwx x vgnd 0.302f
ca1 a s1 0.156f
c12 s1 s2 0.313f
c23 s2 s3 0.494f
c3x s3 x 0.196f
.ends

vdd vdd 0 {vdd}

* one gate per load (5, 10, 20 fF), each with its own 50 ps input edges
v5 a5 0 pwl(0 0 200p 0 250p {vdd} 3.2n {vdd} 3.25n 0)
v10 a10 0 pwl(0 0 200p 0 250p {vdd} 3.2n {vdd} 3.25n 0)
v20 a20 0 pwl(0 0 200p 0 250p {vdd} 3.2n {vdd} 3.25n 0)
x5 a5 x5 vdd 0 dly
x10 a10 x10 vdd 0 dly
x20 a20 x20 vdd 0 dly
cl5 x5 0 5f
cl10 x10 0 10f
cl20 x20 0 20f

* every combination of the lists; one line per point
.control
foreach l 0.6
  foreach n 0.44
    foreach pa 1.0
      foreach pb 0.8
        alterparam ll = $l
        alterparam wn = $n
        alterparam wpa = $pa
        alterparam wpb = $pb
        reset
        option temp = 25
        tran 1p 6.5n
        foreach s 5 10 20
          meas tran fall_$s trig v(a$s) val=$&vhalf fall=1 targ v(x$s) val=$&vhalf fall=1
          meas tran rise_$s trig v(a$s) val=$&vhalf rise=1 targ v(x$s) val=$&vhalf rise=1
          let rise_ps_$s = rise_$s * 1e12
          let fall_ps_$s = fall_$s * 1e12
        end
        echo "point $l $n $pa $pb $&rise_ps_5 $&fall_ps_5 $&rise_ps_10 $&fall_ps_10 $&rise_ps_20 $&fall_ps_20"
        destroy all
      end
    end
  end
end
.endc

.end
