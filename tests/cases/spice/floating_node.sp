* Leave a node that only a capacitor reaches, so that every stepping fails
v1 a 0 1
r1 a b 1k
c1 b c 1p
r2 b 0 1k
.control
set num_threads=1
op
let ea_v_b = v(b)
let ea_v_c = v(c)
print ea_v_b ea_v_c
.endc
.end
