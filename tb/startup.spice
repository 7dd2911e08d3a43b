* Teadub start-up from 0 V

.include ip/teadub_ring_lo.spice
.include ip/teadub_speed.spice
.include ip/teadub_ring_hi.spice
.include ip/teadub_sc.spice
.include ip/teadub_pgood.spice
.include ip/teadub.spice
.include tb/photodiode.spice

.param vdd=0.30 iload=2n
.param start=1 held=0 extent=40 cphoto=0
.param settle=24 hold=9

* photodiode into the VIN pin: on the servo for the first run, then at the
* held photocurrent behind a 1 us edge
vtarget target 0 {vdd}
vperiod period 0 dc 1
vbase base 0 dc {2 * iload / 1n + 1}
vgain gain 0 dc 1e4
xservo vin target window hold period base gain iph servo
vedge edge 0 pwl(0 0 1u 1)
bsource source 0 v = {held} > 0 ? {held} * v(edge) : v(iph)
xpd pin source photodiode
vsense pin vin 0

* The photodiode's own junction capacitance is left out of the
* specification's model (0 F). It is placed at the pin, where the 1 kOhm
* series resistance makes no difference to the start-up.
cphoto pin 0 {cphoto}

* doubler, PG load and output load
xdut vin vhigh pg 0 teadub
xpgload pgb pg vhigh 0 sg13g2_inv_1
vload vhigh sink 0
xload sink 0 load_sink iload={iload}

* period counts
bphase phase 0 v = v(xdut.a1) / v(target)
xprobe phase probed period_count periods=4
xwindow phase window period_count periods={settle - 4}
xhold phase hold period_count periods={settle}
xreference phase reference_done period_count periods={settle + hold}
xend phase done period_count periods={extent}

* near the operating point for the first run, all at 0 V for the second
.ic v(vin)={start * vdd} v(vhigh)={start * (2 * vdd - 0.03)}
.ic v(xdut.a1)=0 v(xdut.a2)={start * vdd} v(xdut.a3)=0 v(xdut.a4)={start * vdd} v(xdut.a5)={start * vdd}

.control
set num_threads=1

* Probe four ring periods on a stiff servo (100 kOhm), for the period and
* the doubler's draw. The runs that follow use a soft servo, which lets VIN
* ripple as it will in the hold, and start it from that draw. Its gain
* settles about 30 pF on VIN within a period. It has no floor, because a
* floor of 100 nS held VIN 5 mV over its target in the hold at ss_cold.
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
set period = $&period
echo "probe_period = $&period"
delete all

* Find the photocurrent that holds VIN under load, as the doubler bench
* does: SETTLE periods on the servo, then HOLD at the held photocurrent.
* That hold is the regulated point, whose VHIGH sets t90 and whose NW is
* the reference for NW once settled after the start-up.
alter vperiod dc = $period
alter vbase dc = $draw
alter vgain dc = $soft
stop when v(reference_done) > 0.5
tran 10n 100 0 $step_limit
let final = length(time) - 1
let iheld = v(xservo.sum)[final] / v(xservo.span)[final]
set held = $&iheld
echo "iph_held = $&iheld"
set filetype=binary
write reference.raw v(vin) v(vhigh) v(xdut.nw) v(xdut.a1) v(target) v(hold)
delete all

* start from 0 V, and run four times longer until VHIGH has settled
alterparam start=0
alterparam held=$held
set extent = 40
set settled = 0
set attempt = 0
while $settled = 0
  alterparam extent=$extent
  reset
  stop when v(done) > 0.5
  tran 10n 100 0 $step_limit uic
  delete all
  let last_edge = $extent + 1
  let middle_edge = $extent - 9
  let early_edge = $extent - 19
  meas tran t_last when v(phase)=0.6 rise=$&last_edge
  meas tran t_middle when v(phase)=0.6 rise=$&middle_edge
  meas tran t_early when v(phase)=0.6 rise=$&early_edge
  meas tran late_level avg v(vhigh) from=$&t_middle to=$&t_last
  meas tran early_level avg v(vhigh) from=$&t_early to=$&t_middle
  let change = abs(late_level - early_level) / late_level
  echo "extent $extent periods: VHIGH $&late_level, change $&change"
  if change < 0.001
    set settled = 1
  end
  let attempt = $attempt + 1
  set attempt = $&attempt
  if $attempt >= 4
    set settled = 1
  end
  if $settled = 0
    let extent = $extent * 4
    set extent = $&extent
  end
end

set filetype=binary
write startup.raw v(vin) v(vhigh) v(pg) v(xdut.a1) v(target) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.nw)
.endc

.end
