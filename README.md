# Teadub

Teadub is a self-oscillating voltage doubler for IHP SG13G2. It takes 0.25 to 0.40 V from an on-chip photodiode at VIN and returns nearly twice that at VHIGH, for the always-on retention domain of a batteryless microcontroller. Two five-stage rings of dynamic leakage-suppression (DLS) inverters clock a five-phase switched-capacitor doubler, and a power-good detector reports when VHIGH is usable. The IP has no bias current and no digital logic. Every block is a hand-written SPICE subcircuit on the kit's sg13_lv MOS and cap_cmim devices, and all five blocks, with the light-load control teadub_speed, are drawn and assembled into one macro, cell `teadub`, with its pins on Metal3 at the edges, a LEF abstract and a Verilog blackbox. An averaged Verilog-A model (`model/teadub.va`) stands in for the doubler where you don't want to run transistors, and the datasheet ([doc/datasheet.md](doc/datasheet.md)) gives every row at every corner, the model's curves against load, start-up and the power-good thresholds.

## Block diagram

```
 photodiode        VIN                                                   VHIGH
 (bench)   ──┬──────┬───────────────────────┬────────────────────────────┬────► retention domain
             │ ┌────┴──────┐  A1..A5   ┌───┴────────────────────────┐   │
             │ │ ring_lo   ├─────────► │ sc                         │ ┌─┴───────┐
             │ │ 5 DLS     │  (gates)  │ bottom-plate drivers B1..B5│ │ pgood   ├──► PG
             │ │ VSS..VIN  │           │ 5 x C_fly (B_k to T_k)     │ └─────────┘
             │ └────▲──────┘           │ top CTS pairs, C_store,    │   │
             │      │ NW (feedback     │ C_in, precharge            │   │
             │      │ n-wells)         └───┬──────────────▲─────────┘   │
             │ ┌────┴──────┐        T1..T5 │              │ T1..T5      │
             ├─┤ speed     │◄──────────────┼──────────────┼─────────────┤
             │ │ VHIGH vs  │           ┌───▼──────────────┴─────────┐   │
             │ │ k VIN     │           │ ring_hi  5 DLS, VIN..VHIGH │   │
             │ └───────────┘           └────────────────────────────┘   │
             └──────────────────────────────────────────────────────────┘
```

ring_lo makes five phases between VSS and VIN and drives only gates. Each bottom plate B_k of sc has its own driver, a series PMOS pair to VIN and a series NMOS pair to VSS gated by the neighbouring phases, so the plate charge never flows through a DLS stage. The top plates T_k are also the nodes of ring_hi, which runs between VIN and VHIGH, and each carries a CTS pair to VIN and one to VHIGH gated by the neighbouring top plates. The DLS feedback strength is set by channel length alone: SG13G2 has one threshold per voltage class, and its reverse short-channel effect makes a long NMOS pass more current at zero gate drive. Each PMOS feedback device of ring_hi sits in an n-well tied to VIN, and the forward body bias speeds the ring. In ring_lo those wells form the net NW, which the light-load control (teadub_speed) drives. At heavy load, at start-up and at ss_cold NW sits at VSS and ring_lo runs at full speed. When the load is light, VHIGH rises above k VIN (k about 1.87), and teadub_speed raises NW toward VHIGH, which slows ring_lo and with it every switching loss of sc and ring_hi. teadub_speed compares 8/15 of VHIGH, from a divider of 15 equal leakage elements, with VIN. A transconductor lifts NW by a few picoamperes, nearly the same at any k because its mirrors sit at their leakage floors, and a comparator on the same inputs sets k: its output rests between the rails, so the switch it drives passes the balance of that current, and after a load step it discharges NW through the switch in about half a millisecond. The mode needs no pin and no bias.

## Results

