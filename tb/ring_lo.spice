Lower DLS ring from rest, on the gate loads of sc
.include ip/teadub_ring_lo.spice
.include ip/teadub_ring_hi.spice
.include ip/teadub_sc.spice

* supplies through 1 kOhm, VHIGH at twice VIN so the plates sit as in use
VINS vin_source 0 {vdd}
RINS vin_source VIN 1k
VHIS vhigh_source 0 {2 * vdd}
RHIS vhigh_source VHIGH 1k

XRING VIN 0 A1 A2 A3 A4 A5 0 teadub_ring_lo
XHI VHIGH VIN 0 T1 T2 T3 T4 T5 teadub_ring_hi
XSC VIN VHIGH 0 A1 A2 A3 A4 A5 T1 T2 T3 T4 T5 teadub_sc

* every phase starts at 0 V, the rest from the operating point
.ic v(A1)=0 v(A2)=0 v(A3)=0 v(A4)=0 v(A5)=0

.control
set num_threads=1

* Probe until the ring shows three rising edges on A1, from rest. The step
* limits are small because ngspice's time step stalled at 0.40 V with limits
* ten times larger, on the schematic at tt and on the extracted ring at ss_cold.
set probe = 0.001
set edges = 0
set tries = 0
while $tries < 5
  let span = $probe
  let step = span / 20000
  tran $&step $&span
  let middle = mean(v(vin)) / 2
  let count = length(time)
  let last = count - 1
  let above = v(a1) gt middle
  let rising = above[1,$&last] gt above[0,$&last - 1]
  let edges = mean(rising) * last
  set edges = $&edges
  set middle = $&middle
  if $edges >= 3
    break
  end
  let span = $probe * 8
  set probe = $&span
  let tries = $tries + 1
  set tries = $&tries
end

* stop at zero swing when the probe saw no oscillation
if $edges < 3
  echo "swing = 0"
  echo "frequency = 0"
  quit
end

* measure the period on the probe
meas tran first when v(a1)=$middle rise=2
meas tran second when v(a1)=$middle rise=3
let period = second - first
set period = $&period
set first = $&first

* rerun for a fixed count of periods
let span = $first + 5 * $period
let step = $period / 2000
tran $&step $&span
let middle = mean(v(vin)) / 2
let count = length(time)
let last = count - 1
let above = v(a1) gt middle
let rising = above[1,$&last] gt above[0,$&last - 1]
let edges = mean(rising) * last
set edges = $&edges
set middle = $&middle
if $edges < 3
  echo "swing = 0"
  echo "frequency = 0"
  quit
end

* swing of every plate over the last whole period
let final = $edges
let previous = $edges - 1
meas tran start when v(a1)=$middle rise=$&previous
meas tran stop when v(a1)=$middle rise=$&final
meas tran swing1 pp v(a1) from=start to=stop
meas tran swing2 pp v(a2) from=start to=stop
meas tran swing3 pp v(a3) from=start to=stop
meas tran swing4 pp v(a4) from=start to=stop
meas tran swing5 pp v(a5) from=start to=stop
meas tran supply avg v(vin) from=start to=stop
let smallest = swing1
if swing2 < smallest
  let smallest = swing2
end
if swing3 < smallest
  let smallest = swing3
end
if swing4 < smallest
  let smallest = swing4
end
if swing5 < smallest
  let smallest = swing5
end
let swing = smallest / supply
let frequency = 1 / (stop - start)
echo "swing = $&swing"
echo "frequency = $&frequency"
.endc

.end
