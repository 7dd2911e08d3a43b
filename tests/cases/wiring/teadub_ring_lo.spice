* teadub_ring_lo, wiring case
* A1 and A2: 0.35 fF; A3 to A5: 0.25 fF
.subckt teadub_ring_lo VIN VSS A1 A2 A3 A4 A5
C0 A1 A2 1e-16
C1 A1 VSS 2.5e-16
C2 A2 VSS 2.5e-16
C3 A3 VSS 2.5e-16
C4 A4 VSS 2.5e-16
C5 A5 VSS 2.5e-16
.ends teadub_ring_lo
