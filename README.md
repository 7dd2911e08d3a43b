# Teadub

Teadub is a self-oscillating voltage doubler for IHP SG13G2. It takes 0.25 to 0.40 V from an on-chip photodiode at VIN and returns nearly twice that at VHIGH, for the always-on retention domain of a batteryless microcontroller. Two five-stage rings of dynamic leakage-suppression (DLS) inverters clock a five-phase switched-capacitor doubler, and a power-good detector reports when VHIGH is usable. The IP has no bias current and no digital logic. Every block is a hand-written SPICE subcircuit on the kit's sg13_lv MOS and cap_cmim devices.

## Block diagram

```
 photodiode        VIN                                                   VHIGH
 (bench)   ──┬──────┬───────────────────────┬────────────────────────────┬────► retention domain
             │ ┌────┴──────┐  A1..A5   ┌───┴────────────────────────┐   │
             │ │ ring_lo   ├─────────► │ sc                         │ ┌─┴───────┐
             │ │ 5 DLS     │  (gates)  │ bottom-plate drivers B1..B5│ │ pgood   ├──► PG
             │ │ VSS..VIN  │           │ 5 x C_fly (B_k to T_k)     │ └─────────┘
             │ └───────────┘           │ top CTS pairs, C_store,    │
             │                         │ C_in, precharge            │
             │                         └───┬──────────────▲─────────┘
             │                      T1..T5 │              │ T1..T5 (plates and CTS gates)
             │                         ┌───▼──────────────┴─────────┐
             └─────────────────────────┤ ring_hi  5 DLS, VIN..VHIGH │
                                       └────────────────────────────┘
```

ring_lo makes five phases between VSS and VIN and drives only gates. Each bottom plate B_k of sc has its own driver, a series PMOS pair to VIN and a series NMOS pair to VSS gated by the neighbouring phases, so the plate charge never flows through a DLS stage. The top plates T_k are also the nodes of ring_hi, which runs between VIN and VHIGH, and each carries a CTS pair to VIN and one to VHIGH gated by the neighbouring top plates. The DLS feedback strength is set by channel length alone: SG13G2 has one threshold per voltage class, and its reverse short-channel effect makes a long NMOS pass more current at zero gate drive.

## Results

Figures from `signoff run signoff/teadub.toml` on the schematic transistors with the estimated wire loads of `ip/teadub.spice`. No block is drawn yet, so no figure comes from an extracted layout, and there is no model yet.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| VHIGH at 300 mV, 2 nA | at least 0.54 V | 0.562 V | tt | met |
| VHIGH / VIN at 0.25 and 0.40 V, 0.1 nA | at least 1.5 | 1.94 to 1.98 at tt and ff_hot; 1.146 and 1.481 at ss_cold | all | missed at ss_cold |
| VHIGH / VIN at 0.25 V, 0.1 nA, 6 mismatch samples | at least 1.5 | 1.966 to 1.968 | tt | met |
| Start-up at 300 mV, 2 nA | at most 5 ms | 6.29 ms | tt | missed |
| Start-up at 0.25 V, 0.1 nA | at most 250 ms | 26.6 ms (tt), 0.34 ms (ff_hot), 184.4 ms (ss_cold) | all | met |
| PG assertion during start-up | 0.34 to 0.50 V | 0.441 V | tt | met |
| PG asserted below 0.34 V during start-up | 0 | 0 | all | met |
| Top-plate swing once settled | at least 0.9 | 1.04 and more | all | met |
| Input quiescent current | at most 2 nA | 0.563 nA | tt | met |
| Efficiency at 2 nA | at least 50% (stretch 60%) | 82.8% | tt | met |
| PG rising threshold | 0.34 to 0.50 V | 0.399 to 0.456 V | all | met |
| PG hysteresis | at least 20 mV | 62 to 114 mV | all | met |
| PG threshold and hysteresis, 10 mismatch samples | as above | 0.410 to 0.454 V, 65.6 mV and more | all | met |
| ring_hi alone on its top-plate loads, swing | at least 0.9 | 1.00 (tt, ff_hot), 0 (ss_cold) | all | missed at ss_cold |
| Model VHIGH against the transistors | within 3% | | tt | not built |

Rows still open, with their best figures and reasons, are listed in `signoff/pending`, which CI prints. Note that the ss_cold start-up at 0.25 V settles at VHIGH = 0.273 V, barely above VIN, so its 90% time and top-plate swing pass on a pump that hardly doubles there; the ratio row shows that miss. The ring_lo frequency at tt is 1.84 kHz at 2 nA and the flying capacitors are 5 pF each (C_store 1 pF, C_in 2 pF), because a DLS stage on SG13G2 switches on its feedback device's zero-VGS current (see `doc/notes.md`).

## Set-up and use

The machine needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command. `signoff` is the project's sign-off tool; only its last line `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure is on the pending list.

On a fresh machine, run the doubler at typical and print its figures:

```
make sim
```

Pass the tests (pytest on the measurements, then `signoff run` whole on every configuration in `signoff/`):

```
make test
```

Both create `.venv` from `requirements.txt` first (numpy, scipy, spicelib's raw reader, pytest, matplotlib). `make tables` regenerates the sizing tables in `sizing/tables/` from ngspice sweeps.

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
| doubler | `tb/doubler.spice` | vhigh, vhigh_trough, ratio, iin (nA), efficiency (%), frequency (Hz) |
| startup | `tb/startup.spice` | t90 (ms), pg_rise (V), pg_false, top_swing, vhigh_final |
| pgood | `tb/pgood.spice` | rise (V), fall (V), hysteresis (mV) |
| ring_hi | `tb/ring_hi.spice` | swing, frequency |

Every transient is bounded in ring periods. A probe run of four periods on a stiff servo gives the period and the doubler's draw, and caps the time step at 1/400 of a period. The doubler bench then runs 21 periods from near the operating point: 12 on a soft servo with an integral term, an average of its output over the last 3, and a hold of 9 periods at that constant photocurrent, over which the figures are taken. It fails when VIN's hold-window average is more than 2 mV from its target. The start-up bench finds the held photocurrent the same way, starts every node at 0 V behind a 1 us photocurrent edge, and runs 40 periods, then four times as many, until the average VHIGH over the last 10 periods moves by less than 0.1%. Periods are counted by XSPICE frequency dividers, because any counter built from an analog derivative stalled the time step.

The post scripts (`python -m teadub.post BENCH`) read each run's binary raw file through spicelib's reader and exit non-zero on a missing, truncated or garbled file, a missing vector or a window with no whole period.

## CI cost

A whole `signoff run signoff/teadub.toml` took about 9 minutes of wall time on 8 cores: 14 doubler runs, 4 start-up runs, 33 pgood runs and 3 ring_hi runs, with the two planted faults rerunning their rows at every corner. A doubler run is 25 ring periods (4 probe, 21 main) and took 13 s at tt, about 0.5 s of CPU a period. A start-up run at tt needs 16 probe and settling periods and then 40 from 0 V, and the slowest corners need 160. These timings come from scratch runs of the doubler bench at tt and from the sign-off run's own wall time.

## Repository

| Folder | Contents |
|---|---|
| ip/ | the four leaf blocks and the top level with its wire loads |
| tb/ | benches and the photodiode fixture |
| teadub/ | measurements and bench post scripts |
| sizing/ | gm/ID, zero-VGS current and DLS stage tables and their generators |
| signoff/ | the sign-off configuration, the copied locked limits and the pending list |
| tests/ | pytest, own inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table and design notes |
