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

* Estimated wire loads. Each phase runs about 40 um of Metal2 to its two
* bottom-plate drivers, each top plate about 60 um between ring_hi and the
* CTS pairs, and the supplies span the block. A5 and T5 also close their
* rings back to stage 1 across the row, about 100 um more. These go when a
* block is drawn.
cwa1 A1 VSS 4f
cwa2 A2 VSS 4f
cwa3 A3 VSS 4f
cwa4 A4 VSS 4f
cwa5 A5 VSS 12f
cwt1 T1 VSS 6f
cwt2 T2 VSS 6f
cwt3 T3 VSS 6f
cwt4 T4 VSS 6f
cwt5 T5 VSS 14f
cwin VIN VSS 15f
cwhigh VHIGH VSS 15f
cwpg PG VSS 2f

.ends
