* Lower DLS ring
.subckt teadub_ring_lo VIN VSS A1 A2 A3 A4 A5

* PF's n-well is tied to VSS, below its source LDk. The forward body bias
* lowers its threshold and ran the ring 1.5 times faster at tt and 1.4 times at
* ss_cold than a well at LDk. Its source junction to the well is forward biased
* by LDk, at most VIN; see doc/notes.md for its current at ff_hot.

* stage 1
XNF1 VIN A1 LU1 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; feedback, one wide finger passes twice the zero-VGS current per um of a 1 um one; W, L from the tt ring search
XPI1 A1 A5 LU1 VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input, keeps LU1 within a few mV of A1; larger only loads A5
XNI1 A1 A5 LD1 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input, near minimum because its gate charge at full VGS loads A5
XPF1 VSS A1 LD1 VSS sg13_lv_pmos w=16u l=0.13u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u ; feedback, narrow fingers pass 1.6x the zero-VSG current per um of wide ones; well at VSS; W from the tt ring search

* stage 2
XNF2 VIN A2 LU2 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; feedback, one wide finger passes twice the zero-VGS current per um of a 1 um one; W, L from the tt ring search
XPI2 A2 A1 LU2 VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input, keeps LU2 within a few mV of A2; larger only loads A1
XNI2 A2 A1 LD2 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input, near minimum because its gate charge at full VGS loads A1
XPF2 VSS A2 LD2 VSS sg13_lv_pmos w=16u l=0.13u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u ; feedback, narrow fingers pass 1.6x the zero-VSG current per um of wide ones; well at VSS; W from the tt ring search

* stage 3
XNF3 VIN A3 LU3 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; feedback, one wide finger passes twice the zero-VGS current per um of a 1 um one; W, L from the tt ring search
XPI3 A3 A2 LU3 VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input, keeps LU3 within a few mV of A3; larger only loads A2
XNI3 A3 A2 LD3 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input, near minimum because its gate charge at full VGS loads A2
XPF3 VSS A3 LD3 VSS sg13_lv_pmos w=16u l=0.13u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u ; feedback, narrow fingers pass 1.6x the zero-VSG current per um of wide ones; well at VSS; W from the tt ring search

* stage 4
XNF4 VIN A4 LU4 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; feedback, one wide finger passes twice the zero-VGS current per um of a 1 um one; W, L from the tt ring search
XPI4 A4 A3 LU4 VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input, keeps LU4 within a few mV of A4; larger only loads A3
XNI4 A4 A3 LD4 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input, near minimum because its gate charge at full VGS loads A3
XPF4 VSS A4 LD4 VSS sg13_lv_pmos w=16u l=0.13u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u ; feedback, narrow fingers pass 1.6x the zero-VSG current per um of wide ones; well at VSS; W from the tt ring search

* stage 5
XNF5 VIN A5 LU5 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; feedback, one wide finger passes twice the zero-VGS current per um of a 1 um one; W, L from the tt ring search
XPI5 A5 A4 LU5 VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input, keeps LU5 within a few mV of A5; larger only loads A4
XNI5 A5 A4 LD5 VSS sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input, near minimum because its gate charge at full VGS loads A4
XPF5 VSS A5 LD5 VSS sg13_lv_pmos w=16u l=0.13u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u ; feedback, narrow fingers pass 1.6x the zero-VSG current per um of wide ones; well at VSS; W from the tt ring search

.ends
