* Teadub top level

.subckt teadub VIN VHIGH PG VSS

* lower ring
xlo VIN VSS A1 A2 A3 A4 A5 teadub_ring_lo

* upper ring on the top plates
xhi VHIGH VIN VSS T1 T2 T3 T4 T5 teadub_ring_hi

* pump
xsc VIN VHIGH VSS A1 A2 A3 A4 A5 T1 T2 T3 T4 T5 teadub_sc

* detector
xpg VHIGH VSS PG teadub_pgood

* Estimated wires between the blocks, which stay here until the core is
* assembled: ring_lo and ring_hi sit along the transistor row of sc, so each
* phase and each top plate runs about 20 um of Metal3 to its rail there, and
* the supplies join the three blocks' rails over about 60 um. The wiring
* inside each drawn block comes from its extracted netlist.
cwa1 A1 VSS 2f
cwa2 A2 VSS 2f
cwa3 A3 VSS 2f
cwa4 A4 VSS 2f
cwa5 A5 VSS 2f
cwt1 T1 VSS 2f
cwt2 T2 VSS 2f
cwt3 T3 VSS 2f
cwt4 T4 VSS 2f
cwt5 T5 VSS 2f
cwin VIN VSS 8f
cwhigh VHIGH VSS 8f
cwpg PG VSS 2f

.ends
