* Teadub doubler, steady state

.include ip/teadub_ring_lo.spice
.include ip/teadub_ring_hi.spice
.include ip/teadub_sc.spice
.include ip/teadub_pgood.spice
.include ip/teadub.spice
.include tb/photodiode.spice

.param vdd=0.30 iload=2n

* photodiode into the VIN pin
vtarget target 0 {vdd}
vhold hold 0 dc 0
vheld held 0 dc 0
xservo vin target hold held iph servo
xpd pin iph photodiode
vsense pin vin 0

* doubler, PG load and output load
xdut vin vhigh pg 0 teadub
xpgload pgb pg vhigh 0 sg13g2_inv_1
vload vhigh sink 0
xload sink 0 load_sink iload={iload}

* ring period count
bphase phase 0 v = v(xdut.a1)
xcount phase target count period_counter

* start near the operating point, with the ring kicked
.ic v(vin)={vdd} v(vhigh)={2*vdd - 0.03} v(count)=0
.ic v(xdut.a1)=0 v(xdut.a2)={vdd} v(xdut.a3)=0 v(xdut.a4)={vdd} v(xdut.a5)={vdd}

.control
set num_threads=1
let settle = 12
let hold = 8
let average_from = settle - 3
let finish = settle + hold

* settle on the servo
stop when v(count) > $&settle
tran 10n 100 0 1m uic
meas tran tfrom when v(count)=$&average_from rise=1
let tnow = time[length(time) - 1]
meas tran iheld avg v(iph) from=$&tfrom to=$&tnow
echo "iph_held = $&iheld"

* hold the photocurrent
alter vheld dc = $&iheld
alter vhold dc = 1
delete all
stop when v(count) > $&finish
resume

set filetype=binary
write doubler.raw v(vin) v(vhigh) i(vsense) i(vload) v(phase) v(hold) v(target)
.endc

.end
