* Teadub speed control on a slow VHIGH ramp

.include ip/teadub_ring_lo.spice
.include ip/teadub_speed.spice
.include tb/photodiode.spice

.param vdd=0.30

* VIN stiff through 1 kOhm, VHIGH a ratio of VIN through 1 kOhm
VINS vin_source 0 {vdd}
RINS vin_source vin 1k
vperiod period 0 dc 1
bratio ratio 0 v = pwl(time / v(period), 0, 1.56, 20, 1.56, 21, 1.80, 121, 1.95, 122, 1.87, 141, 1.87, 241, 1.56)
bvhigh vhigh_source 0 v = {vdd} * v(ratio)
vhsense vhigh_source vhigh_feed 0
RHIS vhigh_feed vhigh 1k

* ring_lo's feedback wells are the control's load
xring vin 0 a1 a2 a3 a4 a5 nw teadub_ring_lo
xsp vin vhigh 0 nw teadub_speed

* count ring periods on A1
vtarget target 0 {vdd}
bphase phase 0 v = v(a1) / v(target)
xprobe phase probed period_count periods=4

* phases start unequal, so that the ring starts
.ic v(a1)=0 v(a2)={vdd} v(a3)=0 v(a4)={vdd} v(a5)={vdd}

.control
set num_threads=1

* Probe the ring at the first hold (VHIGH 1.56 VIN, NW at VSS) for its
* period; every later step of the ramp is a count of those periods.
stop when v(probed) > 0.5
tran 10n 100 0 2u
meas tran first when v(phase)=0.6 rise=3
let last = time[length(time) - 1]
let period = (last - first) / 2
set period = $&period
echo "probe_period = $period"
alter vperiod dc = $period
let step_limit = $period / 200
set step_limit = $&step_limit
let span = $period * 241
set span = $&span
delete all

* ramp VHIGH over counted periods
tran 10n $span 0 $step_limit

* draw from VHIGH at 1.56 and 1.87 VIN, NW at the first
let low_from = 10 * $period
let low_to = 20 * $period
let reg_from = 131 * $period
let reg_to = 141 * $period
meas tran draw_low_a avg i(vhsense) from=$&low_from to=$&low_to
meas tran draw_a avg i(vhsense) from=$&reg_from to=$&reg_to
meas tran nw_low max v(nw) from=$&low_from to=$&low_to
let draw_low = draw_low_a * 1e12
let draw = draw_a * 1e12
echo "draw_low = $&draw_low"
echo "draw = $&draw"
echo "nw_low = $&nw_low"

* decision level on the rising ramp, speed-up on the falling one
let rise_from = 21 * $period
let fall_from = 141 * $period
let half = 0.5 * 1.87 * mean(v(vin))
set half = $&half

* A crossing that the ramp never reaches prints nothing, and a row on it
* fails at that corner.
let level_at = -1
let fire_at = -1
meas tran level_at when v(nw)=$half rise=1 from=$&rise_from
meas tran fire_at when v(nw)=0.05 fall=1 from=$&fall_from
if level_at > 0
  let level = 1.80 + 0.15 * (level_at / $period - 21) / 100
  echo "level = $&level"
end
if fire_at > 0
  let fire = 1.87 - 0.31 * (fire_at / $period - 141) / 100
  echo "fire = $&fire"
end
.endc

.end
