* Light-load speed control
.subckt teadub_speed VIN VHIGH VSS NW

* divider, 15 equal elements
XD15 D14 VHIGH VHIGH VHIGH sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; divider element: gate, source and well on its upper node, so 15 equal elements divide exactly at every corner; 1u/0.5u passes about 3 pA at tt, 50 times the input gates' leakage
XD14 D13 D14 D14 D14 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15
XD13 D12 D13 D13 D13 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15
XD12 D11 D12 D12 D12 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15
XD11 D10 D11 D11 D11 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15
XD10 D9 D10 D10 D10 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15
XD9 TAP D9 D9 D9 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15, its drain the tap at 8/15 of VHIGH (k 1.875)
XD8 D7 TAP TAP TAP sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15
XD7 D6 D7 D7 D7 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15
XD6 D5 D6 D6 D6 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15
XD5 D4 D5 D5 D5 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15
XD4 D3 D4 D4 D4 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15
XD3 D2 D3 D3 D3 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15
XD2 D1 D2 D2 D2 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15
XD1 VSS D1 D1 D1 sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XD15
XCT VHIGH TAP cap_cmim w=7u l=7u ; 73 fF against XCB and the tap's wiring, so the tap follows VHIGH between transfers
XCB TAP VSS cap_cmim w=6.5u l=6.5u ; see XCT

* regulating transconductor
XMT TL VHIGH VHIGH VHIGH sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; zero-VGS tail, about 2 pA at tt, 0.07 pA at ss_cold, 90 pA at ff_hot
XMA XA TAP TL TL sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.15 um wide, since gate leakage scales with width and the divider carries 3 pA
XMB XB VIN TL TL sg13_lv_pmos w=0.18u l=1u ng=1 as=0.061p ad=0.061p ps=1.04u pd=1.04u ; 1.2 times XMA, which sets k to 1.87 at tt against the divider's own error
XNA1 XA XA SA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; diodes and mirrors are series pairs of minimum devices, whose leakage floor lies under 1 pA
XNA2 SA XA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XNA1
XNB1 XB XB SB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XNA1
XNB2 SB XB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XNA1
XNO1 NW XA SO VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; three times the branch, so NW moves about 6 pA; three in series keep the sink's own leakage off NW at ff_hot
XNO2 SO XA SO2 VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; as XNO1
XNO3 SO2 XA VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; as XNO1
XNC1 PC XB SC VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XNA1
XNC2 SC XB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XNA1
XPC PC PC VHIGH VHIGH sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; L = 2 um keeps its leakage floor under the branch current
XPO NW PC VHIGH VHIGH sg13_lv_pmos w=0.45u l=2u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u ; three times XPC, the slow-down path

* speed-up comparator
XCT2 TC VHIGH VHIGH VHIGH sg13_lv_pmos w=0.75u l=0.5u ng=2 as=0.255p ad=0.143p ps=2.11u pd=0.76u ; zero-VGS tail, 1.5 times XMT (about 3 pA at tt): G must rise by about 0.2 V into some 15 fF within a ring period of a load step, and each pA more costs the 20 pA draw budget
XC1 G TAP TC TC sg13_lv_pmos w=0.16u l=1u ng=1 as=0.054p ad=0.054p ps=1.0u pd=1.0u ; 1.07 times XC2, which with the wider tail puts the trip point a few mV of tap under the transconductor's
XC2 GD VIN TC TC sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XMA
XCD1 GD GD SD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XNA1
XCD2 SD GD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XNA1
XCO1 G GD SG VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XNA1
XCO2 SG GD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XNA1

* start device, on while VHIGH is under VIN
XST G VHIGH VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; on only while VHIGH is under VIN, when the comparator has no supply

* discharge switch
XSW1 NW G SW1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; three minimum devices in series: a few nA at 0.3 V of gate, under a picoampere with the gate at VSS
XSW2 SW1 G SW2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XSW1
XSW3 SW2 G VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as XSW1

.ends
