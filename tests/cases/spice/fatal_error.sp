* Provoke ngspice's Fatal error with a BSIM3 model of negative oxide thickness
vd d 0 1.8
vg g 0 1.8
m1 d g 0 0 badox w=1u l=1u
.model badox nmos level=8 version=3.3.0 tox=-1e-9
.control
set num_threads=1
op
let id_a = -i(vd)
print id_a
.endc
.end
