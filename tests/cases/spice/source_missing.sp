* Provoke a source command that fails, so that the failure line names source
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let ea_v_a = v(a)
print ea_v_a
source missing_deck.cir
.endc
.end
