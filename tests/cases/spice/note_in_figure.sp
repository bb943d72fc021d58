* Provoke an ngspice note in the middle of a figure value
* Run with stdout and stderr on one pipe (as spice::run does). The echo lines fill the
* 4096-byte stdout buffer up to the middle of the figure, and the gmin stepping notes of
* the operating point then go straight to stderr behind that partial line.
v1 a 0 20
r1 a b 1
* an exponential source without junction limiting defeats plain Newton steps from zero
b1 b 0 i=1e-14*(exp(v(b)/0.026)-1)
.control
set num_threads=1
let ea_gain10_db = 64.8
repeat 1984
echo .
end
print ea_gain10_db
op
.endc
.end
