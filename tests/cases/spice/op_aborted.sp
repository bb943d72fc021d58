* Provoke ngspice's simulation(s) aborted with an operating point that has no solution
v1 a 0 1
r1 a b 1k
* v(b) = exp(50 v(b)) + 1 has no real root
b1 b 0 v=exp(50*v(b))+1
.control
set num_threads=1
op
let v_b = v(b)
print v_b
.endc
.end
