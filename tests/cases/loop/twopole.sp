* Two-pole loop for the loop-gain probe test
*
* g1 pulls gm*v(vout) out of node a, which carries R1 and C1, and R2 carries
* node a on to C2 at the output, so the loop is negative and T is positive at DC.
* With g1 as the only source the return ratio is
*   T(s) = gm*R1 / (1 + b*s + a*s^2)
*   K = gm*R1 = 0.1 S * 1 Mohm = 1e5
*   a = R1*C1*R2*C2 = 1e-3 s * 1e-8 s = 1e-11 s^2
*   b = R1*C1 + R2*C2 + R1*C2 = 1e-3 + 1e-8 + 1e-6 = 1.00101e-3 s
* Unity gain: (1 - a*w^2)^2 + (b*w)^2 = K^2, a quadratic in x = w^2
*   a^2*x^2 + (b^2 - 2*a)*x + (1 - K^2) = 0
*   b^2 - 2*a = 1.002021e-6 - 2e-11 = 1.002001e-6
*   4*a^2*(K^2 - 1) = 4e-22 * 1e10 = 4.0e-12
*   x = (sqrt(1.004006e-12 + 4.0e-12) - 1.002001e-6) / 2e-22
*     = (2.236964e-6 - 1.002001e-6) / 2e-22 = 6.17481e15 rad^2/s^2
*   w = 7.85800e7 rad/s, f = w/(2*pi) = 12.506 MHz
* Phase at unity gain: b*w = 78659, 1 - a*w^2 = -61747
*   phase = -(180 - atan(78659/61747)) = -(180 - 51.868) = -128.132 deg
*   phase margin = 180 - 128.132 = 51.87 deg
* The phase only tends to -180 deg, so the sweep holds no -180 deg crossing.

g1 a 0 vout 0 0.1
r1 a 0 1meg
c1 a 0 1n
r2 a vpass 10k
c2 vout 0 1p

* Probe between the drain side and the output
vprobe vout vpass dc 0 ac {probe_v}
iprobe 0 vout dc 0 ac {probe_i}
.param probe_v=1 probe_i=0

.control
set num_threads=1
set rndseed=1

* Run the voltage and then the current injection
ac dec 40 1 10g
alterparam probe_v=0
alterparam probe_i=1
reset
ac dec 40 1 10g

* Combine the two runs into T
let tv = -ac1.v(vpass)/ac1.v(vout)
let ti = ac2.i(vprobe)/(1 - ac2.i(vprobe))
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tre = real(tloop)
let tim = imag(tloop)
wrdata loop.txt tre tim
.endc

.end
