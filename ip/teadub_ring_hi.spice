* Upper DLS ring
.subckt teadub_ring_hi VHIGH VIN VSS T1 T2 T3 T4 T5

* stage 1
XNF1 VHIGH T1 HU1 VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; feedback, as ring_lo, weakened by its source above VSS
XPI1 T1 T5 HU1 VHIGH sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input, as ring_lo
XNI1 T1 T5 HD1 VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input, as ring_lo, weakened by its source above VSS
XPF1 VIN T1 HD1 VHIGH sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; feedback, as ring_lo

* stage 2
XNF2 VHIGH T2 HU2 VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; feedback, as ring_lo, weakened by its source above VSS
XPI2 T2 T1 HU2 VHIGH sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input, as ring_lo
XNI2 T2 T1 HD2 VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input, as ring_lo, weakened by its source above VSS
XPF2 VIN T2 HD2 VHIGH sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; feedback, as ring_lo

* stage 3
XNF3 VHIGH T3 HU3 VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; feedback, as ring_lo, weakened by its source above VSS
XPI3 T3 T2 HU3 VHIGH sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input, as ring_lo
XNI3 T3 T2 HD3 VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input, as ring_lo, weakened by its source above VSS
XPF3 VIN T3 HD3 VHIGH sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; feedback, as ring_lo

* stage 4
XNF4 VHIGH T4 HU4 VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; feedback, as ring_lo, weakened by its source above VSS
XPI4 T4 T3 HU4 VHIGH sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input, as ring_lo
XNI4 T4 T3 HD4 VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input, as ring_lo, weakened by its source above VSS
XPF4 VIN T4 HD4 VHIGH sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; feedback, as ring_lo

* stage 5
XNF5 VHIGH T5 HU5 VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; feedback, as ring_lo, weakened by its source above VSS
XPI5 T5 T4 HU5 VHIGH sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input, as ring_lo
XNI5 T5 T4 HD5 VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input, as ring_lo, weakened by its source above VSS
XPF5 VIN T5 HD5 VHIGH sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; feedback, as ring_lo

.ends
