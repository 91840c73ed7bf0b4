* Sizing sweep of yolk_clkinv_2: schematic with layout junctions and wiring, one process corner per run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param wnf=0.8 wpf=1.9 vdd=1.8
.param wirea=0.45f wirey=0.6f
.csparam vhalf={vdd/2}

* Junctions as Magic extracts them from the inverter family. PS and PD hold
* the gate edge (permod = 1): an end region 0.325 wide has 0.325 w of area and
* 0.65 + 2 w of perimeter, a shared drain 0.32 wide gives each of its two
* fingers 0.16 w and 0.32 + w.

* one finger: source, gate, drain
.subckt inv1 a y vpwr vgnd
xn1 y a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wnf} l=0.15 ad={0.325*wnf} pd={0.65+2*wnf} as={0.325*wnf} ps={0.65+2*wnf}
xp1 y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpf} l=0.15 ad={0.325*wpf} pd={0.65+2*wpf} as={0.325*wpf} ps={0.65+2*wpf}
.ends

* two fingers: end source, gate, shared drain, gate, end source
.subckt inv2 a y vpwr vgnd
xn1 y a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wnf} l=0.15 ad={0.16*wnf} pd={0.32+wnf} as={0.325*wnf} ps={0.65+2*wnf}
xn2 y a vgnd vgnd sky130_fd_pr__nfet_01v8 w={wnf} l=0.15 ad={0.16*wnf} pd={0.32+wnf} as={0.325*wnf} ps={0.65+2*wnf}
xp1 y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpf} l=0.15 ad={0.16*wpf} pd={0.32+wpf} as={0.325*wpf} ps={0.65+2*wpf}
xp2 y a vpwr vpwr sky130_fd_pr__pfet_01v8 w={wpf} l=0.15 ad={0.16*wpf} pd={0.32+wpf} as={0.325*wpf} ps={0.65+2*wpf}
.ends

* cell with a share of the wiring, and its load
.subckt stage a y vpwr vgnd share=1 cload=10f
xcell a y vpwr vgnd inv1
cwa a vgnd {share*wirea}
cwy y vgnd {share*wirey}
cl y vgnd {cload}
.ends

vdd vdd 0 {vdd}

* one stage per wiring share (none, half, full) and load (5, 10, 20 fF),
* each with its own 50 ps input edges
v005 a005 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v010 a010 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v020 a020 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v505 a505 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v510 a510 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v520 a520 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v105 a105 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v110 a110 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
v120 a120 0 pwl(0 0 200p 0 250p {vdd} 1.7n {vdd} 1.75n 0)
x005 a005 y005 vdd 0 stage share=0 cload=5f
x010 a010 y010 vdd 0 stage share=0 cload=10f
x020 a020 y020 vdd 0 stage share=0 cload=20f
x505 a505 y505 vdd 0 stage share=0.5 cload=5f
x510 a510 y510 vdd 0 stage share=0.5 cload=10f
x520 a520 y520 vdd 0 stage share=0.5 cload=20f
x105 a105 y105 vdd 0 stage share=1 cload=5f
x110 a110 y110 vdd 0 stage share=1 cload=10f
x120 a120 y120 vdd 0 stage share=1 cload=20f

* every pair of finger widths of the two lists at every temperature of the third
.control
foreach wn 0.8
  foreach wp 1.9
    alterparam wnf = $wn
    alterparam wpf = $wp
    reset
    foreach t 25
      option temp = $t
      tran 1p 3.2n
      foreach s 005 010 020 505 510 520 105 110 120
        meas tran fall_$s trig v(a$s) val=$&vhalf rise=1 targ v(y$s) val=$&vhalf fall=1
        meas tran rise_$s trig v(a$s) val=$&vhalf fall=1 targ v(y$s) val=$&vhalf rise=1
      end
      echo "wnf = $wn"
      echo "wpf = $wp"
      echo "temp = $t"
      foreach s 005 010 020 505 510 520 105 110 120
        let fall_ps_$s = fall_$s * 1e12
        let rise_ps_$s = rise_$s * 1e12
        print fall_ps_$s rise_ps_$s
      end
      destroy all
    end
  end
end
.endc

.end
