* Sizing sweep of yolk_clkinv_4: schematic with layout junctions and wiring, one process corner per run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param wnf=0.77 wpf=2.12 vdd=1.8
.param wirea=0.3f wirey=1f
.csparam vhalf={vdd/2}
.csparam vsettled={vdd/1000}

* Junctions per finger. The models take PS and PD with the gate edge
* included (permod = 1) and subtract the finger width themselves, so each
* perimeter below holds the gate edge once: a shared region 0.32 wide gives
* each of its two fingers half of 0.64 + 2w, an end region 0.305 wide all of
* 0.61 + 2w.

* two fingers: end source, gate, shared drain, gate, end source
.subckt inv2 a y vpwr vgnd
xn1 y a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wnf} l=0.15 ad={0.16*wnf} pd={0.32+wnf} as={0.305*wnf} ps={0.61+2*wnf}
xn2 y a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wnf} l=0.15 ad={0.16*wnf} pd={0.32+wnf} as={0.305*wnf} ps={0.61+2*wnf}
xp1 y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpf} l=0.15 ad={0.16*wpf} pd={0.32+wpf} as={0.305*wpf} ps={0.61+2*wpf}
xp2 y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpf} l=0.15 ad={0.16*wpf} pd={0.32+wpf} as={0.305*wpf} ps={0.61+2*wpf}
.ends

* three fingers: end source, gate, shared drain, gate, shared source, gate, end drain
.subckt inv3 a y vpwr vgnd
xn1 y a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wnf} l=0.15 ad={0.16*wnf} pd={0.32+wnf} as={0.305*wnf} ps={0.61+2*wnf}
xn2 y a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wnf} l=0.15 ad={0.16*wnf} pd={0.32+wnf} as={0.16*wnf} ps={0.32+wnf}
xn3 y a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wnf} l=0.15 ad={0.305*wnf} pd={0.61+2*wnf} as={0.16*wnf} ps={0.32+wnf}
xp1 y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpf} l=0.15 ad={0.16*wpf} pd={0.32+wpf} as={0.305*wpf} ps={0.61+2*wpf}
xp2 y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpf} l=0.15 ad={0.16*wpf} pd={0.32+wpf} as={0.16*wpf} ps={0.32+wpf}
xp3 y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpf} l=0.15 ad={0.305*wpf} pd={0.61+2*wpf} as={0.16*wpf} ps={0.32+wpf}
.ends

* cell with a share of the wiring budget, and its load
.subckt stage a y vpwr vgnd share=1 cload=20f
xcell a y vpwr vgnd inv2
cwa a vgnd {share*wirea}
cwy y vgnd {share*wirey}
cl y vgnd {cload}
.ends

vdd vdd 0 {vdd}

* one stage per wiring share (none, half, full) and load (10, 20, 40 fF),
* each with its own 50 ps input edges
v010 a010 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v020 a020 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v040 a040 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v510 a510 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v520 a520 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v540 a540 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v110 a110 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v120 a120 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v140 a140 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
x010 a010 y010 vdd 0 stage share=0 cload=10f
x020 a020 y020 vdd 0 stage share=0 cload=20f
x040 a040 y040 vdd 0 stage share=0 cload=40f
x510 a510 y510 vdd 0 stage share=0.5 cload=10f
x520 a520 y520 vdd 0 stage share=0.5 cload=20f
x540 a540 y540 vdd 0 stage share=0.5 cload=40f
x110 a110 y110 vdd 0 stage share=1 cload=10f
x120 a120 y120 vdd 0 stage share=1 cload=20f
x140 a140 y140 vdd 0 stage share=1 cload=40f

* The sweep runs every pair of finger widths of the two lists at every
* temperature of the third. The charge is taken at 20 fF only.
.control
foreach wn 0.77
  foreach wp 2.12
    alterparam wnf = $wn
    alterparam wpf = $wp
    reset
    foreach t 27 25
      option temp = $t
      * 1 ps steps move the delays by less than 0.01 ps against 0.1 ps steps
      tran 1p 3.2n
      foreach s 010 020 040 510 520 540 110 120 140
        meas tran fall_$s trig v(a$s) val=$&vhalf rise=1 targ v(y$s) val=$&vhalf fall=1
        meas tran rise_$s trig v(a$s) val=$&vhalf fall=1 targ v(y$s) val=$&vhalf rise=1
      end
      foreach s 020 520 120
        meas tran settled_$s when v(y$s)=$&vsettled fall=1
        let tsettled = settled_$s
        meas tran q_$s integ i(v$s) from=200p to=$&tsettled
      end
      echo "wnf = $wn"
      echo "wpf = $wp"
      echo "temp = $t"
      foreach s 010 020 040 510 520 540 110 120 140
        let fall_ps_$s = fall_$s * 1e12
        let rise_ps_$s = rise_$s * 1e12
        print fall_ps_$s rise_ps_$s
      end
      foreach s 020 520 120
        let charge_fc_$s = -q_$s * 1e15
        print charge_fc_$s
      end
      destroy all
    end
  end
end
.endc

.end
