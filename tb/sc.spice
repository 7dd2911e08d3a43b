Switched-capacitor network at light load, VIN from a stiff source

.include ip/teadub_ring_lo.spice
.include ip/teadub_speed.spice
.include ip/teadub_ring_hi.spice
.include ip/teadub_sc.spice
.include ip/teadub_pgood.spice
.include ip/teadub.spice
.include tb/photodiode.spice

* VIN stiff at vdd, so the figure is the network's own ratio
VINS vin_source 0 {vdd}
RINS vin_source vin 1k

* doubler, phases from ring_lo, top plates on ring_hi, and the load
xdut vin vhigh pg 0 teadub
xload vhigh 0 load_sink iload={iload}

* count ring periods on phase A1
bphase phase 0 v = v(xdut.a1) / {vdd}
xprobe phase probed period_count periods=4
xend phase done period_count periods=13

* start near the operating point, with the ring broken open
.ic v(vhigh)={2 * vdd - 0.03}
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

* thirteen periods with the time step at 1/400 of one; average the last four
stop when v(done) > 0.5
tran 10n 100 0 $step_limit
meas tran start when v(phase)=0.6 rise=9
meas tran stop when v(phase)=0.6 rise=13
meas tran vhigh avg v(vhigh) from=start to=stop
meas tran vin avg v(vin) from=start to=stop
let ratio = vhigh / vin
let frequency = 4 / (stop - start)
echo "ratio = $&ratio"
echo "frequency = $&frequency"
.endc

.end
