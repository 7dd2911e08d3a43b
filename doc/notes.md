# Design notes

Design failures met while building Teadub, each with its cause and fix, and every attempt at a missed limit. Figures name the run that made them. Scratch runs are plain ngspice runs of the named block with the kit's corner libraries; they are not kept in the repository.

## Lower ring (ring_lo)

- Ring stuck with every node near VIN. A 4 um short PMOS input device leaked about 78 pA at zero VSG and beat the body-biased pull-down. The input devices were kept to about an eighth of their feedback partner's zero-VGS current.
- Falling outputs stalled at 0.12 to 0.2 V. The short NMOS input device (threshold about 0.5 V) could not pull the middle node down, so the PMOS feedback device sat at negative VSG. The NMOS input device moved to L = 0.3 um.
- A first cut with 0.15 um input devices ran at 176 Hz (tt, 15 fF a node). The switching current is close to the geometric mean of the input and feedback zero-VGS currents, so tiny input devices starve it. The input devices were widened within the one-eighth rule.
- The first sized ring ran at 628 Hz at tt, 11.9 Hz at ss_cold and 21 kHz at ff_hot (0.40 V), with 15 fF on each node and 68 pA from VIN at tt, against the plan's 10 to 20 kHz at tt and 140 Hz at ss_cold. In a DLS stage both feedback devices switch at zero VGS or below, with their sources following the output while their bulks stay at the rails, so a transition runs on about 50 pA for 15 to 20 fF. Widening any single device moved the frequency by under 5%. The ring also slows as VIN rises (period 1.27 ms at 0.25 V, 1.59 ms at 0.30 V, 2.42 ms at 0.40 V at tt), because the off devices sit deeper in cut-off. Tying each feedback device's bulk to its source gave 1.02 kHz (PMOS only) and 1.18 kHz (both), scratch runs of the same ring at tt.

## Benches

- A five-stage ring started from a symmetric state (every node equal, for example all at 0 V) stays at its metastable point in ngspice for as long as the run lasts, because nothing breaks the symmetry. The steady-state benches start from unequal initial conditions on the phases. The start-up bench starts every node at 0 V, so the estimated wire loads of the top level keep the longer closing wire on A5 and T5 (12 fF and 14 fF against 4 fF and 6 fF), which is also the layout's real asymmetry and starts the ring during the VIN ramp.
- A period counter built from `abs(ddt(v))` in a behavioral source counted about 1.5 per ring period, varying from period to period. The counter now takes the slope from the current of a 1 pF capacitor driven by an ideal follower of the phase, which counts 1.00 to 1.01 per period.
- In a .control section, a vector made by `let` before a second `tran` is not visible after it, because the new run becomes the current plot. Values carried across runs are kept in `set` variables.