Every figure below comes from the `.ci/run` of c3991fe on a clean clone (its `make test`, whose sign-off of `signoff/teadub.toml` was written at 2026-12-25 15:45 UTC and which `doc/datasheet.md` was generated from), on the extracted macro: the flat netlist that Magic extracts from the drawn cell `teadub`, with the fingers merged, holding all five blocks and every wire between them, and the kit inverter on PG as its schematic. Read against the figures that this README gave from the `.ci/run` of 80261c8, every figure in the tables below is the same, apart from the start-up rows, whose bench now times the start-up to the regulated point and finds its light without a gain floor on the servo. "Extracted block" means a block extracted alone in its own configuration (`teadub_speed`, `teadub_pgood`, and ring_hi with sc in the upper ring's bench). "Model" means the averaged Verilog-A model with the card that the same run took from the extracted macro. Rows that are missed stand in `signoff/pending`, which CI prints, with their reasons. signoff's own table of these rows (`build/signoff/teadub/spec/table.md`) words them "met on the schematic", because `signoff/teadub.toml` is a configuration of kind models, while the netlist that each of its runs includes (`cells.spice` in the run's folder) is the extracted macro of `build/merged/teadub.spice`.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| VHIGH at 300 mV, 2 nA | at least 0.54 V | 0.554 V | tt | extracted macro | met |
| VHIGH / VIN at 0.25 and 0.40 V, 0.1 nA | at least 1.5 | 1.881 and 1.872 (tt), 1.568 and 1.648 (ss_cold), 1.858 and 1.921 (ff_hot) | all | extracted macro | met |
| VHIGH / VIN at 0.25 V, 0.1 nA, 6 mismatch samples | at least 1.5 | 1.867 to 1.923 (tt), 1.558 to 1.588 (ss_cold) | tt, ss_cold | extracted macro | met |
| Start-up at 300 mV, 2 nA | at most 5 ms | 4.27 ms | tt | extracted macro | met |
| Start-up at 0.25 V, 0.1 nA | at most 250 ms | never at tt and ff_hot, where VHIGH settles at 0.230 and 0.394 V with VIN sagged to 0.172 and 0.226 V (0.470 and 0.464 V at the regulated point); 227.5 ms at ss_cold | all | extracted macro | missed at tt and ff_hot, pending; met at ss_cold |
| PG assertion during start-up | 0.34 to 0.50 V | 0.460 V | tt | extracted macro | met |
| PG asserted below 0.34 V during start-up | 0 | 0 | all | extracted macro | met |
| Top-plate swing once settled | at least 0.9 | 1.715 (tt), 2.009 (ss_cold), 1.164 (ff_hot) | all | extracted macro | met |
| Input quiescent current | at most 2 nA | 0.760 nA | tt | extracted macro | met |
| Efficiency at 2 nA | at least 50% (stretch 60%) | 66.6% | tt | extracted macro | met |
| PG rising threshold | 0.34 to 0.50 V | 0.399 to 0.455 V | all | extracted detector | met |
| PG hysteresis | at least 20 mV | 62.0 to 111.6 mV | all | extracted detector | met |
| PG threshold and hysteresis, 10 mismatch samples | as above | 0.385 to 0.467 V, 61.5 to 92.2 mV | tt | extracted detector | met |
| Model VHIGH against the transistors at 300 mV, 2 nA | within 3% | 0.52% | tt | model against extracted macro | met |
| ring_hi alone on its plates, VHIGH 0.1 V above VIN | at least 0.9 | 0.910 (ff_hot, 0.25 V, worst) | all | extracted blocks | met |
| Macro ratio at 0.25 V, 0.1 nA (teadub_macro) | at least 1.5 | 1.568 (ss_cold) to 1.881 (tt) | all | extracted macro | met |

The light-load mode's own rows, with the budgets of its plan and the locked rows of its loop:

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| Regulated k at 0.30 V, 0.1 nA (mode_k) | 1.86 to 1.88 | 1.863 | tt | extracted macro | met |
| k at 0.25 and 0.40 V (mode_k_ends) | 1.84 to 1.90 | 1.881 and 1.872 | tt | extracted macro | met |
| k at 0.40 V (mode_k_hot) | at most 1.90 | 1.921 | ff_hot | extracted macro | missed, pending |
| k at 0.25 V, 0.1 nA, 6 mismatch samples (mode_k_mismatch) | 1.82 to 1.92 | 1.867 to 1.923 (four samples at full speed) | tt | extracted macro | missed, pending |
| Input current with no load (mode_iq) | at most 0.8 nA | 0.760 nA (1.83 nA before the mode) | tt | extracted macro | met |
| Efficiency at 0.1 nA (mode_efficiency) | at least 17.5% | 19.1% (9.6% before the mode) | tt | extracted macro | met |
| Input current at 0.40 V, 0.1 nA (mode_input_hot) | at most 40 nA | 45.5 nA (78.4 nA before the mode) | ff_hot | extracted macro | missed, pending |
| VHIGH ripple and NW span at 0.1 nA (mode_ripple, mode_nw_span) | at most 25 mV and 50 mV | 22.8 mV and 26.7 mV | tt | extracted macro | met |
| NW before VHIGH reaches 90% in the start-up at 0.25 V (startup_nw_early, locked) | at most 20 mV | 16.4 mV (tt), 67.4 mV (ss_cold), 15.2 mV (ff_hot) | all | extracted macro | missed at ss_cold, pending |
| Ratio once settled after start-up (startup_engaged, locked) | at most 1.90 | 1.335 | tt | extracted macro | met (on a start-up that settles with VIN sagged) |
| Ratio once settled after start-up (mode_startup_k) | 1.84 to 1.90 | 1.335 (tt), 1.741 (ff_hot) | tt, ff_hot | extracted macro | missed, pending |
| NW once settled after start-up against its level in the hold from near the operating point (mode_startup_nw) | within 30 mV | 434 mV (tt), 165 mV (ff_hot) | tt, ff_hot | extracted macro | missed, pending |
| Trough after the step from 0.1 to 2 nA (step_trough, locked) | at least 0.50 V | 0.517 V | tt | extracted macro | met |
| NW under 0.35 V after that step (mode_speedup) | within 0.15 ms | 0.49 ms | tt | extracted macro | missed, pending |
| VHIGH within 5 mV of its 2 nA value after that step (mode_step_settle) | within 20 ring periods | 9 periods | tt | extracted macro | met |
| VHIGH within 5 mV of its 0.1 nA value after the step back, NW starting from VSS (mode_light_settle) | within 20 ring periods | 9 periods | tt | extracted macro | met |
| Overshoots after the steps (step_overshoots, step_overshoots_hot, locked) | at most 2 | 1 (tt), 1 (ff_hot) | tt, ff_hot | extracted macro | met |
| Lowest VHIGH / VIN through the hot steps (step_ratio_hot, locked) | at least 1.5 | 1.638 | ff_hot | extracted macro | met |
| Decision level of teadub_speed alone (speed_level, speed_level_hot) | 1.84 to 1.90, at most 1.90 at ff_hot | 1.891 (tt), 1.947 (ff_hot) | tt, ff_hot | extracted block | met at tt, missed at ff_hot, pending |
| teadub_speed's draw from VHIGH (speed_draw_cold, speed_draw, speed_draw_hot) | 5 pA, 20 pA, 1 nA | 0.47 pA (1.56 VIN, ss_cold), 18.6 pA and 825 pA (1.87 VIN, tt and ff_hot) | all | extracted block | met |
| NW with VHIGH at 1.56 VIN (speed_full) | at most 20 mV | 3.6 mV worst (ss_cold) | all | extracted block | met |

At the crossings outside the three corners (`make crossings`, schematic), two blocks miss rows where one device type is slow and the other fast. The power-good detector misses its thresholds at sf and fs. Its threshold balances a PMOS diode stack against NMOS zero-VGS currents, so skew between NMOS and PMOS moves it by hundreds of millivolts. At sf PG asserts far under 0.34 V, with under 20 mV of hysteresis, and at fs it asserts only far above 0.50 V. With tt, ss and ff devices, at 0 and 70 C, the detector meets its rows. teadub_speed fails at fs: there the NMOS mirrors' leakage outweighs the slow PMOS tails, NW rises where the ring must run at full speed, and the doubler's ratio at 0.25 V, 0.1 nA was 1.458, under the specification's 1.5 (NW 0.384 V in the speed bench after the comparator's tail was widened). The failure at fs is not limited to 0.25 V. The speed bench's run at fs, 0.40 V stopped on a too small time step, and at fs and 0 C the doubler also falls under 1.5 VIN at 0.40 V, 0.1 nA, with NW lifted and the ring slowed, so at 0 C it fails at both ends of VIN. Both blocks are listed in `signoff/pending`.

The start-up at 0.25 V, 0.1 nA misses the specification at tt and ff_hot: the IP never reaches its regulated point there. The bench's photocurrent is the one that holds VIN at 0.25 V at the regulated point, and every start-up passes through the full-speed ring, which draws more than that. VIN therefore sags until the full-speed draw matches the light, to 0.17 V at tt and 0.23 V at ff_hot, and there VHIGH stays under k VIN, so the loop never slows the ring. At ff_hot VHIGH settles just under the detector's rising threshold, and PG stays low. With typical and fast transistors at 0 C the start-up settles in the same way (VIN 0.18 and 0.17 V, VHIGH 0.29 and 0.23 V, scratch runs on the extracted macro). The IP without the mode sits in the same state at that light, and leaving it would need the ring slowed while VHIGH is still under k VIN, which the locked start-up row on NW forbids. A photodiode sized for the regulated draw at 0.25 V therefore does not start the IP. At ss_cold, where the ring never slows, the start-up reaches 90% of its regulated VHIGH in 227.5 ms. The miss is open in `signoff/pending` (startup_low, with the mode's start-up rows mode_startup_k and mode_startup_nw) and described in `doc/notes.md`.

The doubler bench also prints the ring frequency, the VHIGH trough, the lowest top-plate level relative to VIN (plate_low) and NW's average, here from the same run on the extracted macro:

| Corner, VIN, load | Ring | VHIGH average | VHIGH trough | plate_low | Input current | NW |
|---|---|---|---|---|---|---|
| tt, 0.30 V, none | 693 Hz | 0.564 V | 0.553 V | -28 mV | 0.760 nA | 0.524 V |
| tt, 0.25 V, 0.1 nA | 977 Hz | 0.470 V | 0.462 V | -29 mV | 1.01 nA | 0.436 V |
| tt, 0.30 V, 0.1 nA | 775 Hz | 0.559 V | 0.547 V | -33 mV | 0.978 nA | 0.491 V |
| tt, 0.40 V, 0.1 nA | 529 Hz | 0.749 V | 0.735 V | -40 mV | 0.976 nA | 0.593 V |
| tt, 0.30 V, 2 nA | 2.82 kHz | 0.554 V | 0.545 V | -39 mV | 5.54 nA | 0.061 V |
| ss_cold, 0.25 V, 0.1 nA | 51.1 Hz | 0.393 V | 0.369 V | -104 mV | 0.224 nA | 0.0001 V |
| ss_cold, 0.40 V, 0.1 nA | 47.6 Hz | 0.659 V | 0.626 V | -125 mV | 0.283 nA | 0.0000 V |
| ff_hot, 0.25 V, 0.1 nA | 93.2 kHz | 0.464 V | 0.460 V | -14 mV | 52.1 nA | 0.196 V |
| ff_hot, 0.40 V, 0.1 nA | 47.3 kHz | 0.767 V | 0.766 V | -25 mV | 45.5 nA | 0.388 V |

The trough at ss_cold, 0.25 V is 1.47 VIN, above the 1.4 VIN that the retention domain is given. At ss_cold and 0.25 V, 0.1 nA, VHIGH settles at about 0.39 V, below the detector's rising threshold there (0.455 V), so PG stays low at that corner. At ss_cold the ring never slows, and NW stays within a millivolt of VSS. At ff_hot the leakage of the hot fast devices sets most of the input current. At 2 nA and tt the ring runs at 2.82 kHz instead of the 3.31 kHz of full speed, because NW sits at 0.06 V there (the forward-biased sources of the feedback devices lift it against the switch). In the six mismatch samples at tt, 0.25 V, four did not regulate (NW at VSS, ratio 1.92), because the offsets of the divider and the comparator put their k above the full-speed ratio there.

![start-up at tt](doc/img/startup_tt.png)

Start-up at tt, 300 mV, 2 nA, from the same run on the extracted macro (`tb/plot_startup.py`): VHIGH reaches 90% of its regulated value in 4.27 ms, and PG asserts at 0.460 V.

## Layout

`layout/core.py` draws the four blocks and the light-load speed control `teadub_speed` from the kit's PCells with gdstk and assembles them into one macro, cell `teadub` (`make layout`, into `build/gds/`). The kit's PCells are made one at a time in KLayout's own Python (`$PYTHON_EXE`) by `layout/pcells.py`. Every block and the macro pass the kit's KLayout DRC with zero errors and Magic/netgen LVS in their own configurations, and `layout/rules.py` measures LU.b and the wide-metal spacing rules on each.

![teadub](doc/img/teadub.png)

The macro is 357.2 x 98.5 um (35,181 um2, `signoff run signoff/teadub_macro.toml`, LVS figure). sc's capacitor array fills the top, with its switch row and the bottom-plate driver cluster along its lower edge. ring_lo sits under the driver cluster, so each phase runs a few micrometres of Metal2 up to the drivers' gate drops, and ring_hi sits to its left, each of its top plates rising on one Metal2 wire to its rail in sc. pgood sits over C_store. teadub_speed (25.2 x 21.1 um, 532 um2) sits right of ring_lo's rail risers, in the band under sc that was empty, and takes ring_lo's VSS and VIN rails straight on and VHIGH from sc's rail. The area is over the 0.033 mm2 budget by 6.6%, because ring_lo (21.6 um tall) has no other place than under the driver cluster (`doc/notes.md`).

| Pin | Metal | Position (um, from the macro's lower left corner) | Edge |
|---|---|---|---|
| VIN | Metal3 | (0.0, 29.6) | left |
| VSS | Metal3 | (202.0, 0.0) | bottom |
| VHIGH | Metal3 | (329.3, 98.5) | top |
| PG | Metal3 | (357.2, 83.1) | right |

The wiring of each phase and plate below is the sum of the capacitors on that net in the extracted netlists (`make extract`, Magic, capacitance only). "Blocks" is ring_lo or ring_hi together with sc, extracted alone, plus the 2 fF estimate that stood for the top-level wire in the earlier runs. The budget allows 2 fF more on each phase and 20 fF more on each plate; every net is within it.

<!-- wiring: begin -->
Generated by `make wiring` (`layout/wiring.py`) from the netlists of the last `make extract`.

| Net | Macro | Blocks and estimate | Increase | Net | Macro | Blocks and estimate | Increase |
|---|---|---|---|---|---|---|---|
| A1 | 10.46 fF | 10.63 fF | -0.17 fF | T1 | 88.68 fF | 86.53 fF | 2.15 fF |
| A2 | 9.25 fF | 10.51 fF | -1.25 fF | T2 | 82.79 fF | 79.93 fF | 2.86 fF |
| A3 | 10.23 fF | 10.50 fF | -0.28 fF | T3 | 84.12 fF | 77.78 fF | 6.34 fF |
| A4 | 10.07 fF | 10.62 fF | -0.56 fF | T4 | 89.60 fF | 80.26 fF | 9.34 fF |
| A5 | 11.38 fF | 14.22 fF | -2.85 fF | T5 | 104.98 fF | 100.95 fF | 4.03 fF |
| NW | 19.62 fF | 18.69 fF | 0.93 fF |  |  |  |  |

NW had no wire estimate, so its blocks column holds ring_lo and teadub_speed alone.
<!-- wiring: end -->

| Block | Size | Area | Wiring inside the block (extracted) |
|---|---|---|---|
| teadub_ring_lo | 20.0 x 21.6 um | 431 um2 | 6.6 to 6.7 fF on A1 to A4, 8.7 fF on A5 |
| teadub_speed | 25.2 x 21.1 um | 532 um2 | 19.6 fF on NW in the macro, 8.6 fF on its divider tap |
| teadub_ring_hi | 173.8 x 9.3 um | 1,622 um2 | 21.6 fF on T1 to T4, 34.7 fF on T5 |
| teadub_sc | 350.4 x 77.3 um | 27,086 um2 | 1.9 to 3.5 fF on A1 to A5, 54 to 64 fF on T1 to T5 |
| teadub_pgood | 23.0 x 16.7 um | 384 um2 | |

The five stages of each ring are one cell placed five times in one orientation. In ring_lo each PMOS feedback well is tied under the VSS rail's band, which breaks the Metal1 rail there: VSS is carried on a Metal2 strap along the band and the ties rise to the NW rail on Metal3. NW runs from that rail on Metal2 to teadub_speed and is labelled in the macro's top cell, so a bench can probe v(xdut.nw) on the extracted netlist. The extraction puts 19.6 fF on NW in the macro, about 9.5 fF of it to the phases. It leaves out the wells' junction to the substrate (155 um2, 165 um of edge), which the kit's ddnwpsub model puts at 91 fF (0.8 V) to 102 fF (0.4 V) with 1.9 pA of reverse current at 70 C (scratch operating point and AC runs, not in the repository). The slow-down path of teadub_speed sources about 290 pA at ff_hot, about 150 times that junction current, but the output sink and the discharge switch leak about 160 pA at 70 C and ring_lo's wells take about 140 pA at NW 0.4 V, which is why k reaches only 1.921 there. A stronger slow-down path reached 1.885 but let the locked 100 nA step at ff_hot fall to 1.40 VIN (`doc/notes.md`). teadub_speed (25.2 x 21.1 um, 532 um2, 6% over the plan's 500 um2) sits right of ring_lo in the band under sc that was empty, so the macro keeps its frame of 357.2 x 98.5 um, still 6.6% over the 0.033 mm2 budget. Its 15 divider elements are one cell, each in its own n-well tied to its source, in three rows of five, and the two input pairs sit side by side in one orientation. The twenty flying-capacitor units form five identical 2 x 2 groups, each tapped at its centre for both plates, and the five bottom-plate drivers sit in one cluster in the order 1, 3, 5, 2, 4, so that neighbouring drivers share a phase and every phase wire stays short. In pgood the mirror pair XD and XM, and the zero-VGS references XR1 and XQ1, sit side by side in one orientation.

For integration, `make lef` writes the LEF abstract `build/lef/teadub.lef` with Magic from the macro's GDS, which signoff's lef check reads, and `ip/teadub.v` is a Verilog blackbox with the four pins for a digital top level's netlist.

![teadub_ring_lo](doc/img/teadub_ring_lo.png)
![teadub_ring_hi](doc/img/teadub_ring_hi.png)
![teadub_sc](doc/img/teadub_sc.png)
![teadub_pgood](doc/img/teadub_pgood.png)

The pictures are generated by `layout/plot.py` (`make plots`).

## Set-up and use

The machine needs ngspice, OpenVAF, Magic, netgen, Icarus Verilog, Yosys, KLayout with its Python (`$PYTHON_EXE`, which must import `pya`), the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off tool; only its last line `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is on the pending list.

On a fresh machine, run the doubler at typical and print its figures:

```
make sim
```

It builds the layout and the extracted netlists first, then prints the doubler's figures at tt without the mismatch samples (its logs go to `build/sim`). `PYTHON_EXE` defaults to `/opt/eda/bin/python3`. Set it where KLayout's Python lies elsewhere. The build stops with an error that names `PYTHON_EXE` when that interpreter cannot import `pya`.

Pass the tests (the blackbox view's read-in, pytest, the layout build and its rule check, then `signoff run` whole on every configuration in `signoff/`):

```
make test
```

Both create `.venv` from `requirements.txt` first (numpy, scipy, spicelib's raw reader, pytest, matplotlib, gdstk and KLayout's Python module). `make layout` builds the GDS of the drawn blocks, `make extract` their finger-merged extracted netlists, `make model` the model's OSDI library with OpenVAF, `make crossings` the crossing runs outside CI (every block's shortest bench and teadub_speed's), `make wiring` the table of extracted wiring above, `make photodiode` the start-up runs with a photodiode capacitance (it ends with an error, since signoff judges the 30 pF run against the 5 ms start-up row, which it misses; the datasheet reads its values), `make datasheet` the datasheet and its plots from the last `make test` and `make photodiode`, and `make tables` the sizing tables in `sizing/tables/`.

`make lef` writes the macro's LEF abstract with Magic from its GDS into `build/lef/teadub.lef`, with each pin on its own metal and all other metal covered by obstructions (`make lef LEF_CELL=teadub_sc` does the same for a block). The pins are the ports of the cell's subcircuit in `ip/`, and any other label in the top cell (a probe point) stays under the obstruction. `make views` reads `ip/teadub.v`, the blackbox that a digital top level instantiates, with Icarus Verilog and Yosys.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VIN | supply in | Photodiode node, 0.25 to 0.40 V |
| VHIGH | supply out | Doubled output |
| PG | output | High (at VHIGH) when VHIGH is above the power-good threshold |
| VSS | ground | Substrate and ground |

## Benches

Every bench is a plain ngspice deck in `tb/`, and `tb/photodiode.spice` holds the fixture they share: the photodiode (a photocurrent, a dark diode for 1.0 nA at 0.30 V and 27 C, and 1 kOhm), the bench servo, the load sink and the period counter. PG drives one sg13g2_inv_1 on VHIGH.

| Bench | Deck | Figures |
|---|---|---|
| doubler | `tb/doubler.spice` | vhigh, vhigh_trough, ratio, plate_low (V), iin (nA), efficiency (%), frequency (Hz), nw and nw_span (NW's average and span over the hold, V), ripple (VHIGH peak to peak, V) |
| startup | `tb/startup.spice` | t90 (ms to 90% of vhigh_regulated, inf where the run settles under it), vhigh_regulated (VHIGH in the hold that found the photocurrent, V), pg_rise (V), pg_false, top_swing, vhigh_final and vin_final (where the run settles, V), nw_early (highest NW before VHIGH first reaches 90% of vhigh_final, V), ratio_final, nw_final, nw_reference (NW in the hold that found the photocurrent, V), nw_match (their difference, V) |
| step | `tb/step.spice` | trough (V), overshoots, ratio_min, settle_periods and settle_light_periods (ring periods until VHIGH stays within 5 mV after the step to heavy and after the step back), speedup_delay (ms from the step to heavy until NW falls under 0.35 V), VIN before and after each step; photocurrent held at the heavy load's value |
| speed | `tb/speed.spice` (teadub_speed on ring_lo's wells) | level and fire (VHIGH / VIN where NW rises through half of VHIGH on a rising ramp, and falls under 50 mV on a falling one), draw and draw_low (pA from VHIGH at 1.87 and 1.56 VIN), nw_low (V) |
| pgood | `tb/pgood.spice` | rise (V), fall (V), hysteresis (mV) |
| ring_hi | `tb/ring_hi.spice` | swing, frequency; VHIGH 0.1 V above VIN |
| ring_lo | `tb/ring_lo.spice` | swing, frequency; every phase from 0 V |
| sc | `tb/sc.spice` | ratio, frequency; VIN stiff through 1 kOhm |
| model | `model/bench.py` (command) | the card (vin_ref, v_nl, r_out, k, i_int, i_0, beta and the ring grid), regulated, NW in each doubler run, the transistor points, and the model's vhigh, vhigh_error (%) and efficiency |

Every transient is bounded in ring periods. A probe run of four periods on a stiff servo gives the period and the doubler's draw, and caps the time step at 1/400 of a period. The doubler bench then runs 33 periods from near the operating point: 24 on a soft servo with an integral term, an average of its output over the last 4, and a hold of 9 periods at that constant photocurrent, over which the figures are taken. It fails when VIN's hold-window average is more than 2 mV from its target. The start-up bench finds the held photocurrent the same way, 24 periods on the servo and 9 held, fails when VIN's average over that hold is more than 2 mV from its target, and keeps VHIGH's and NW's averages there as the regulated point. It then starts every node at 0 V behind a 1 us photocurrent edge, and runs 40 periods, then four times as many, until the average VHIGH over the last 10 periods moves by less than 0.1%. t90 is the time to 90% of the regulated VHIGH. A run that settles under that level never gets there, so its t90 is printed as inf, which signoff reports as a row without a value and fails. The step bench settles at the heavy load as the doubler bench does, holds the photocurrent, and then steps the load to light, heavy and light again with 1 us edges, 25 ring periods each; overshoots are counted on VHIGH averaged over each ring period, beyond 5 mV of the settled value. The speed bench runs teadub_speed on ring_lo alone, with VHIGH a ratio of VIN from a bench source, through holds at 1.56 and 1.87 VIN and ramps of 100 ring periods. The ring benches probe for three rising edges and measure the last whole period of a bounded run. Periods are counted by XSPICE frequency dividers, because any counter built from an analog derivative stalled the time step. Every configuration sets gmin to 1e-15 S: at ss_cold the default 1e-12 S across each junction outweighed the rings' picoamp currents (`doc/notes.md`).

The model bench runs the whole IP through `tb/doubler.spice` with no load, at the row's load and at two full-speed loads, and ring_lo inside the IP through `tb/ring_freq.spice` at 0.25, 0.30, 0.35 and 0.40 V with VHIGH held at 1.80 VIN, three ngspice runs at a time, on the netlists that signoff hands it. It reads NW from each doubler run's raw file. When the run with no load regulates (NW above 0.1 V), the light full-speed load is searched, one run at a time and five runs at most, from the load that carries (2 - k) VIN on 20 pF per full-speed ring period. A light run is accepted when NW stays at or under 0.1 V and VHIGH is at least 0.9 k VIN. The load doubles while every run regulated, falls to a quarter while every run was too low, and then takes the geometric mean of the two loads that bracket the window. The heavy load is twice the accepted one. Its run for the first light load starts beside the first try, which is accepted at tt, and it runs again only when a later try is accepted. When the run with no load does not regulate, the loads carry 0.3 pC and 1.2 pC per ring period (capped at 1 nA and 4 nA). The bench fails when the search runs out, and when NW shows a full-speed run or a ring run slowed. It then runs the model at the row's load and compares.

The post scripts (`python -m teadub.post BENCH`) read each run's binary raw file through spicelib's reader and exit non-zero on a missing, truncated or garbled file, a missing vector or a window with no whole period.

## Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, rebuilds there where it touches a drawn block, and reruns against the row it names. Every one was caught in the `.ci/run` of 80261c8 on a clean clone. swapped_inputs was first aimed at mode_k, and in the `make test` of f6f3073 the doubler bench refused the faulty run (VIN 10 mV off its target), which counts as no catch, so it is aimed at speed_full in teadub_speed's own configuration.

| Fault | Slip | Caught by |
|---|---|---|
| small_flying_caps | every flying-capacitor unit entered with half its side, in the schematic and the layout script | vhigh_2n (0.451 V) and model_vhigh (11.2%), two entries |
| wide_hysteresis_device | the detector's hysteresis device 15 um wide for 0.15 um | pg_hysteresis (6.5 mV at ff_hot) |
| swapped_inputs | the gates of teadub_speed's comparator pair swapped, in the schematic and the layout script | speed_full of teadub_speed's configuration (NW 0.393 V with VHIGH at 1.56 VIN at tt, against at most 20 mV, and 0.19 to 0.39 V at every corner) |
| cts_gate_riser | in the layout of sc, each CTS pair's inner gate riser drawn to the wrong plate's rail | LVS of teadub_sc |
| swapped_phase_drop | in the macro, A4's jog taken to a gate drop of A1 | LVS of teadub_macro |

## CI cost

`.ci/run` on a clean clone of c3991fe with an empty HOME took 43 minutes of wall time on 8 cores (15:13 to 15:56 UTC), with exit code 0: teadub and teadub_speed end SIGNOFF OPEN with only the rows of `signoff/pending` open, and the other five configurations end SIGNOFF PASS. There `signoff run signoff/teadub.toml` took 1543 s for its rows and 279 s for its three planted faults, and teadub_speed 88 s for its rows and 110 s for its planted fault. Clean clones of 1ae678f and 7218fe5, with the same spec values, took 31.5 and 40 minutes, and the clean clone of 80261c8 took 25 minutes (945 s and 139 s for teadub, 48 s and 60 s for teadub_speed). teadub_speed did not change between these runs, so most of the difference is the machine's own speed on that day. CI misses its aim of 30 minutes on such a day. Clean clones of 29569e6, 067f76d and 1c3fc5e took about 27 minutes, 24 min 58 s and 22 min 27 s. Each block configuration takes about a minute. The longest single run is the start-up at ss_cold, 0.25 V: 190 s of CPU time (the same deck rerun under `time`, before the model was added). Without the finger merge of `layout/fingers.py`, a doubler run on the extracted blocks took about 9 minutes and a start-up run at tt 21 minutes. The macro's earlier CI, without the mode, took 23.2 minutes on a clean clone of 795c304.

## Repository

| Folder | Contents |
|---|---|
| ip/ | the five leaf blocks (ring_lo, teadub_speed, ring_hi, sc, pgood), the top level and the Verilog blackbox |
| layout/ | the core's gdstk script, the PCell writer, the finger merge, the rule check and the pictures |
| tb/ | benches and the photodiode fixture |
| model/ | the Verilog-A model and its extraction bench |
| teadub/ | measurements, bench post scripts and the model extraction |
| sizing/ | gm/ID, zero-VGS current and DLS stage tables and their generators |
| signoff/ | the sign-off configuration, the copied locked limits and the pending list |
| tests/ | pytest, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet with its template and generator, design review table, design notes and the plots |
