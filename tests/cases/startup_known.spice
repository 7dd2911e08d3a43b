* Start-up post with known answers
* VHIGH charges toward 0.60 V with tau = 1 ms from t = 0, so t90 is
* tau ln 10 = 2.3026 ms. PG follows VHIGH once VHIGH passes 0.42 V.
* The plates swing between VIN and VHIGH. NW peaks at 12 mV at 2.25 ms,
* before VHIGH reaches 90% at 2.30 ms, and sits at 0.25 V from 2.5 ms on.
* The settled VHIGH / VIN is 0.60 / 0.30. A second run, the reference, adds
* REFSHIFT to NW, scales VHIGH's end by 1 + REFGAIN, moves VIN by REFVIN
* and holds from 5 ms on, so its NW averages 0.25 V + REFSHIFT and its
* VHIGH 0.60 V (1 + REFGAIN) over the hold.
.param refshift=-0.05 refgain=0 refvin=0 reference=0
vtarget target 0 0.3
vvin vin 0 {0.3 + reference * refvin}
vstep s 0 pwl(0 0 1n {0.6 * (1 + reference * refgain)})
r1 s vhigh 1meg
c1 vhigh 0 1n
vshift shift 0 {reference * refshift}
bnw xdut.nw 0 v = (time < 2.5m ? 0.008 + 0.004 * sin(6.283185307 * 1k * time) : 0.25) + v(shift)
vhold hold 0 pwl(0 0 5m 0 5.001m 1)
bpg pg 0 v = v(vhigh) > 0.42 ? v(vhigh) : 0
vphase xdut.a1 0 pulse(0 0.3 5u 1u 1u 48u 100u)
bt1 xdut.t1 0 v = v(xdut.a1) > 0.15 ? v(vhigh) : v(vin)
bt2 xdut.t2 0 v = v(xdut.a1) > 0.15 ? v(vin) : v(vhigh)
bt3 xdut.t3 0 v = v(xdut.a1) > 0.15 ? v(vhigh) : v(vin)
bt4 xdut.t4 0 v = v(xdut.a1) > 0.15 ? v(vin) : v(vhigh)
bt5 xdut.t5 0 v = v(xdut.a1) > 0.15 ? v(vhigh) : v(vin)
.control
set num_threads=1
tran 1u 15m
set filetype=binary
write startup.raw v(vin) v(vhigh) v(pg) v(xdut.a1) v(target) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.nw)
alterparam reference=1
reset
tran 1u 15m
write reference.raw v(vin) v(vhigh) v(xdut.nw) v(xdut.a1) v(target) v(hold)
.endc
.end
