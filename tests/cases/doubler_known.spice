* Doubler post with known answers
* VIN 0.300 V at 5 nA in, VHIGH 0.580 V at 2 nA out, so the efficiency is
* 0.58 x 2 / (0.3 x 5) = 77.33 %, the ratio 1.9333 and the ring 10 kHz.
* Top plate T4 dips lowest, to 0.19 V, 0.11 V under VIN; T2 to 0.08 V under.
* VHIGH ripples 12 mV peak to peak at 20 kHz, which averages out over whole
* ring periods. NW averages 0.20 V in the hold, with a rise and a dip of
* 20 mV there (a 40 mV span), and a 0.35 V spike before the hold.
.param vinlevel=0.300 iin=5n iout=2n
vtarget target 0 0.3
vvin vin 0 {vinlevel}
vvhigh vhigh 0 sin(0.58 0.006 20k)
isense 0 a {iin}
vsense a 0 0
iload b 0 {iout}
vload 0 b 0
vphase xdut.a1 0 pulse(0 0.3 5u 1u 1u 48u 100u)
vt1 xdut.t1 0 pulse(0.35 0.60 5u 1u 1u 48u 100u)
vt2 xdut.t2 0 pulse(0.22 0.60 25u 1u 1u 48u 100u)
vt3 xdut.t3 0 pulse(0.35 0.60 45u 1u 1u 48u 100u)
vt4 xdut.t4 0 pulse(0.19 0.60 65u 1u 1u 48u 100u)
vt5 xdut.t5 0 pulse(0.35 0.60 85u 1u 1u 48u 100u)
vhold hold 0 pwl(0 0 0.5m 0 0.501m 1)
vnw xdut.nw 0 pwl(0 0.2 0.2m 0.2 0.21m 0.35 0.22m 0.2 0.8m 0.2 0.9m 0.22 1m 0.2 1.2m 0.2 1.3m 0.18 1.4m 0.2)
.control
set num_threads=1
tran 1u 2m
set filetype=binary
write doubler.raw v(vin) v(vhigh) i(vsense) i(vload) v(xdut.a1) v(hold) v(target) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.nw)
.endc
.end
