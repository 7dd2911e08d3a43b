* Teadub doubler, steady state

.include ip/teadub_ring_lo.spice
.include ip/teadub_speed.spice
.include ip/teadub_ring_hi.spice
.include ip/teadub_sc.spice
.include ip/teadub_pgood.spice
.include ip/teadub.spice
.include tb/photodiode.spice

.param vdd=0.30 iload=2n
.param settle=24 hold=9

* photodiode into the VIN pin, on the servo
vtarget target 0 {vdd}
vperiod period 0 dc 1
vbase base 0 dc {2 * iload / 1n + 1}
vgain gain 0 dc 1e4
xservo vin target window hold period base gain iph servo
xpd pin iph photodiode
vsense pin vin 0

* doubler, PG load and output load
xdut vin vhigh pg 0 teadub
xpgload pgb pg vhigh 0 sg13g2_inv_1
vload vhigh sink 0
xload sink 0 load_sink iload={iload}

* settle SETTLE periods, average the last 4, hold HOLD
bphase phase 0 v = v(xdut.a1) / v(target)
xprobe phase probed period_count periods=4
xwindow phase window period_count periods={settle - 4}
xhold phase hold period_count periods={settle}
xend phase done period_count periods={settle + hold}

* start near the operating point, with the ring broken open
.ic v(vin)={vdd} v(vhigh)={2 * vdd - 0.03}
.ic v(xdut.a1)=0 v(xdut.a2)={vdd} v(xdut.a3)=0 v(xdut.a4)={vdd} v(xdut.a5)={vdd}

.control
set num_threads=1

* Probe four ring periods on a stiff servo (100 kOhm), for the period and
* the doubler's draw. The runs that follow use a soft servo, which lets VIN
* ripple as it will in the hold, and start it from that draw. Its gain
* settles about 30 pF on VIN within a period. A floor of 100 nS on it
* kept VIN from rippling at ss_cold, where 0.03/period is 1.5 nS, and the
* held draw then missed by 4 mV.
stop when v(probed) > 0.5
tran 10n 100 0 2u
meas tran probe_start when v(phase)=0.6 rise=3
let probe_end = time[length(time) - 1]
let period = (probe_end - probe_start) / 2
meas tran probe_draw avg v(iph) from=$&probe_start to=$&probe_end
meas tran probe_dark avg v(xservo.dark) from=$&probe_start to=$&probe_end
let draw = probe_draw - probe_dark
set draw = $&draw
let soft = 0.03 / period
set soft = $&soft
let step_limit = period / 400
set step_limit = $&step_limit
echo "probe_period = $&period"
alter vperiod dc = $&period
alter vbase dc = $draw
alter vgain dc = $soft
delete all

* rerun for a count of periods with the time step at 1/400 of one
stop when v(done) > 0.5
tran 10n 100 0 $step_limit

set filetype=binary
write doubler.raw v(vin) v(vhigh) i(vsense) i(vload) v(xdut.a1) v(hold) v(target) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.nw)
.endc

.end
