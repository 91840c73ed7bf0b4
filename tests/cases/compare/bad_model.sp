* test input: an nfet whose BSIM4 model has a negative dsub, which ngspice's model check refuses
.model nbad nmos level=54 version=4.5 paramchk=1 dsub=-0.05
m1 d g 0 0 nbad w=1u l=0.15u
vd d 0 1.8
vg g 0 1.8
.control
op
let leak0 = -1.8 * i(vd)
print leak0
.endc
.end
