* teadub_ring_hi, wiring case
* T1 to T5: 2 fF
.subckt teadub_ring_hi VHIGH VIN VSS T1 T2 T3 T4 T5
C0 T1 VSS 2f
C1 T2 VSS 2f
C2 T3 VSS 2f
C3 T4 VSS 2f
C4 T5 VSS 2f
.ends teadub_ring_hi
