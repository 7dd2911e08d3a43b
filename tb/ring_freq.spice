* Lower ring in the whole IP at full speed

.include ip/teadub_ring_lo.spice
.include ip/teadub_speed.spice
.include ip/teadub_ring_hi.spice
.include ip/teadub_sc.spice
.include ip/teadub_pgood.spice
.include ip/teadub.spice
.include tb/photodiode.spice

.param vdd=0.30

* VIN through 1 kOhm
VINS vin_source 0 {vdd}
RINS vin_source vin 1k

* Hold VHIGH at 1.80 VIN, under the lowest k that the light-load mode may
* regulate to. Nearer 2 VIN the mode would raise NW and slow the ring, and
* this run must give the full-speed frequency.
VHIS vhigh_source 0 {1.80 * vdd}
RHIS vhigh_source vhigh 1k

* whole IP with its PG load
xdut vin vhigh pg 0 teadub
xpgload pgb pg vhigh 0 sg13g2_inv_1

* count ring periods on phase A1
bphase phase 0 v = v(xdut.a1) / {vdd}
xprobe phase probed period_count periods=4
xend phase done period_count periods=6

* start with the ring broken open
.ic v(xdut.a1)=0 v(xdut.a2)={vdd} v(xdut.a3)=0 v(xdut.a4)={vdd} v(xdut.a5)={vdd}

.control
set num_threads=1

* probe four periods for the step limit
stop when v(probed) > 0.5
tran 10n 100 0 2u
meas tran probe_start when v(phase)=0.6 rise=3
let probe_end = time[length(time) - 1]
let period = (probe_end - probe_start) / 2
let step_limit = period / 400
set step_limit = $&step_limit
delete all

* six periods with the time step at 1/400 of one; measure the last two
stop when v(done) > 0.5
tran 10n 100 0 $step_limit
meas tran start when v(phase)=0.6 rise=5
meas tran stop when v(phase)=0.6 rise=7
meas tran low min v(xdut.a1) from=start to=stop
meas tran high max v(xdut.a1) from=start to=stop
meas tran supply avg v(vin) from=start to=stop
meas tran well avg v(xdut.nw) from=start to=stop
let swing = (high - low) / supply
let frequency = 2 / (stop - start)
echo "swing = $&swing"
echo "frequency = $&frequency"
echo "nw = $&well"
.endc

.end
