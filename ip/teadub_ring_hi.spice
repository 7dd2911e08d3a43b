* Upper DLS ring
.subckt teadub_ring_hi VHIGH VIN VSS T1 T2 T3 T4 T5

* Every NMOS here has its source between VIN and VHIGH over a bulk at VSS, a
* reverse body bias of 0.25 to 0.5 V, so its devices are wider and longer than
* ring_lo's. With ring_lo's sizes the ring stopped at ss_cold. In the doubler
* the plates follow the bottom plates, so the ring's own speed does not
* matter; it has to start on its real top-plate loads with VHIGH only 0.1 V
* above VIN. Sizes from a search over the ring_hi bench at the three corners
* and both VIN ends (doc/notes.md): ss_cold, 0.40 V is the slowest to start
* and ff_hot, 0.25 V has the least swing.

* stage 1
XNF1 VHIGH T1 HU1 VSS sg13_lv_nmos w=16u l=3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; feedback, L = 3 um for the reverse short-channel effect; 16 um at L = 1 um stopped at ss_cold, 0.40 V
XPI1 T1 T5 HU1 VHIGH sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; input, 8 um to pass the feedback device's current; L = 0.3 um cuts its leakage when off, which took swing at ff_hot
XNI1 T1 T5 HD1 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input, L = 1 um for its reverse body bias
XPF1 VIN T1 HD1 VIN sg13_lv_pmos w=32u l=0.13u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u ; feedback, n-well at VIN below its source HD as in ring_lo; twice ring_lo's width for swing at ff_hot

* stage 2
XNF2 VHIGH T2 HU2 VSS sg13_lv_nmos w=16u l=3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as stage 1
XPI2 T2 T1 HU2 VHIGH sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as stage 1
XNI2 T2 T1 HD2 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as stage 1
XPF2 VIN T2 HD2 VIN sg13_lv_pmos w=32u l=0.13u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u ; as stage 1

* stage 3
XNF3 VHIGH T3 HU3 VSS sg13_lv_nmos w=16u l=3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as stage 1
XPI3 T3 T2 HU3 VHIGH sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as stage 1
XNI3 T3 T2 HD3 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as stage 1
XPF3 VIN T3 HD3 VIN sg13_lv_pmos w=32u l=0.13u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u ; as stage 1

* stage 4
XNF4 VHIGH T4 HU4 VSS sg13_lv_nmos w=16u l=3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as stage 1
XPI4 T4 T3 HU4 VHIGH sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as stage 1
XNI4 T4 T3 HD4 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as stage 1
XPF4 VIN T4 HD4 VIN sg13_lv_pmos w=32u l=0.13u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u ; as stage 1

* stage 5
XNF5 VHIGH T5 HU5 VSS sg13_lv_nmos w=16u l=3u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; as stage 1
XPI5 T5 T4 HU5 VHIGH sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; as stage 1
XNI5 T5 T4 HD5 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as stage 1
XPF5 VIN T5 HD5 VIN sg13_lv_pmos w=32u l=0.13u ng=64 as=6.23p ad=6.08p ps=57.92u pd=56.32u ; as stage 1

.ends
