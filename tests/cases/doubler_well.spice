* Doubler raw file with a known NW
* The ring runs at 10 kHz and the hold starts at 0.5 ms. NW alternates
* between 0.2 V and 0.4 V in each half period, 0.6 V higher before the hold,
* so its average over the hold's whole periods is 0.300 V.
vtarget target 0 0.3
vvin vin 0 0.3
vvhigh vhigh 0 0.56
isense 0 a 1n
vsense a 0 0
iload b 0 0
vload 0 b 0
vphase xdut.a1 0 pulse(0 0.3 5u 1u 1u 48u 100u)
vswing xdut.nw step pulse(0.2 0.4 5.5u 1n 1n 50u 100u)
vstep step 0 pwl(0 0.6 0.5m 0.6 0.501m 0)
vhold hold 0 pwl(0 0 0.5m 0 0.501m 1)
.control
set num_threads=1
tran 0.5u 2m
set filetype=binary
write doubler.raw v(vin) v(vhigh) i(vsense) i(vload) v(xdut.a1) v(xdut.nw) v(hold) v(target)
.endc
.end
