* Provoke an ngspice Error message in the middle of a line
* Run with stdout and stderr on one pipe (as spice::run does). The figures fill the
* 4096-byte stdout buffer, which is flushed in the middle of a line, and the error then
* goes straight to stderr behind that partial line.
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let ea_gain10_db = 64.8
repeat 160
print ea_gain10_db
end
meas op ea_offset_v find v(a) at=0
.endc
.end
