* Light-load speed control
.subckt teadub_speed VIN VHIGH VSS NW

* discharge switch, held on: ring_lo at full speed
XSW NW VIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
