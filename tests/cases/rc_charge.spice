* RC charge with a known time constant
* R = 1 MOhm, C = 1 nF, so tau = 1 ms and t90 = tau ln 10 = 2.3026 ms after the 1 us edge
vstep in 0 pwl(0 0 1u 1)
r1 in out 1meg
c1 out 0 1n
.control
set num_threads=1
tran 2u 10m
set filetype=binary
write rc_charge.raw v(out) v(in)
.endc
.end
