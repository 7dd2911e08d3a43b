* Power-good detector on a slow triangle
.include ip/teadub_pgood.spice

* Set the ramp time of each edge of the triangle on VHIGH
.param ramp=8
.param top=0.7

* Drive VHIGH through a source resistance
* The decoupling keeps VHIGH rising while PG switches, because the load's
* crowbar current would dip it through the resistance alone.
vbench drive 0 pwl(0 0 {ramp} {top} {2*ramp} 0)
rsource drive vhigh 1k
cdecouple vhigh 0 100u

* Detector and its load
xdut vhigh 0 pg teadub_pgood
xload out pg vhigh 0 sg13g2_inv_1

.tran {ramp/200000} {2*ramp} 0 {ramp/200000}

.control
set num_threads=1
run
set filetype=binary
write pgood.raw v(vhigh) v(pg)
.endc
.end
