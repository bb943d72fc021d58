* Provoke figures that ngspice prints as inf, -inf, nan and -nan
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let ea_zero = v(a) - 1
let ea_big = 1e300 * 1e300
let ea_small = -1e300 * 1e300
let ea_log = ln(ea_zero)
let ea_nan = -(ea_big - ea_big)
let ea_minus_nan = ea_big - ea_big
print ea_zero ea_big ea_small ea_log ea_nan ea_minus_nan
.endc
.end
