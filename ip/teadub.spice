* Teadub top level

.subckt teadub VIN VHIGH PG VSS

* lower ring, its feedback wells on NW
xlo VIN VSS A1 A2 A3 A4 A5 NW teadub_ring_lo

* light-load speed control on NW
xsp VIN VHIGH VSS NW teadub_speed

* upper ring on the top plates
xhi VHIGH VIN VSS T1 T2 T3 T4 T5 teadub_ring_hi

* pump
xsc VIN VHIGH VSS A1 A2 A3 A4 A5 T1 T2 T3 T4 T5 teadub_sc

* detector
xpg VHIGH VSS PG teadub_pgood

.ends
