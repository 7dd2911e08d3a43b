* Three fingers of one PMOS, the middle one written drain for source, a lone
* NMOS and a capacitor. The fingers share 0.3 fF of drain area on N1 in all
* (0.1 each) and 0.5 fF on N2 (0.2, 0.2 and 0.1).
.subckt finger_case N1 N2 G VSS VDD
X0 N1 G N2 VDD sg13_lv_pmos ad=0.1f pd=1u as=0.2f ps=2u w=0.5u l=0.13u pre_layout=0
X1 N2 G N1 VDD sg13_lv_pmos ad=0.2f pd=2u as=0.1f ps=1u w=0.5u l=0.13u pre_layout=0
X2 N1 G N2 VDD sg13_lv_pmos ad=0.1f pd=1u as=0.1f ps=1u w=0.5u l=0.13u pre_layout=0
X3 N1 G VSS VSS sg13_lv_nmos ad=0.1f pd=1u as=0.1f ps=1u w=1u l=1u pre_layout=0
C0 N1 VSS 1f
.ends finger_case
