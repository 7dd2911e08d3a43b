* Power-good detector
.subckt teadub_pgood VHIGH VSS PG
* Reference stack
XD g g VHIGH VHIGH sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, matches XM; mirror master at 1/4 of XM
XK0 k0 k0 g g sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; short diode, high VT, falls with temperature against the long devices
XK1 k1 k1 k0 k0 sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; mid-length diode, sets the PTAT share of the 0.40 V threshold
XS x1 VSS k1 VHIGH sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; short sense device, body at VHIGH lifts VT to centre 0.40 V
XR1 x1 VSS r1 VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; zero-VGS limit on the reference branch, long for matching
XR2 r1 VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; short, keeps the limit near 4 x the trip current of XM against mismatch at ff_hot

* Comparator with hysteresis
XM x2 g VHIGH VHIGH sg13_lv_pmos w=1.2u l=10u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 4 x XD, so X2 trips at a quarter of the reference current
XQ1 x2 VSS q VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; zero-VGS reference, same device as XR1
XQ2 q VSS VSS VSS sg13_lv_nmos w=0.15u l=3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; shorted by XF below the threshold, its length sets the 60 to 100 mV hysteresis
XF q Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum switch, shorts XQ2 until PG asserts

* Schmitt inverter. XNL caps the current of the NMOS side, which carries
* both the crowbar and the feedback current of XN3 while X2 sits near its
* trip point. Without it the detector drew 1.4 nA just below the threshold,
* which held VHIGH there during a loaded start-up.
XNL nl VSS VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; zero-VGS limit, tens of pA at tt
XP1 pm x2 VHIGH VHIGH sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1 um long to cut leakage while asserted
XP2 Y x2 pm VHIGH sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XP1
XP3 VSS Y pm VHIGH sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XP1
XN1 nm x2 nl VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum, lowest NMOS leakage
XN2 Y x2 nm VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XN1
XN3 VHIGH Y nm VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XN1

* Output inverter
XON PG Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; short for low leakage when asserted, wide to hold PG low below 0.34 V with mismatch
XOP PG Y VHIGH VHIGH sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 150 times weaker than XON at zero bias, still charges CPG in about 2 ms at ss_cold
XCPG PG VSS cap_cmim w=5u l=5u ; 37 fF against about 2 fF of load gate coupled to VHIGH
.ends
