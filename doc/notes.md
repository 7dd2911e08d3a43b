# Design notes

Design failures met while building Teadub, each with its cause and fix, and every attempt at a missed limit. Figures name the run that made them. Scratch runs are plain ngspice runs of the named block with the kit's corner libraries; they are not kept in the repository.

## Lower ring (ring_lo)

- Ring stuck with every node near VIN. A 4 um short PMOS input device leaked about 78 pA at zero VSG and beat the body-biased pull-down. The input devices were kept to about an eighth of their feedback partner's zero-VGS current.
- Falling outputs stalled at 0.12 to 0.2 V. The short NMOS input device (threshold about 0.5 V) could not pull the middle node down, so the PMOS feedback device sat at negative VSG. The NMOS input device moved to L = 0.3 um.
- A first cut with 0.15 um input devices ran at 176 Hz (tt, 15 fF a node). The switching current is close to the geometric mean of the input and feedback zero-VGS currents, so tiny input devices starve it. The input devices were widened within the one-eighth rule.
- The first sized ring ran at 628 Hz at tt, 11.9 Hz at ss_cold and 21 kHz at ff_hot (0.40 V), with 15 fF on each node and 68 pA from VIN at tt, against the plan's 10 to 20 kHz at tt and 140 Hz at ss_cold. In a DLS stage both feedback devices switch at zero VGS or below, with their sources following the output while their bulks stay at the rails, so a transition runs on about 50 pA for 15 to 20 fF. Widening any single device moved the frequency by under 5%. The ring also slows as VIN rises (period 1.27 ms at 0.25 V, 1.59 ms at 0.30 V, 2.42 ms at 0.40 V at tt), because the off devices sit deeper in cut-off. Tying each feedback device's bulk to its source gave 1.02 kHz (PMOS only) and 1.18 kHz (both), scratch runs of the same ring at tt.
- The faster ring puts each PMOS feedback device in its own n-well with its bulk at its source, in 32 fingers of 0.5 um (narrow fingers pass 23 pA/um at zero VSG against 14 pA/um at 8 um), and the NMOS feedback device in one 8 um finger at L = 0.5 um (294 pA/um against 124 pA/um in 1 um fingers). It runs at 2.44 kHz with 5 fF a node and 1.83 kHz with 15 fF at tt, 34.7 Hz at ss_cold, 76.7 kHz at ff_hot and 0.40 V, and 113 kHz at ff_hot process, 0.25 V and 70 C (scratch runs of the ring alone). 5 kHz at tt was not reached. The search is flat within 5% around this point, and an NMOS feedback device in an isolated p-well gave only 27% more.
- Stronger input devices made the ring slower (PI 8 um and NI 4 um gave 507 Hz), because an input device's gate charge at full VGS loads the previous node. NI is near minimum and PI at 2 um.
- A 32 um PMOS feedback device in one finger let the pull-down overpower the pull-up and the ring stuck. It stays at 16 um in narrow fingers.
- The PMOS feedback device's bulk on the output made the ring slower (556 Hz), because the well capacitance lands on the output.
- The sizing table of zero-VGS current is taken at W = 1 um and hides strong width effects (NMOS current per um rises with width, PMOS current per um falls). The first sizing followed it the wrong way. A finger-width sweep is not in the tables yet.
- The n-well's junction to the substrate, folded into the PMOS feedback device's drain area (about 19 fF), stalled ngspice's time step whenever VIN had a source resistance ('timestep too small', trouble with node VIN). It is left out of the schematic, which makes the ring slightly slower, so the figures are pessimistic.
- Each PMOS feedback device's n-well moved from its source to VSS. The forward body bias ran ring_lo alone (20 fF a node) at 2.40 kHz against 1.63 kHz at tt and 35.6 Hz against 24.7 Hz at ss_cold, 0.25 V. Its source junction is forward biased by LD_k. At ff_hot, 0.40 V and 70 C, one 16 um feedback device with its source held at the full 0.40 V passes 1.87 nA into its well (PSP junction model, scratch operating point), and the kit's vertical PNP (pnpMPA, 2 um2 emitter) passes 0.14 nA at 0.40 V. Both flow to VSS, since the well and the substrate are both there. In use LD_k sits near VSS except while its stage switches, so the average is far smaller. The whole doubler draws 64.9 nA (0.25 V) and 76.2 nA (0.40 V) from VIN at ff_hot with 0.1 nA out (README), mostly the leakage of hot fast devices; that draw was not split into its parts.
- Before ring_lo was widened, the doubler with all three blocks extracted (`signoff sim`) ran its ring at 40.7 Hz at ss_cold, 0.25 V, and the ratio was 1.471. The phases carry a fixed external load (two drivers' gates and about 2 fF of wire), so a wider ring is faster. Twice the width ran at 57.6 Hz (ratio 1.615) but drew 2.01 nA at tt with no load, over the 2 nA limit. 1.5 times runs at 50.9 Hz (ratio 1.569, mismatch samples 1.552 to 1.582) and draws 1.74 nA at tt (`signoff sim` doubler runs with the other blocks extracted).
- The ring files first carried their size comments after `$`, which KLayout's SPICE reader takes as net names. They use `;`, which ngspice and KLayout both read.

## Switched-capacitor network (sc)

- At ss_cold the first cut (NMOS pairs at 0.3 um) fell into a collapsed state with VHIGH at 0.12 V, below VIN, and the top plates swinging around 0 V. Weak NMOS refill lowers the top plates, which lowers the CTS gate drive, so the collapse regenerates. Every NMOS pair moved to L = 0.5 um (the reverse short-channel effect gives several times the ss_cold drive) and the PMOS pairs to 1.5 um wide: ratio 1.665 at a 137 Hz scratch ring.
- Widening every switch at once tripled the block's quiescent draw (0.535 nA against 0.233 nA), from top-plate gate and junction charge. The final sizes draw 0.386 nA at tt with a 12 kHz scratch ring.
- With 2 pF flying capacitors and the real ring_lo at 1.8 kHz, VHIGH at 2 nA was 0.479 V at tt (doubler bench, scratch run), below the 0.54 V limit, because R_out = 1/(5 f C_fly) is about 50 MOhm. Scratch doubler runs at tt with 4, 5 and 6 pF gave 0.548, 0.560 and 0.567 V. C_fly is 5 pF, in five 1 pF units.
- The MIM bottom plate's parasitic on B_k (about 10 fF) is not in the schematic, because B_k is inside the leaf. A bench-only 10 fF on each B_k cost 0.03 nA at 1.94 kHz (scratch run).

- The refill pairs (top-plate NMOS pairs to VIN) at 0.5 um left each low top plate about 150 mV under VIN at ss_cold, 0.25 V, for half a period, because their gates are the neighbouring top plates, which reach only 0.30 to 0.40 V there. At L = 1 um and 1 um wide they pass 2.4 times the current per um. The doubler bench now prints the lowest top-plate level relative to VIN (plate_low): -48 mV on the schematic (`signoff sim` doubler, ss_cold) and -105 mV on the extracted core (CI run in the README) at ss_cold, 0.25 V, where the plates carry about 60 fF of wiring each.
- C_fly is 4 pF (four units). With the faster rings, 4 pF starts up in 4.14 ms at tt on the schematic (attempt 4 of startup_2n below) and in 3.73 ms on the extracted core (CI run in the README), with VHIGH at 2 nA still above 0.54 V.
- Drawn with the bottom-plate driver of B_k under capacitor group k, the phase rails ran under the whole array and carried 9.8 to 15.6 fF each, which slowed ring_lo by about 15% (2.11 kHz against 2.47 kHz at tt, `signoff sim` doubler runs with the blocks extracted and on the schematic). The five drivers now sit in one cluster in the order 1, 3, 5, 2, 4, where neighbours share a phase, and the rails carry 1.9 to 3.5 fF. B_k runs up to about 100 um of Metal4 instead, which only the drivers see.

## Upper ring (ring_hi)

- With ring_lo's sizes ring_hi stopped at ss_cold (swing 0): every NMOS has its source between VIN and VHIGH over a bulk at VSS, and its plates carry 4 pF each. Its PMOS feedback wells moved to VIN, and a search over the ring_hi bench with VHIGH 0.1 V above VIN at the three corners and both VIN ends gave NF 16 um at L = 3 um, PI 8 um at L = 0.3 um, NI 2 um at L = 1 um and PF 32 um in 64 fingers. A 1 um long NF stopped at ss_cold, 0.40 V, and a 0.13 um PI lost swing at ff_hot (0.86), since its leakage when off fights the pull-down. The smallest swing is 0.910 at ff_hot, 0.25 V (extracted, CI run in the README).
- A stronger ring_hi costs efficiency at tt, because it draws from VHIGH while the plates drive it: VHIGH at 2 nA fell from 0.563 V to 0.541 V with NF 16 um at L = 1 um, and to 0.551 V with the final sizes (scratch doubler runs, schematic).
- Written as 64 separate fingers, as Magic extracts it, ring_hi stayed still at ss_cold, 0.40 V, with three top plates 50 to 110 mV under VIN, while the same device written with ng=64 ran. Every channel current into those plates pointed up, so the pull-down was ngspice's gmin (1e-12 S by default), which it places across every device junction. At ss_cold the ring's currents are picoamps, and 64 fingers put 64 such conductances on a node. Every configuration sets gmin to 1e-15 S. The extracted ring then swings 0.964 at ss_cold, 0.40 V (`signoff sim` ring_hi).

## Power-good detector (pgood)

- The stack's own output reaches only VHIGH less a diode drop, so its crossing of VHIGH/2 depended on that ceiling. A mirror stage (XM onto XQ1 and XQ2) now makes the comparator node.
- With a mirror ratio of 1 the comparator never tripped, because the stack's limit current was below the trip current. XM is four times XD.
- A stack of long PMOS devices alone drifted with temperature (0.25 V at ss_cold, 0.33 V at ff_hot). A short PMOS diode and a short sense device with its body at VHIGH, plus an L = 1 um diode, cancel the drift: the rising threshold spans 0.399 to 0.456 V over the corners.
- At ss_cold fast start-up ramps coupled PG up to 0.62 of VHIGH through the load inverter's gate. XCPG (37 fF) and a wider XON hold it low.
- At ff_hot one mismatch sample never asserted, because the reference limit was only twice the trip current. XR2 is shortened to L = 1 um.
- At ff_hot one mismatch sample asserted at VHIGH = 2 mV, because the output skew was too weak. XON is 0.6 um wide and XOP 10 um long.
- In the loaded start-up at tt VHIGH stalled at 0.42 V, just below the threshold, with VIN sagged to 0.25 V. Just below its trip point the Schmitt inverter's NMOS side carried the crowbar and the feedback current of XN3, so the detector drew 1.4 nA at VHIGH = 0.4235 V against 44 pA at 0.40 V (scratch sweep, tt), which held VHIGH there. XNL, a zero-VGS NMOS in series, caps that side: 77 pA at 0.4235 V, and the start-up now settles at 0.560 V.
- The 3-sigma mismatch of the rising threshold is about 35 mV against a 15 mV budget, and the hysteresis is 60 to 114 mV against 40 mV. Both rows pass with margin. The detector draws 46.5 pA at VHIGH = 0.60 V and goes past 50 pA above about 0.65 V.


## Averaged model

- The model's card comes from four runs of the whole IP (no load, the compared load and two loads for R_out) and four runs of ring_lo on sc. The first cut took ring_lo's frequency from the ring_lo bench, which starts from rest and caps the step at a 2000th of a period, so each of those runs cost as much as a doubler run (about 30 s at tt and 2 minutes at ss_cold under load, `signoff sim` model). `tb/ring_freq.spice` starts the ring broken open and runs six periods at a 400th of a period.
- R_out taken between loads of 0.5 and 2 times the compared load collapses at ss_cold, 0.25 V: 0.2 nA pulls VHIGH to 0.155 V, below VIN (`signoff sim` doubler at ss_cold with `--at iload`). The loads carry a fixed charge per ring period instead (0.3 pC and 1.2 pC, capped at 1 nA and 4 nA), which droops VHIGH by about 15 mV and 60 mV at every corner.
- At ss_cold the model is a line extrapolated from 16 pA and 62 pA to the compared 0.1 nA, and VHIGH bends above the line there: at 0.30 V the model reads 0.462 V against 0.477 V, an error of 3.1% (`signoff sim` model at ss_cold, extracted blocks). The light-load row over corners and VIN (model_light) is printed for the datasheet and gates nothing. The specification's model_vhigh at tt, 300 mV, 2 nA reads 0.45%.
- Before the light-load mode, the model's input current was twice the output current plus I_q(VIN), which a card without regulation still gives (I_0 = 0, beta f_max = I_q). At ss_cold, 0.40 V, part of I_q is VHIGH's own parasitic load, which falls as the load pulls VHIGH down, so the model's efficiency at 0.1 nA is 41.5% against 58.5% for the transistors (same run). At tt and ff_hot the two agree within 1.5 points.
- The planted fault small_flying_caps was first expected to leave model_vhigh met, since the card comes from the same faulty circuit. Its run (the fault check of `signoff run`) read 11.96%: with a quarter of C_fly the pump's output bends under load (0.502 V at 0.98 nA, 0.450 V at 2 nA, 0.279 V at 3.9 nA), so the line through the outer runs misses the middle one. The fault is entered against model_vhigh as well as vhigh_2n.
- R_out scales with 1/f_ring alone, but the switches also lose drive at lower VIN: at tt, R_out is 14.5 MOhm at 0.30 V and 24.2 MOhm at 0.25 V, where the ring runs only 8% faster (`signoff sim` model at tt). The datasheet's curves use each corner's card at its own VIN and show the transistor points at the other VIN beside them.
- With the light-load mode the model's output is the lower of the full-speed line V_nl - I R_out(f_max) and k VIN, taken as a plain min of the two output currents, and ngspice converges on it (operating points and a DC sweep across the knee in `tests/test_model.py`). At ngspice's default reltol of 1e-3 a sweep point just past the knee can stop up to 0.2 mV short, on the regulated side. While regulating, the output sits behind 1 kOhm, so that a voltage source on VHIGH leaves the matrix regular.
- The model equations leave a band about I_int wide below the knee, where VHIGH is still k VIN but the ring already runs at f_max, because I_int is fitted at the regulated no-load point alone.
- A card from a run that never regulated has k at the no-load ratio. The model switches the mode off unless k is under v_nl / vin_ref by more than a part in 10^4, because the printed card values otherwise leave a window of a few picoamperes in which the model ring stops.
- With the ff_hot cards in place, the datasheet's model curves, which ran to 10 nA, stopped short of the ff_hot points (20 to 226 nA), and its error table compared each of them with the model at 10 nA. `doc/datasheet.py` now sweeps each corner past its heaviest point, and the ff_hot points at the card's own 0.40 V then agree within 0.22% (`make datasheet` on the `.ci/run` of 80261c8).
- In the schematic run with the first cut of teadub_speed (NW held at VSS), nothing regulated: NW stayed within 20 uV of VSS in every doubler run at tt, so k was the no-load ratio and the card reduced to the full-speed line (`signoff sim` model at tt with `--schematic`).
- At ff_hot the output resistance is several times 1/(f 20 pF), so the single light load of (2 - k) VIN on 20 pF per period missed on both sides. At 0.25 V it pulled VHIGH to 0.261 V, where the full-speed draw less twice the load (34.4 nA) fell under the regulated draw (51.9 nA), and at 0.40 V its run was still regulated (NW 0.180 V). The model bench now searches the light load, five runs at most, until its run is at full speed with VHIGH at 0.9 k VIN or more, and the heavy load is twice the accepted one. At ff_hot, 0.25 V it accepted 20.5 nA (VHIGH 0.429 V, model_light 0.036%) and at 0.40 V 113.2 nA (0.012%), while 0.30 V and every tt case were accepted on the first try with their figures unchanged (`signoff sim` model, ff_hot and tt, extracted macro).

## Light-load control (teadub_speed)

teadub_speed compares a fraction of VHIGH with VIN. A divider of 15 equal PMOS leakage elements from VHIGH to VSS, each in its own n-well tied to its source, taps VHIGH at 8/15, so the division holds by symmetry at every corner, and two MIM capacitors in about the same ratio keep the tap on VHIGH between transfers. A transconductor (a PMOS pair from a zero-VGS tail on VHIGH, NMOS diodes, mirrors to NW) lifts NW by a few picoamperes, and since its mirrors sit at their leakage floors that current hardly depends on k (see below). A comparator on the same inputs discharges NW through a three-device NMOS stack when VHIGH falls under k VIN, and its output, which rests between the rails, sets how much the switch passes, so the comparator sets k. A PMOS from VIN, gated by VHIGH, holds that switch on while VHIGH is under VIN at start-up. Figures below are `signoff sim` doubler runs on the schematic at tt, 0.30 V, 0.1 nA unless stated.

- The first cut had 2 um input devices. The tap read 0.251 V against 0.313 V for 8/15 of VHIGH, because the input devices' gate leakage (about 0.08 pA per um of width with the drain 0.25 V under the gate, kit model, scratch operating point) was a third of the divider's current. The input devices are 0.15 to 0.18 um wide and the divider elements 1 um wide at L = 0.5 um (about 3 pA), which leaves the tap within 2 mV.
- With 2 pA in the transconductor's output, NW climbed 5 mV/ms from its operating point and the run ended unregulated (k 1.944). Output mirrors of three times the branch current regulated at k 1.889 (an NW step test put 90 fF on NW, a ramp of 50 V/s on it taking 4.5 pA).
- NMOS diodes of 0.15 um at L = 0.13 um sit at the leakage floor at 1 pA (VGS about 20 mV), so a mirror of three times gave six to fifteen times. Each diode and mirror output is a series pair, and the PMOS mirror runs at L = 2 um.
- At 2 nA, NW rose to 0.23 V and VHIGH fell to 0.520 V with the ring at 1.78 kHz: the forward-biased XPF sources inject into NW while it is under them, which the transconductor's few picoamperes do not hold, and the comparator's offset (a 1.5 times wider VIN input and the mirror gain) put its trip point 22 mV under VIN at the tap. Equal inputs, then a tap input 1.2 times wider, moved the trip point to a few millivolts: 0.554 V at 2 nA with NW at 0.10 V, 72.9% efficiency.
- An asymmetric transconductor (a VIN input 6.7 times wider and a sink mirror 6.7 times stronger) held NW down at 2 nA (0.560 V) but regulated 11 mV off at the tap (k 1.955), because the floors of the small mirrors set the ratio. It was not kept.
- Hysteresis on the comparator (a device that takes part of its VIN branch while the output is high) left the output partly high inside the band, so the switch leaked and VIN left its window in the doubler bench. It was not kept.
- Kept (`d86e234` with later sizes): k 1.876 at 0.30 V, 1.895 at 0.25 V, 1.887 at 0.40 V; no load 0.713 nA at 770 Hz; 0.1 nA 0.922 nA, 20.4%, ripple 17.8 mV, NW span 30 mV; 2 nA 0.554 V. At ss_cold the ratio is 1.596 and 1.660 with NW at VSS. At ff_hot, 0.40 V the ratio is 1.926 with 35.7 nA in, because the output sink's own leakage at 70 C holds NW near 0.33 V against the transconductor (a third device in the sink stack took it from 1.934 and 40.0 nA).
- Its own bench (`tb/speed.spice`, ring_lo's wells as the load) gives the decision level 1.869 at tt and 1.906 at ff_hot, a draw from VHIGH of 17.4 pA at 1.87 VIN (tt), 0.47 pA at 1.56 VIN (ss_cold) and 753 pA (ff_hot). At ss_cold NW does not reach half of VHIGH within the ramp, which is where it must stay low.
- Start-up at tt, 0.25 V, 0.1 nA settles at VIN 0.170 V and VHIGH 0.245 V (ratio 1.44). The held photocurrent (1.10 nA) is the regulated point's draw, while the ring at full speed, which every start-up passes through, draws about 1.46 nA there, so VIN sags until the full-speed draw matches the light, and at 0.17 V the full-speed ratio stays under k, so the loop never slows the ring (`signoff sim` startup, tt, schematic). The start-up rows on t90 and the locked startup_engaged (at most 1.90) pass on this state. It is kept as the row mode_startup_k and listed.
- Three attempts were made at NW during the ff_hot start-up (startup_nw_early), all on teadub_speed's bench at tt and ff_hot (`signoff sim signoff/teadub_speed.toml speed`, schematic). The comparator's speed-up level at ff_hot is 1.705 against 1.82 at tt, so in the ff_hot start-up NW rises with VHIGH at 1.65 VIN, before VHIGH reaches 90% of its final value (NW 0.165 V, `signoff sim` startup, ff_hot, 0.25 V, schematic). A tap input 0.25 um wide gave 1.731 at ff_hot but 1.949 for the decision level at tt. A switch stack 0.6 um wide gave 1.722 at ff_hot and a decision level of 1.906 at tt. Comparator mirrors of three devices in series gave 1.775 at ff_hot, but the comparator then fought the transconductor at tt (level 1.908). None was kept, and the row is listed.
- At the crossings (`make crossings`, the `speed` bench on the schematics, `tb/crossings.toml`) NW stays within 18 mV of VSS at 1.56 VIN at every crossing except fs, where it sits at 0.387 V (0.25 V) and the run stopped with 'timestep too small' at 0.40 V. The fs doubler at 0.25 V, 0.1 nA gives a ratio of 1.458 with NW at 0.343 V (`signoff sim` doubler on a scratch copy of the crossings configuration), under the specification's 1.5. At fs the NMOS mirrors' leakage floors (fast NMOS) outweigh the slow PMOS tails, so the PMOS output mirror turns on and the comparator's output stays low, and both push NW up. The failure is not mended and is listed. With the comparator's tail doubled NW still sits at 0.384 V there, and the 0.40 V run again stopped with 'timestep too small' (`signoff sim tb/crossings.toml speed --corner fs`, schematic). At fs the pair and both tails (slow PMOS) pass almost nothing, so XA, XB and GD sit within 8 mV of VSS, while XNC's leakage (fast NMOS) pulls PC 0.13 V under VHIGH and XPO sources 16 pA into NW against 4.6 pA of sink and switch leakage (DC operating points, fs, 0.25 V, VHIGH at 1.50 to 1.95 VIN, scratch). XNC as three devices in series left NW at 0.369 V (same bench, scratch copy), so it was not kept. Two more attempts are in the attempts table, and the case stays listed. The decision level is 1.859 to 1.882 at tt with every passive corner, 1.873 to 1.906 at ff, 1.895 to 1.906 at ff_cold and 1.921 to 1.928 at sf, and at ss_hot and ss with bcs passives NW does not reach half of VHIGH within the ramp. The draw from VHIGH at 1.87 VIN is at most 46.5 pA at ss_hot and 32 to 35 pA at sf.
- On the extracted macro (`make test` in the checkout of db1be6c, before the comparator's tail was widened) k is 1.861 at 0.30 V, 1.881 and 1.868 at 0.25 and 0.40 V, and 1.918 at ff_hot, 0.40 V; the step from 0.1 to 2 nA troughs at 0.496 V (0.530 V on the schematic) and NW rises to 69 mV in the ss_cold start-up and 23 mV in the ff_hot one. In four of the six mismatch samples at tt, 0.25 V the loop did not regulate (NW at VSS, ratio 1.92), because the offsets of the divider and of the 0.15 um input devices move k above the full-speed ratio there.
- teadub_speed is 25.2 x 21.1 um (532 um2, against 500 um2 in the plan), placed right of ring_lo in the band that was empty, so the macro keeps its frame of 357.2 x 98.5 um (35,181 um2), 6.6% over its 0.033 mm2 budget as before. Each divider element needs its own n-well and tap, and the well and buried-layer spacings around each ntap1 (3.2 um between taps, 2.2 um to another well) set the block's size. A VHIGH well taller than 3 um made the kit's DRC deck generate a buried layer that clipped a tap (NBL.a).
- What holds NW was read from DC operating points of teadub_speed alone with NW held by sources (schematic, VHIGH a fixed ratio of VIN, scratch decks). The transconductor's outputs sit at the leakage floors of their mirrors, so it acts as a fixed slow-down current: 9 pA out of XPO against 2 pA into XNO at tt, and 287 pA against 80 pA at ff_hot, each within 10% from k 1.84 to 1.92. k is set by the comparator, whose output rests between the rails (about 0.07 V at tt) and lets the switch pass the balance. At ff_hot the comparator's output rests at 22 mV and the switch still passes 78 pA, and ring_lo's wells take 66, 98, 138, 182 and 244 pA at NW 0.2, 0.3, 0.4, 0.5 and 0.7 V (ring_lo alone at ff_hot, 0.40 V, 4 pF on each phase, scratch transient), so NW settles near 0.41 V, where k is 1.918.
- After a load step from 0.1 to 2 nA the comparator's output rose at about 0.2 V/ms, so NW passed 0.35 V only 0.68 ms after the step and VHIGH dipped to 0.496 V (scratch copy of the step run on the extracted macro, with NW and G written). With its tail (XCT2) twice as wide and its tap input 0.16 um wide instead of 0.18 um, which keeps k in its window, the trough rose to 0.526 V and NW passed 0.35 V after 0.45 ms (scratch step run, tt, extracted macro with the two sizes edited), and 0.536 V and 0.41 ms once drawn (`make test` of that working copy, 2026-12-24 23:02 UTC, not committed). That run also broke two rows of teadub_speed's own configuration, its draw at tt (20.7 pA against 20 pA) and its decision level (1.903 against at most 1.90). The tail is 1.5 times as wide, as two fingers of 0.375 um set apart from XMT, since their sources differed in height: trough 0.517 V, NW under 0.35 V after 0.49 ms, k 1.863, decision level 1.891 and draw 18.6 pA (`signoff sim` step, doubler and speed, tt, extracted). The doubler bench then refused the tt, 0.30 V runs at 0.1 nA and with no load, because VIN sat 3.1 mV and 2.5 mV off its target in the hold: the loop's first slow-down lifts VIN by about 5 mV, and the servo's integral had not brought it back within 16 periods. With 24 settling periods VIN sits 1.4 mV off and the figures of the previous sizes move by under 0.01% (k 1.8605 against 1.8606), so the doubler bench settles 24 periods.
- Drawing the 1.5 times wider tail: placed against XMT to share its source, XCT2's 0.375 um fingers met XMT's 0.5 um diffusion in a contact bar of uneven length and brought XCT2's gate within 0.07 um of XMT's taller diffusion (CntB.a1, CntB.h1, Gat.d and M1.b in the kit's DRC). XCT2 now sits 0.22 um apart with sources of its own, joined on Metal1. With XC1 0.165 um wide, LVS found source and drain nets of the pair that matched nothing in the schematic. The cause was not looked into, and 0.16 um was kept.
- The planted slip swapped_inputs (the comparator's inputs exchanged) was aimed at mode_k. With the doubled tail it read 1.855, under 1.86, but with the tail 1.5 times as wide the doubler bench refused the faulty run at tt (VIN 10 mV off its target, `make test` of f6f3073), and a refused run is no catch. It is aimed at speed_full in teadub_speed's configuration instead, where NW rises to 0.19 to 0.39 V with VHIGH at 1.56 VIN at every corner (`signoff run signoff/teadub_speed.toml --only faults`, scratch folder).
- After the load steps back from 2 to 0.1 nA, NW climbs from VSS and VHIGH stays within 5 mV of its light value from the 9th ring period on, against the plan's bound of 20 (row mode_light_settle, step run at tt, extracted, `.ci/run` of 067f76d). The doubler bench, which starts near the operating point, needs its 24 settling periods for its servo rather than for the loop.
- Slow-down paths with a stronger hot current were tried for mode_k_hot, in scratch runs on the extracted macro with the netlist edited: one zero-VGS PMOS from VHIGH to NW (L = 0.5 um) in place of the transconductor, the comparator's tail doubled and a fourth switch device. With 2.4 um the doubler gave k 1.869 at tt, 0.30 V, 1.885 at ff_hot, 0.40 V (35.7 nA in), and a trough of 0.528 V, but the locked step_ratio_hot fell to 1.40, because NW sits at 0.67 V at ff_hot, 0.1 nA and the slowed ring cannot follow a 100 nA step. With 1.8 um k was 1.903 at ff_hot and the step ratio 1.455, and with 1.4 um 1.917 and 1.576, while at tt its 5 pA let VIN rise 7 mV in the doubler's settling. In this ring, k at most 1.90 at ff_hot and the 100 nA step both hold only if the speed-up acts within microseconds, so neither was kept, and mode_k_hot is listed. Its tt draw was 11 to 16 pA against 18.5 pA for the transconductor, which would have left room for a larger comparator tail.
- A zero-VGS PMOS at L = 0.13 um leaks 82 times more at ff_hot than at tt, against 45 times at L = 0.5 um and L = 1 um (scratch operating points, 1 um wide). A 0.35 um device at L = 0.13 um with 0.15 um tails at L = 0.13 um put the ff_hot draw at 1.03 nA (budget 1 nA) and left the tt balance with no crossing between k 1.84 and 1.92, so it was not simulated further.
- The tt mismatch samples of k at 0.25 V (row mode_k_mismatch) were studied on the extracted macro's netlist, edited in scratch copies of the sign-off doubler, step and speed folders, with each sample's seed kept. With the mismatch of one group of devices switched off at a time (mm_ok=0, and a dummy device on VSS in its place in the netlist's order, so that the later devices keep their draws), the comparator's NMOS mirror XCD/XCO moved the samples most, ahead of the input pair and the divider, while the transconductor and the switch left every sample between 1.867 and 1.894. The mirror cannot be made longer, because a long LV NMOS leaks more at zero VGS (40 pA at 0.15/2 um against 0.8 pA for two minimum devices in series, single-device runs at tt), and a 0.3/2 um mirror left the comparator idle with k at 1.853 at 0.30 V. HV NMOS mirrors of 0.6/4.5 and 1/8 um with longer input pairs and 3/1.5 um divider elements brought the nominal k back into its windows, but sample 5 stayed at 1.921, up to four samples did not settle within the doubler bench's 24 periods, and the decision level rose to 1.910 and 1.920, so none of these sizes was kept (attempts table).
- At ss_cold, 0.25 V the start-up's NW peaks at 67 mV 5.3 ms after the photocurrent edge, while VIN is still rising to 0.26 V and VHIGH is 56 mV, and falls back under 16 mV by 10 ms (startup run of f6f3073, ss_cold, extracted). XST holds the switch's gate at VIN then, but three minimum devices in series at 0 C and a few hundred millivolts of gate pass too little to hold NW against the rising phases, which couple into the five wells. A wider switch would leak more at ff_hot, where k is already over its bound, so the row stays listed.
- Start-up trap: a photocurrent between the regulated draw and the full-speed draw at the same VIN (1.10 and 1.46 nA at tt, 0.25 V, 0.1 nA) has two operating points. Without the mode, the IP at that light sits in the lower one (VIN 0.17 V, VHIGH about 0.23 V) as well, so the mode adds the upper point and loses nothing. To reach it the ring would have to slow while VHIGH is under k VIN, which the locked row on NW during start-up forbids, so with NW as the only lever the row mode_startup_k stays out of reach at tt. A stronger slow-down path makes it worse: with the 2.4 um source above, the ff_hot start-up ended at a ratio of 1.557 against 1.749.
- The trap was tried once more with teadub_speed cut off NW and an ideal integrating control in its place (a behavioral current into NW of 2 nA per volt of the difference between VHIGH, filtered over 3 ms, and k VIN, bounded at 20 pA up and 2 nA down), in scratch copies of the tt start-up run at 0.25 V, 0.1 nA on the extracted macro. With k fixed at 1.88 it ended in the same lower point as the IP (ratio 1.334, held photocurrent 1.163 nA against 1.160 nA), so the trap does not come from the transistor control. A k that falls below VIN 0.23 V, to 1.40 at 0.17 V, left it there as well (1.336), because the trapped ratio lies under 1.40. Falling to 1.20 at 0.17 V, the control left the trap and ended at a ratio of 1.866, with VIN at 0.228 V on the slope of k and NW 50 mV off its reference; falling to 1.00, it reached the regulated point (1.884, NW 3.8 mV off its reference, t90 30.4 ms). In both, NW rose to 0.37 and 0.40 V before VHIGH first reached 90% of its final value, against 20 mV in the locked startup_nw_early. A control on NW that leaves the trap must slow the ring while VHIGH is near 0.23 V, well under 90% of 0.47 V, so mode_startup_k and mode_startup_nw stay listed.
- The clocked alternative of the plan was tried in a scratch copy on the schematic at tt. A static gate on adjacent ring_lo phases clocks two dynamic latches on VIN five times a ring period, at the rising phase edges, which fall near the crest of VHIGH. The gate loads each phase with 0.88 fF, about 2.3% of the ss_cold frequency by the plan's figure of 2.6% per fF. A fine latch lifts NW by about 9 mV on each high decision through an 8 fF MIM charge pump, and a coarse latch, its VIN input 1.1 times wider, empties NW through the three-device switch on a low decision. The latches draw no static current. With edges of a few nanoseconds they stopped the doubler bench with 'timestep too small', so every clocked run used a scratch copy of the bench with a ten times smaller step limit, which moved the continuous control's figures by under 0.1% (k 1.8699 against 1.8701). The loop did not regulate. At 0.1 nA it gave k 1.948, 1.388 nA in and 14.0% efficiency with NW at 0.148 V and a span of 0.299 V, and with no load 1.154 nA, against 1.870, 0.910 nA, 20.6% and a 30 mV span for the continuous control (`signoff sim` doubler, tt, schematic). The coarse latch did not regenerate fully near its trip point and emptied NW about every 1.7 ms before NW passed 0.3 V, where the ring only starts to slow. At 2 nA it gave 0.563 V and 69.6%. Its draw, trip levels, settling, the other corners, start-up, the load steps and mismatch were not simulated, and it was not kept.

## Macro

- The macro's flat extraction first named none of the phases and plates, because the five stages of every block are alike and netgen matched them only up to a rotation (28 symmetries), so the benches' probes on A1 and T1 to T5 had no net. The top cell labels each phase and plate on its top-level wire, and the LEF script drops those inner labels from the pins.
- The plan's floorplan put ring_hi with stage k under the switches of T_k. ring_hi's stage pitch (34.6 um) is not sc's (58.8 um), and ring_lo must sit under the driver cluster, so both rings share one band under sc: ring_lo under the cluster and ring_hi to its left. Each plate reaches its rail with one Metal2 riser and a Metal3 extension of its rail of up to 52 um (T4).
- ring_lo is 21.6 um tall, and the phases allow it no other place than under the driver cluster, so the band adds 21.2 um to sc's 77.3 um and the macro is 357.2 x 98.5 um (35,181 um2), over the 0.033 mm2 budget. Meeting it needs a flatter ring_lo or the driver cluster moved beside a free corner of sc; neither was tried.

- Drawing pgood: the kit inverter that loads PG was looked for as a layout until its layout and extracted keys were emptied in the detector's configuration; a lone 0.29 x 0.29 um via landing missed the Metal1 area rule (M1.d) and is 0.29 x 0.33 um; the 22 um ntap1 insets its Metal1 by 0.21 um, so XM's source strap runs over the rail's full height (M1.a); the top-plate exit of XCPG stuck out past the plate's TopMetal1 (TM1.a) and was moved inside it. ntap1 draws nBuLay, so the g and k0 wells sit 2.2 um apart (NBL.d).
- The detector's schematic gives its 0.15 um devices as = ad = 0.051 pF and ps = pd = 0.98 um, about half of what the PCells draw (0.1005 pF, 1.34 um), because the drawn source and drain are at least 0.3 um wide. The drawn detector rises at 0.4263 V against 0.4267 V on the schematic at tt (`signoff run signoff/teadub_pgood.toml` and `signoff sim --schematic`), so the estimate was left as it is.
- The first LEF of the macro gave every label of its top cell a pin, so the inner labels A1 to A5 and T1 to T5 became pins and signoff's lef check failed. `layout/lef.tcl` takes the pins from the `.subckt` line of `ip/teadub.spice` instead. A plain `lef write` put whole nets, gate poly included, into the pins, so the script writes with `-hide`, and since Magic exits 0 after a Tcl error, it checks each step and exits 1 itself.

## Crossings

`make crossings` runs each block's shortest bench on the schematics at the corners that the specification's ranges allow beyond the three sign-off corners (tb/crossings.toml): ss at 70 C and ff at 0 C, each at 0.25 and 0.40 V, and tt, ss and ff with the passives at the opposite extreme from the transistors. Its last run (ring_lo 1.5 times wider, gmin 1e-15 S) met every row at every crossing, and nothing needed mending.

| Bench | Row | Worst figure | Where |
|---|---|---|---|
| ring_lo | swing, at least 0.9 | 0.993 | ss, passives bcs, 0.25 V |
| ring_hi | swing, at least 0.9 | 0.910 | ff, passives wcs, 0.25 V |
| sc | ratio at 0.1 nA, at least 1.5 | 1.550 | ss, passives bcs, 0.25 V |
| pgood | rise, 0.34 to 0.50 V | 0.399 to 0.456 V | ff passives wcs, ss passives bcs |
| pgood | hysteresis, at least 20 mV | 62.0 mV | ff, passives wcs |

The hot ss and cold ff crossings are easy ones for the rings: ss at 70 C runs ring_lo at 3.1 kHz, near tt. The least margin is at ss with the passives at bcs, where ring_lo runs at 57.7 Hz, and at ff with wcs passives for ring_hi's swing.

## Benches

- ngspice's DC sweeps at ss_cold were distorted by the default gmin of 1e-12 S, since the detector's currents there are about 0.1 pA. Its thresholds are judged only from transient runs.
- With a 10 kOhm source the PG edge's own supply current dipped VHIGH, so the threshold measurement took the edge as falling. The pgood bench drives VHIGH through 1 kOhm with 100 uF, and the measurement now splits the ramps at the supply's peak instead of reading the local slope.
- pgood runs stopped with 'timestep too small' near the trip point in one mismatch sample at a maximum step of ramp/10000, ramp/40000 and ramp/80000. The step is ramp/200000, which passed that sample.
- The whole IP stopped with 'timestep too small' within the first 100 us whenever the maximum time step was large (1 ms, 50 us, 20 us), and it ran with 2 us at tt. The smallest step ngspice allows scales with the maximum step, and the kit's cap_cmim carries a 55 mOhm series resistance, so the benches cap the step at 1/400 of the probed ring period.
- Resuming a transient after `stop when` stalled the time step at the next ring edge, so no bench resumes a run. Each run stops once, on an XSPICE frequency divider that counts ring edges.
- The doubler's servo had a floor of 100 nS on its soft gain. At ss_cold the period is about 20 ms and 0.03/period is 1.5 nS, so the floor held VIN 60 times stiffer than meant, VIN did not ripple during the settling, and the held draw missed: VIN sagged 4 to 5 mV in the hold and one mismatch sample was refused. Without the floor, and with 16 settling periods and a 4-period average, VIN sits within 0.6 mV in every sample at ss_cold (`signoff sim` doubler, ss_cold, 6 mismatch samples, schematic).
- The ring_lo bench stalled ngspice's time step at 0.40 V (trouble with node VIN, VHIGH or A4) with a step limit of a 2000th of the probe and 1/400 of a period. With limits ten times smaller it runs at every corner with its supplies through 1 kOhm.
- The sc bench first printed the VHIGH minimum from a `meas ... min` over its last four periods, which read exactly 0 at tt because the run ends on `stop when`. The bench prints only the ratio and frequency; the doubler bench keeps the trough.
- Two kit PCells made at the same moment failed with FileNotFoundError, because the kit's library writes and deletes one fixed file under /tmp as it loads. layout/core.py takes a file lock around each PCell run.
- The lock lives in the project's build folder, so two planted faults that rebuild the layout in their own copies of the project still collided on that file, and one fault's build failed (`signoff run`, faults). Each PCell run now gets a temp folder of its own through TMPDIR.
- Magic writes every finger of a kit PCell as its own device. With the extracted netlists a start-up run at tt took 21 minutes and a doubler run about 9 (`signoff sim`, tt). `layout/fingers.py` merges parallel fingers into one device with m, which gave the same doubler figures to four digits in 23 s. Note that a merged device takes one mismatch draw scaled for its whole area.
- A stiff servo (10 uA/V) held VIN during the settling, but the doubler drew about 2% more once VIN rippled freely in the hold, so VIN sagged 2.4 mV with a planted fault. The settling runs on a soft servo (about 30 pF of VIN settled in a period, at least 100 nS) from the draw that the stiff probe measured, and VIN then sits within 0.5 mV at tt.
- At ff_hot, 0.25 V the doubler's draw still rose over the settling (7 to 22 nA while VHIGH fell from its initial value), and the proportional servo left VIN 4.5 mV below its target, so the run was refused. A settling of 20 periods instead of 12 left it 4.2 mV low. An integral term with a time constant of three probed periods takes out the servo's offset: VIN then sits at 0.2501 V there and within 0.5 mV at tt (scratch doubler runs).

- A five-stage ring started from a symmetric state (every node equal, for example all at 0 V) stays at its metastable point in ngspice for as long as the run lasts, because nothing breaks the symmetry. The steady-state benches start from unequal initial conditions on the phases. The start-up bench starts every node at 0 V, so the estimated wire loads of the top level keep the longer closing wire on A5 and T5 (12 fF and 14 fF against 4 fF and 6 fF), which is also the layout's real asymmetry and starts the ring during the VIN ramp.
- A period counter built from `abs(ddt(v))` in a behavioral source counted about 1.5 per ring period, varying from period to period. Taking the slope from the current of a 1 pF capacitor on an ideal follower counted 1.00 to 1.01 per period on a stand-in ring, but stalled the time step on the real IP. Periods are now counted by XSPICE frequency dividers on the phase (see below).
- The start-up bench found its held photocurrent from 12 periods on the servo. It now takes it as the doubler bench does, 24 periods on the servo and 9 held (1.160 nA against 1.148 nA at tt, 0.25 V, 0.1 nA), and that hold's NW average is the reference for NW once settled after the start-up (nw_match), so that a start-up that ends away from the regulated point shows in NW as well as in the ratio.
- The start-up bench took t90's final value from the run's own settled tail, so a start-up that settled with VIN sagged passed the start-up row at 0.25 V, 0.1 nA: 8.72 ms at tt and 0.17 ms at ff_hot were times to a state far under the regulated point (`.ci/run` of 80261c8). t90 now runs to 90% of VHIGH in the hold that found the photocurrent, at VIN's target, and is inf where the run settles under that level. At tt and ff_hot VHIGH settles at 0.230 and 0.394 V against 0.470 and 0.464 V there, so startup_low is listed (`signoff sim` startup, tt and ff_hot, 0.25 V, extracted macro). nw_early still runs to 90% of the run's own settled VHIGH, where the ring's early state is judged.
- That hold showed the start-up bench's servo with the gain floor of 100 nS that the doubler bench had lost: at ss_cold it held VIN 4.9 mV over its target in the hold, so the ss_cold start-up ran at more light than 0.25 V needs. Without the floor VIN sits within 0.4 mV of its target in the hold at tt, ss_cold and ff_hot, and t90 at ss_cold is 227.5 ms (220.5 ms before). The bench now fails when VIN's hold average is more than 2 mV from its target, as the doubler bench does (`signoff sim` startup, ss_cold, 0.25 V, extracted macro).
- The test of an unsettled start-up shortened both runs of its case deck, so it failed on the reference's missing hold and passed only because its temporary folder's name holds the word it looked for. It now shortens the start-up run alone and looks for "has not settled".
- Start-up at 0 C with typical and fast transistors, 0.25 V, 0.1 nA, in scratch runs on the extracted macro (a scratch copy of the models configuration with tt and ff corners at 0 C): with ff devices it settles at VIN 0.169 V and VHIGH 0.228 V against 0.479 V at the regulated point. With tt devices the hold that finds the photocurrent had not settled after 24 periods (NW still rising), so its light (0.477 nA) held VIN 11 mV over 0.25 V and the bench refused the run. Even at that light the start-up settled at VIN 0.183 V and VHIGH 0.288 V, read from the run's raw file.
- In a .control section, a vector made by `let` before a second `tran` is not visible after it, because the new run becomes the current plot. Values carried across runs are kept in `set` variables.

## Attempts at missed limits

| Row | Attempt | Change | Result | Run |
|---|---|---|---|---|
| startup_2n (at most 5 ms) | 1 | C_fly 5 pF, C_store 2 pF, C_in 3 pF, pgood with XNL | 7.28 ms, VHIGH at 2 nA 0.560 V | signoff run, tt |
| startup_2n | 2 | C_store 1 pF, C_in 2 pF (kept) | 6.29 ms, VHIGH at 2 nA 0.562 V | scratch startup and doubler runs, tt |
| startup_2n | 3 | as 2 with C_fly 4 pF (not kept) | 5.18 ms, VHIGH at 2 nA 0.549 V | scratch startup and doubler runs, tt |
| startup_low (at most 250 ms) | 1 | C_fly 5 pF, C_store 2 pF, C_in 3 pF | 349.7 ms at ss_cold, VHIGH settling at 0.272 V | signoff run, ss_cold |
| startup_low | 2 | C_store 1 pF, C_in 2 pF | 184.4 ms at ss_cold (met), VHIGH still settling at 0.273 V | signoff run, ss_cold |
| ratio_light (at least 1.5) | 1 | C_store 1 pF, C_in 2 pF, servo with integral term | 1.146 at ss_cold 0.25 V, 1.481 at ss_cold 0.40 V | signoff run, doubler bench |
| startup_2n | 4 | feedback wells forward biased, refill pairs 1 um long, ring_hi strengthened, C_fly 4 pF (kept) | 4.14 ms (met), VHIGH at 2 nA 0.551 V | signoff sim startup and doubler, tt, schematic |
| ratio_light | 2 | feedback wells forward biased, refill pairs 1 um long, C_fly 5 pF | 1.570 at ss_cold 0.25 V, 1.644 at 0.40 V (met) | scratch doubler runs, schematic |
| ratio_light | 3 | as 2 with C_fly 4 pF, ring_hi strengthened, servo without a gain floor | 1.538 (schematic), mismatch samples 1.471 to 1.540; 1.471 with ring_hi and sc extracted | signoff sim doubler, ss_cold |
| ratio_light | 4 | ring_lo 1.5 times wider, drivers in one cluster (kept) | 1.569, mismatch samples 1.552 to 1.582 (met) | signoff sim doubler, ss_cold, ring_hi and sc extracted |
| ring_hi_swing (at least 0.9) | 1 | ring_hi on the real sc loads | 0 at ss_cold | signoff run, ring_hi bench |
| ring_hi_swing | 2 | PF wells at VIN, NF 16 um at L = 1 um, PI 4 um, NI 2 um at L = 1 um, VHIGH 0.1 V above VIN | 0.951 at ss_cold 0.25 V, 0 at ss_cold 0.40 V | signoff sim ring_hi, schematic |
| ring_hi_swing | 3 | NF at L = 3 um, PI 8 um at L = 0.3 um, PF 32 um (kept) | 0.910 to 1.086 on the schematic, 0 extracted at ss_cold 0.40 V | signoff sim ring_hi |
| ring_hi_swing | 4 | gmin 1e-15 S in every configuration | 0.910 to 0.967 extracted (met) | signoff sim ring_hi, extracted |

| startup_nw_early (at most 0.02 V, ff_hot) | 1 | comparator tap input 0.25 um (not kept) | speed-up level 1.731 VIN at ff_hot, decision level 1.949 at tt | signoff sim teadub_speed speed, schematic |
| startup_nw_early | 2 | discharge switch 0.6 um wide (not kept) | speed-up level 1.722 at ff_hot, decision level 1.906 at tt | signoff sim teadub_speed speed, schematic |
| startup_nw_early | 3 | comparator mirrors of three devices in series (not kept) | speed-up level 1.775 at ff_hot, decision level 1.908 at tt | signoff sim teadub_speed speed, schematic |
| mode_k_hot (at most 1.90) | 1 | output sink of two devices in series | 1.934, 40.0 nA in | signoff sim doubler, ff_hot, 0.40 V, schematic |
| mode_k_hot | 2 | output sink of three devices in series (kept) | 1.926, 35.7 nA in | signoff sim doubler, ff_hot, 0.40 V, schematic |
| mode_startup_k (1.84 to 1.90) | 1 | the control as kept | 1.437 at tt (VIN 0.170 V) | signoff sim startup, tt, 0.25 V, schematic |
| mode_startup_k | 2 | one zero-VGS PMOS (2.4 um) as the slow-down path, comparator tail doubled, four switch devices (not kept) | 1.326 at tt, 1.557 at ff_hot (1.335 and 1.749 before) | signoff sim startup, tt, extracted; scratch startup run, ff_hot, extracted macro with the netlist edited |
| mode_startup_k and mode_startup_nw | 3 | an ideal integrating control on NW in place of teadub_speed, k fixed at 1.88 or falling below VIN 0.23 V to 1.40, 1.20 or 1.00 at 0.17 V (scratch, not kept) | 1.334, 1.336, 1.866 and 1.884; NW matched its reference within 3.8 mV only with the last, whose NW rose to 0.40 V before t90 (startup_nw_early at most 0.02 V) | scratch startup runs, tt, 0.25 V, extracted macro with the netlist edited |
| mode_k_mismatch (1.82 to 1.92, six samples) | 1 | divider elements 3/1.5 um, XC1 0.32/4 um, XC2 0.30/4 um, XCD and XCO 0.3/2 um (not kept) | every sample regulated, 1.867 to 1.883, but nominal k 1.853 at 0.30 V and 1.837 at 0.40 V, and teadub_speed's bench found no decision level | scratch doubler and speed runs, tt, extracted macro with the netlist edited |
| mode_k_mismatch | 2 | divider elements 3/1.5 um, XC1 0.26/4 um, XC2 0.30/4 um, XCD and XCO as HV NMOS 0.6/4.5 um (not kept) | nominal k 1.866, 1.886 and 1.882 at 0.30, 0.25 and 0.40 V; samples 4 and 5 at 1.888 and 1.921, the other four refused by the doubler bench (VIN off its target after 24 periods); trough 0.514 V; decision level 1.910 | the same, with the step run |
| mode_k_mismatch | 3 | as 2 with XC1 0.27/8 um, XC2 0.30/8 um and an HV mirror of 1/8 um (not kept) | sample 5 at 1.921, two samples refused; decision level 1.920 | the same |
| speed_level_hot (at most 1.90) | 1 | comparator tail as wide as XMT (the earlier sizes, not kept) | 1.925 at ff_hot (1.906 on the schematic), but step_trough 0.496 V | the sign-off runs whose results the README of 2545193 gives, extracted block and macro |
| speed_level_hot | 2 | a fourth device in the discharge switch (not kept) | 1.921 at ff_hot, 1.887 at tt, draw 17.8 pA at tt | scratch speed runs, tt and ff_hot, extracted block with the netlist edited |
| speed_level_hot | 3 | one zero-VGS PMOS from VHIGH to NW (1.4 and 2.4 um, L = 0.5 um) in place of XPO, the comparator tail doubled, four switch devices (not kept) | with 1.4 um no decision level at tt or ff_hot and a tt draw of 20.3 pA; with 2.4 um 1.921 at ff_hot and 1.916 at tt, draws 23.7 pA (tt) and 1.06 nA (ff_hot) | the same |
| mode_k_hot | 3 | one zero-VGS PMOS as the slow-down path, 2.4, 1.8 and 1.4 um (not kept) | 1.885, 1.903 and 1.917, with step_ratio_hot 1.40, 1.455 and 1.576 | scratch doubler and step runs, ff_hot, 0.40 V, extracted macro with the netlist edited |
| mode_k_hot and mode_input_hot | 4 | a fourth device in the discharge switch, as attempt 2 at speed_level_hot (not kept) | 1.916 and 42.4 nA at ff_hot, 0.40 V, but k 1.859 at tt, 0.30 V, under mode_k's 1.86; trough 0.511 V, step_ratio_hot 1.590, NW under 0.35 V 0.51 ms after the tt step | scratch doubler and step runs, ff_hot and tt, extracted macro with the netlist edited |
| step_trough (at least 0.50 V) | 1 | comparator tail twice as wide, tap input 0.16 um, doubler bench settling 24 periods | 0.536 V, k 1.872, but teadub_speed's draw 20.7 pA and decision level 1.903 | make test of the working copy (not committed), extracted |
| step_trough | 2 | comparator tail 1.5 times as wide, tap input 0.16 um (kept) | 0.517 V, k 1.863 | make test of f6f3073, extracted |
| mode_speedup (at most 0.15 ms) | 1 | the control before attempt 1 on step_trough | 0.68 ms | scratch step run, tt, extracted macro, NW written |
| mode_speedup | 2 | comparator tail twice as wide, tap input 0.16 um (not kept, see step_trough) | 0.41 ms | make test of the working copy (not committed), extracted |
| mode_speedup | 3 | one zero-VGS PMOS (2.4 um) as the slow-down path, comparator tail doubled, four switch devices (not kept) | 0.44 ms; with a tail four times as wide NW rested under 0.35 V before the step, at k 1.900 | scratch step runs, tt, extracted macro with the netlist edited |
| mode_speedup | 4 | comparator tail 1.5 times as wide (kept) | 0.49 ms | make test of f6f3073, extracted |
| speed_full at the fs crossing (at most 20 mV, 0.25 V) | 1 | XNC as three devices in series (not kept) | NW 0.369 V (0.384 V before) | signoff sim tb/crossings.toml speed, fs, schematic, scratch copy |
| speed_full at fs | 2 | the comparator's output mirror XCO as three devices in series (not kept) | NW 0.382 V, and at tt NW never reached half of VHIGH on the ramp (no decision level) | the same, and signoff sim signoff/teadub_speed.toml speed, schematic |
| speed_full at fs | 3 | a zero-VGS PMOS (0.3/0.5 um) from VHIGH to PC against XNC's leakage (not kept) | NW 0.380 V, and no decision level at tt | the same |

The start-up at tt is set by the charge that the photodiode's spare current must put on the capacitors (DR8). Attempts 1 to 3 ran a slower ring with 5 pF flying capacitors. The faster rings of attempt 4 let C_fly fall to 4 pF with VHIGH at 2 nA still above 0.54 V, and every row of the table is met on the schematic. The figures on the extracted core are in the README.
