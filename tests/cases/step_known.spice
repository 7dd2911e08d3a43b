* Load-step post with known answers
* Ring period 100 us. The load is heavy to 2 ms, light to 6 ms, heavy to
* 10 ms and light to 14 ms, with the photocurrent held from 1 ms. VIN is
* 0.30 V at the heavy load and 0.34 V at the light one, VHIGH settles at
* 0.56 V and 0.64 V. A step with RING set answers as 80 mV exp(-t / 0.625 ms)
* cos(2 pi t / 1 ms), whose extremes past the settled value after the first
* crossing are 37.1, 16.7 and 7.5 mV and then 3.4 mV, so 3 overshoots beyond
* 5 mV, and its period averages stay within 5 mV from the 17th period on,
* where the envelope falls under 5 mV at 1.73 ms. Otherwise it answers as
* 80 mV exp(-t / 0.5 ms), with no overshoot, and its period averages stay
* within 5 mV from the 15th period on. RIPPLE
* adds a sawtooth of that peak-to-peak size, five to a ring period. NW
* sits at NWTOP and falls from 6.1 ms at NWTOP / 0.5 ms to NWFLOOR, so with
* 0.55 V it crosses 0.35 V at 6.2818 ms, 0.2813 ms after the step to heavy
* (its edge's midpoint at 6.0005 ms).
.param ringheavy=1 ringlight=0 ripple=0 vinlevel=0.30 flip=0 nwtop=0.55 nwfloor=0
vtarget target 0 0.3
vphase xdut.a1 0 pulse(0 0.3 5u 1u 1u 48u 100u)
vhold hold 0 pwl(0 0 1m 0 1.001m 1)
vcontrol control 0 pwl(0 1 2m 1 2.001m 0 6m 0 6.001m 1 10m 1 10.001m 0)
bheavy heavy 0 v = abs({flip} - v(control))
bvin vin 0 v = {vinlevel} + 0.04 * (1 - v(control))
bvhigh vhigh 0 v = (time < 2m ? 0.56 :
+ time < 6m ? 0.64 - 0.08 * exp(-(time - 2m) / 0.5m) :
+ time < 10m ? 0.56 + 0.08 * ({ringheavy} > 0 ? exp(-(time - 6m) / 0.625m) * cos(6.283185307 * (time - 6m) / 1m) : exp(-(time - 6m) / 0.5m)) :
+ 0.64 - 0.08 * ({ringlight} > 0 ? exp(-(time - 10m) / 0.625m) * cos(6.283185307 * (time - 10m) / 1m) : exp(-(time - 10m) / 0.5m)))
+ + {ripple} * (time / 20u - floor(time / 20u) - 0.5)
bnw xdut.nw 0 v = time < 6.1m ? {nwtop} : max({nwfloor}, {nwtop} * (1 - (time - 6.1m) / 0.5m))
.control
set num_threads=1
tran 1u 14m
set filetype=binary
write step.raw v(vin) v(vhigh) v(xdut.a1) v(target) v(hold) v(xdut.nw) v(heavy)
.endc
.end
