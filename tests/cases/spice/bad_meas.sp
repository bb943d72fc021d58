* Provoke a meas that fails on a unity-gain crossing the response never reaches
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
ac dec 10 1 1e6
meas ac ea_gain10_db find vdb(out) at=10
meas ac ea_ugf_hz when vdb(out)=0 fall=1
.endc
.end
