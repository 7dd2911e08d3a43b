* Teadub load steps at a held photocurrent

.include ip/teadub_ring_lo.spice
.include ip/teadub_speed.spice
.include ip/teadub_ring_hi.spice
.include ip/teadub_sc.spice
.include ip/teadub_pgood.spice
.include ip/teadub.spice
.include tb/photodiode.spice

.param vdd=0.30 iload=1e-10 iload_step=2e-9
.param settle=16 light=25 heavy=25 after=25

* photodiode into the VIN pin, on the servo at the heavy load until the hold
vtarget target 0 {vdd}
vperiod period 0 dc 1
vbase base 0 dc {2 * iload_step / 1n + 1}
vgain gain 0 dc 1e4
xservo vin target window hold period base gain iph servo
xpd pin iph photodiode
vsense pin vin 0

* doubler and PG load
xdut vin vhigh pg 0 teadub
xpgload pgb pg vhigh 0 sg13g2_inv_1

* Output load, iload_step while HEAVY is 1 and iload while it is 0, with the
* ramp of the load sink below 0.1 V
vload vhigh sink 0
bheavy heavy 0 v = 1 - v(to_light) + v(to_heavy) - v(back_light)
bload sink 0 i = ({iload} + ({iload_step} - {iload}) * v(heavy)) * min(1, max(v(sink), 0) / 0.1)

* Settle SETTLE periods at the heavy load, average the last 4 and hold the
* photocurrent from then on. The load steps to light 4 periods later, to
* heavy after another LIGHT periods, back to light after HEAVY more, and the
* run ends AFTER periods later. Each step has a 1 us edge.
bphase phase 0 v = v(xdut.a1) / v(target)
xprobe phase probed period_count periods=4
xwindow phase window period_count periods={settle - 4}
xhold phase hold period_count periods={settle}
xlight phase to_light period_count periods={settle + 4} edge=1u
xheavy phase to_heavy period_count periods={settle + 4 + light} edge=1u
xback phase back_light period_count periods={settle + 4 + light + heavy} edge=1u
xend phase done period_count periods={settle + 4 + light + heavy + after}

* start near the heavy-load operating point, with the ring broken open
.ic v(vin)={vdd} v(vhigh)={2 * vdd - 0.03}
.ic v(xdut.a1)=0 v(xdut.a2)={vdd} v(xdut.a3)=0 v(xdut.a4)={vdd} v(xdut.a5)={vdd}

.control
set num_threads=1

* probe four periods on the stiff servo for the period and the heavy draw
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

* servo, hold and the three steps, counted on the ring with the time step at
* 1/400 of a full-speed period
stop when v(done) > 0.5
tran 10n 100 0 $step_limit

set filetype=binary
write step.raw v(vin) v(vhigh) v(xdut.a1) v(target) v(hold) v(xdut.nw) v(heavy)
.endc

.end
