* teadub_sc, wiring case
* A1, A2, A4, A5: 0.5 fF; A3: 0.7 fF; T1, T2, T4, T5: 5 fF; T3: 5.2 fF
.subckt teadub_sc VIN VHIGH VSS A1 A2 A3 A4 A5 T1 T2 T3 T4 T5
C0 A1 VSS 5e-16
C1 A2 VSS 5e-16
C2 A3 VSS 5e-16
C3 A4 VSS 5e-16
C4 A5 VSS 5e-16
C5 A3 T3 2e-16
C6 T1 VSS 5e-15
C7 T2 VSS 5e-15
C8 T3 VSS 5e-15
C9 T4 VSS 5e-15
C10 T5 VSS 5e-15
.ends teadub_sc
