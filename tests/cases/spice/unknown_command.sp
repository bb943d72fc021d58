* Provoke a misspelled control command and a write into a folder that is not there
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let ea_v_a = v(a)
prnt ea_v_a
wrdata missing_folder/swing.txt v(a)
print ea_v_a
.endc
.end
