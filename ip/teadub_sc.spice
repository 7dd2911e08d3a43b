* Switched-capacitor network
.subckt teadub_sc VIN VHIGH VSS A1 A2 A3 A4 A5 T1 T2 T3 T4 T5

* Size figures are for one series pair at full gate drive. The bottom-plate
* NMOS pairs are 0.5 um long, where the reverse short-channel effect gives
* several times the ss_cold drive of 0.3 um. The top-plate refill pairs are
* 1 um long and 1 um wide: their gates are the neighbouring top plates, which
* reach only 0.30 to 0.40 V at ss_cold, and at 0.5 um they refilled a plate
* over half a period, leaving it 150 mV below VIN.

* drive bottom plate B1 from A5 and A2
XBU1A BU1 A5 VIN VIN sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 59 MOhm ss_cold
XBU1B B1 A2 BU1 VIN sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 59 MOhm ss_cold
XBD1A B1 A2 BD1 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pair 15 MOhm ss_cold, 16 pA off at tt
XBD1B BD1 A5 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pair 15 MOhm ss_cold, 16 pA off at tt

* drive bottom plate B2 from A1 and A3
XBU2A BU2 A1 VIN VIN sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 59 MOhm ss_cold
XBU2B B2 A3 BU2 VIN sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 59 MOhm ss_cold
XBD2A B2 A3 BD2 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pair 15 MOhm ss_cold, 16 pA off at tt
XBD2B BD2 A1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pair 15 MOhm ss_cold, 16 pA off at tt

* drive bottom plate B3 from A2 and A4
XBU3A BU3 A2 VIN VIN sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 59 MOhm ss_cold
XBU3B B3 A4 BU3 VIN sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 59 MOhm ss_cold
XBD3A B3 A4 BD3 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pair 15 MOhm ss_cold, 16 pA off at tt
XBD3B BD3 A2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pair 15 MOhm ss_cold, 16 pA off at tt

* drive bottom plate B4 from A3 and A5
XBU4A BU4 A3 VIN VIN sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 59 MOhm ss_cold
XBU4B B4 A5 BU4 VIN sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 59 MOhm ss_cold
XBD4A B4 A5 BD4 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pair 15 MOhm ss_cold, 16 pA off at tt
XBD4B BD4 A3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pair 15 MOhm ss_cold, 16 pA off at tt

* drive bottom plate B5 from A4 and A1
XBU5A BU5 A4 VIN VIN sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 59 MOhm ss_cold
XBU5B B5 A1 BU5 VIN sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 59 MOhm ss_cold
XBD5A B5 A1 BD5 VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pair 15 MOhm ss_cold, 16 pA off at tt
XBD5B BD5 A4 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pair 15 MOhm ss_cold, 16 pA off at tt

* Flying capacitors are four 1 pF units each. The bottom plate (MINUS) goes to
* the driven node B_k to keep its parasitic off the top plate.

* couple B_k to T_k
XCF1A T1 B1 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF1B T1 B1 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF1C T1 B1 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF1D T1 B1 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF2A T2 B2 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF2B T2 B2 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF2C T2 B2 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF2D T2 B2 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF3A T3 B3 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF3B T3 B3 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF3C T3 B3 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF3D T3 B3 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF4A T4 B4 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF4B T4 B4 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF4C T4 B4 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF4D T4 B4 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF5A T5 B5 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF5B T5 B5 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF5C T5 B5 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt
XCF5D T5 B5 cap_cmim w=25.8u l=25.8u ; C_fly 4 pF: 20 pF in all, start-up within 5 ms at tt

* The top-plate switches take their gates from the neighbouring top plates, so
* they pump before the upper ring has a supply of its own.

* switch T1 to VIN and VHIGH
XTL1A T1 T2 TL1 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refill, 1 um long passes 2.4x the ss_cold current per um of 0.5 um
XTL1B TL1 T5 VIN VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refill, 1 um long passes 2.4x the ss_cold current per um of 0.5 um
XTH1A TH1 T5 VHIGH VHIGH sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 5 pA off at tt
XTH1B T1 T2 TH1 VHIGH sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 5 pA off at tt

* switch T2 to VIN and VHIGH
XTL2A T2 T3 TL2 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refill, 1 um long passes 2.4x the ss_cold current per um of 0.5 um
XTL2B TL2 T1 VIN VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refill, 1 um long passes 2.4x the ss_cold current per um of 0.5 um
XTH2A TH2 T1 VHIGH VHIGH sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 5 pA off at tt
XTH2B T2 T3 TH2 VHIGH sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 5 pA off at tt

* switch T3 to VIN and VHIGH
XTL3A T3 T4 TL3 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refill, 1 um long passes 2.4x the ss_cold current per um of 0.5 um
XTL3B TL3 T2 VIN VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refill, 1 um long passes 2.4x the ss_cold current per um of 0.5 um
XTH3A TH3 T2 VHIGH VHIGH sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 5 pA off at tt
XTH3B T3 T4 TH3 VHIGH sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 5 pA off at tt

* switch T4 to VIN and VHIGH
XTL4A T4 T5 TL4 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refill, 1 um long passes 2.4x the ss_cold current per um of 0.5 um
XTL4B TL4 T3 VIN VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refill, 1 um long passes 2.4x the ss_cold current per um of 0.5 um
XTH4A TH4 T3 VHIGH VHIGH sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 5 pA off at tt
XTH4B T4 T5 TH4 VHIGH sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 5 pA off at tt

* switch T5 to VIN and VHIGH
XTL5A T5 T1 TL5 VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refill, 1 um long passes 2.4x the ss_cold current per um of 0.5 um
XTL5B TL5 T4 VIN VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; refill, 1 um long passes 2.4x the ss_cold current per um of 0.5 um
XTH5A TH5 T4 VHIGH VHIGH sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 5 pA off at tt
XTH5B T5 T1 TH5 VHIGH sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; pair 1.1 MOhm tt, 5 pA off at tt

* store and decouple
XCS1 VHIGH VSS cap_cmim w=25.8u l=25.8u ; C_store 1 pF, kept small for the start-up, since the high plates also store
XCI1 VIN VSS cap_cmim w=25.8u l=25.8u ; C_in 2 pF against the photodiode, kept small for the start-up
XCI2 VIN VSS cap_cmim w=25.8u l=25.8u ; C_in 2 pF against the photodiode, kept small for the start-up

* Precharge is a diode-connected NMOS. Once VHIGH is above VIN its source is
* at VIN with zero gate drive and body bias, so it leaks back only 3 pA at tt.

* precharge VHIGH from VIN
XPRE VIN VIN VHIGH VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum width, 3 pA back-leak at tt
.ends
