* Provoke ngspice's no such vector with commands on a vector that is not there
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
settype voltage ea_missing
print ea_missing
let ea_twice = ea_missing * 2
display ea_missing
setscale ea_missing
.endc
.end
