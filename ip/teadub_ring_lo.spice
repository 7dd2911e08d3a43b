* Lower DLS ring
.subckt teadub_ring_lo VIN VSS A1 A2 A3 A4 A5 NW

* The stage is 1.5 times the width of the tt ring search. The external load
* of each phase (the gates of two bottom-plate drivers and the wire) is fixed,
* so the wider ring runs faster: 50.9 Hz against 40.7 Hz in the doubler at
* ss_cold, 0.25 V. Twice the width ran at 57.6 Hz but drew 2.01 nA at tt.

* PF's n-well is the port NW. At VSS, below its source LDk, the forward body
* bias lowers its threshold and ran the ring 1.5 times faster at tt and 1.4
* times at ss_cold than a well at LDk. Its source junction to the well is then
* forward biased by LDk, at most VIN; see doc/notes.md for its current at
* ff_hot. teadub_speed raises NW toward VHIGH to slow the ring at light load.

* stage 1
XNF1 VIN A1 LU1 VSS sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; feedback, one wide finger passes twice the zero-VGS current per um of a 1 um one; 1.5 times the tt search's width for the ss_cold ratio
XPI1 A1 A5 LU1 VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; input, keeps LU1 within a few mV of A1; scaled with the stage
XNI1 A1 A5 LD1 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; input, small because its gate charge at full VGS loads A5; scaled with the stage
XPF1 VSS A1 LD1 NW sg13_lv_pmos w=24u l=0.13u ng=48 as=4.71p ad=4.56p ps=43.84u pd=42.24u ; feedback, narrow fingers pass 1.6x the zero-VSG current per um of wide ones; well on NW; scaled with the stage

* stage 2
XNF2 VIN A2 LU2 VSS sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; as stage 1
XPI2 A2 A1 LU2 VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as stage 1
XNI2 A2 A1 LD2 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as stage 1
XPF2 VSS A2 LD2 NW sg13_lv_pmos w=24u l=0.13u ng=48 as=4.71p ad=4.56p ps=43.84u pd=42.24u ; as stage 1

* stage 3
XNF3 VIN A3 LU3 VSS sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; as stage 1
XPI3 A3 A2 LU3 VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as stage 1
XNI3 A3 A2 LD3 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as stage 1
XPF3 VSS A3 LD3 NW sg13_lv_pmos w=24u l=0.13u ng=48 as=4.71p ad=4.56p ps=43.84u pd=42.24u ; as stage 1

* stage 4
XNF4 VIN A4 LU4 VSS sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; as stage 1
XPI4 A4 A3 LU4 VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as stage 1
XNI4 A4 A3 LD4 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as stage 1
XPF4 VSS A4 LD4 NW sg13_lv_pmos w=24u l=0.13u ng=48 as=4.71p ad=4.56p ps=43.84u pd=42.24u ; as stage 1

* stage 5
XNF5 VIN A5 LU5 VSS sg13_lv_nmos w=12u l=0.5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; as stage 1
XPI5 A5 A4 LU5 VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as stage 1
XNI5 A5 A4 LD5 VSS sg13_lv_nmos w=0.75u l=0.3u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; as stage 1
XPF5 VSS A5 LD5 NW sg13_lv_pmos w=24u l=0.13u ng=48 as=4.71p ad=4.56p ps=43.84u pd=42.24u ; as stage 1

.ends
