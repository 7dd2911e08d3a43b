* Teadub start-up from 0 V

.include ip/teadub_ring_lo.spice
.include ip/teadub_ring_hi.spice
.include ip/teadub_sc.spice
.include ip/teadub_pgood.spice
.include ip/teadub.spice
.include tb/photodiode.spice

.param vdd=0.30 iload=2n
.param start=1

* photodiode into the VIN pin, with a 1 us edge on the held photocurrent
vtarget target 0 {vdd}
vhold hold 0 dc 0
vlevel level 0 dc 0
vedge edge 0 pwl(0 0 1u 1)
bheld held 0 v = v(level) * v(edge)
xservo vin target hold held iph servo
xpd pin iph photodiode
vsense pin vin 0

* doubler, PG load and output load
xdut vin vhigh pg 0 teadub
xpgload pgb pg vhigh 0 sg13g2_inv_1
vload vhigh sink 0
xload sink 0 load_sink iload={iload}

* probes and ring period count
bphase phase 0 v = v(xdut.a1)
bt1 t1 0 v = v(xdut.t1)
bt2 t2 0 v = v(xdut.t2)
bt3 t3 0 v = v(xdut.t3)
bt4 t4 0 v = v(xdut.t4)
bt5 t5 0 v = v(xdut.t5)
xcount phase target count period_counter

* near the operating point for the first run, all at 0 V for the second
.ic v(vin)={start*vdd} v(vhigh)={start*(2*vdd - 0.03)} v(count)=0
.ic v(xdut.a1)=0 v(xdut.a2)={start*vdd} v(xdut.a3)=0 v(xdut.a4)={start*vdd} v(xdut.a5)={start*vdd}

.control
set num_threads=1
let settle = 12
let average_from = settle - 3
let chunk = 10
let limit = 80

* find the photocurrent that holds VIN under load
stop when v(count) > $&settle
tran 10n 100 0 1m uic
meas tran tfrom when v(count)=$&average_from rise=1
let tnow = time[length(time) - 1]
meas tran iheld avg v(iph) from=$&tfrom to=$&tnow
echo "iph_held = $&iheld"
set held = $&iheld
delete all

* start from 0 V with that photocurrent
alterparam start=0
reset
alter vlevel dc = $held
alter vhold dc = 1
stop when v(count) > $&chunk
tran 10n 100 0 1m uic

* extend by whole chunks of periods until VHIGH has settled
let chunk = 10
let limit = 80
let mark = chunk
let before = 0
let done = 0
let round = 0
while done = 0
  let round = round + 1
  let back = mark - chunk
  let tback = 0
  if back > 0
    meas tran tback when v(count)=$&back rise=1
  end
  let tnow = time[length(time) - 1]
  let reached = v(count)[length(time) - 1]
  meas tran level avg v(vhigh) from=$&tback to=$&tnow
  if reached < mark
    echo "error: the ring stopped before period $&mark"
    let done = 1
  end
  if round > 1
    if abs(level - before) < 0.001 * level
      let done = 1
    end
  end
  if round >= limit
    let done = 1
  end
  if done = 0
    let before = level
    let mark = mark + chunk
    delete all
    stop when v(count) > $&mark
    resume
  end
end
echo "rounds = $&round"

set filetype=binary
write startup.raw v(vin) v(vhigh) v(pg) v(phase) v(target) v(t1) v(t2) v(t3) v(t4) v(t5)
.endc

.end
