* teadub, wiring case
* A1 to A5: 2.5, 2.5, 3, 4, 5 fF; T1 to T5: 11, 20, 30, 40, 50 fF
.subckt teadub VIN VHIGH PG VSS
X0 a1 t1 VIN VIN sg13_lv_pmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u
C0 a1 a2 0.5f
C1 a1 VSS 1e-15
C2 a2 VSS 2e-15
C3 a3 VSS 3e-15
C4 a4 VSS 4e-15
C5 a5 VSS 5e-15
C6 t1 a1 1e-15
C7 t1 VSS 10e-15
C8 t2 VSS 20e-15
C9 t3 VSS 30e-15
C10 t4 VSS 40e-15
C11 t5 VSS 50e-15
.ends teadub
