Upper DLS ring on held top plates
.include ip/teadub_ring_hi.spice
.include ip/teadub_sc.spice

* supplies early in the start-up: VHIGH only 0.1 V above VIN
VINS vin_source 0 {vdd}
RINS vin_source VIN 1k
VHIS vhigh_source 0 {vdd + 0.1}
RHIS vhigh_source VHIGH 1k

XRING VHIGH VIN 0 T1 T2 T3 T4 T5 teadub_ring_hi

* real top-plate loads, with the phases held low so the bottom plates stay at VIN
XSC VIN VHIGH 0 A1 A2 A3 A4 A5 T1 T2 T3 T4 T5 teadub_sc
RA1 A1 0 1k
RA2 A2 0 1k
RA3 A3 0 1k
RA4 A4 0 1k
RA5 A5 0 1k

* kick
.ic v(T1)={vdd} v(T2)={vdd + 0.1}

.control
set num_threads=1

* probe until the ring shows three rising edges on T1
set probe = 0.02
set edges = 0
set tries = 0
while $tries < 5
  let span = $probe
  let step = span / 2000
  tran $&step $&span
  let middle = mean(v(vin) + v(vhigh)) / 2
  let count = length(time)
  let last = count - 1
  let above = v(t1) gt middle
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
meas tran first when v(t1)=$middle rise=2
meas tran second when v(t1)=$middle rise=3
let period = second - first
set period = $&period
set first = $&first

* rerun for a fixed count of periods
let span = $first + 5 * $period
let step = $period / 400
tran $&step $&span
let middle = mean(v(vin) + v(vhigh)) / 2
let count = length(time)
let last = count - 1
let above = v(t1) gt middle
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
meas tran start when v(t1)=$middle rise=$&previous
meas tran stop when v(t1)=$middle rise=$&final
meas tran swing1 pp v(t1) from=start to=stop
meas tran swing2 pp v(t2) from=start to=stop
meas tran swing3 pp v(t3) from=start to=stop
meas tran swing4 pp v(t4) from=start to=stop
meas tran swing5 pp v(t5) from=start to=stop
let gap = v(vhigh) - v(vin)
meas tran supply avg gap from=start to=stop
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
