* Provoke the gmin stepping failed warnings of an operating point that then converges
v1 a 0 20
r1 a b 1
* an exponential source without junction limiting defeats plain Newton steps from zero
b1 b 0 i=1e-14*(exp(v(b)/0.026)-1)
.control
set num_threads=1
op
let ea_v_b = v(b)
let ea_i_b = -i(v1)
print ea_v_b ea_i_b
.endc
.end
