#!/usr/bin/env python3
"""DLS stage delay and energy tables"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from spice import (BUILD, CORNERS, TABLES, WORKERS, SimulationError, diffusion,
                   header, run, write_csv)

SCRIPT = "dls_stage.py"
SUPPLIES = [0.25, 0.30, 0.40]
LOAD_FF = 15.0

# input devices, held at the ring's first cut
INPUT = {"nmos": (1.0, 0.3), "pmos": (2.0, 0.13)}

# feedback devices, swept one type at a time around the nominal
NOMINAL = {"nmos": (8.0, 0.3), "pmos": (16.0, 0.13)}
FEEDBACK_SWEEP = {
    "nmos": [(w, l) for l in (0.3, 1.0, 3.0) for w in (4.0, 8.0)],
    "pmos": [(w, l) for l in (0.13, 0.3) for w in (8.0, 16.0)],
}

# transient windows, widened until the ring shows enough periods
FIRST_STOP = 20e-6
WIDEN = 8
ATTEMPTS = 7
STAGES = 5


def stage_subckt(sizes):
    (wnf, lnf), (wpf, lpf) = sizes["nmos_fb"], sizes["pmos_fb"]
    (wni, lni), (wpi, lpi) = INPUT["nmos"], INPUT["pmos"]
    return "\n".join([
        ".subckt dls in out sup gnd nbulk",
        f"xnf sup out up nbulk sg13_lv_nmos w={wnf}u l={lnf}u ng=1 {diffusion(wnf)}",
        f"xpi out in up sup sg13_lv_pmos w={wpi}u l={lpi}u ng=1 {diffusion(wpi)}",
        f"xni out in down nbulk sg13_lv_nmos w={wni}u l={lni}u ng=1 {diffusion(wni)}",
        f"xpf gnd out down sup sg13_lv_pmos w={wpf}u l={lpf}u ng=1 {diffusion(wpf)}",
        ".ends",
    ])


def ring_deck(corner, vin, sizes, stop):
    lines = [header(corner, f"* DLS ring at {corner}, {vin} V"), stage_subckt(sizes)]
    lines.append(f"vsup sup 0 {vin}")
    for k in range(1, STAGES + 1):
        previous = STAGES if k == 1 else k - 1
        lines.append(f"x{k} a{previous} a{k} sup 0 0 dls")
        lines.append(f"c{k} a{k} 0 {LOAD_FF}f")

    # kick: stage 1 starts against its input
    levels = {1: 0, 2: vin, 3: 0, 4: vin, 5: 0}
    lines.append(".ic " + " ".join(f"v(a{k})={levels[k]}" for k in levels))
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append(f"tran {stop / 4000:.4g} {stop:.4g}")
    lines.append("set wr_singlescale")
    lines.append("wrdata ring.txt " + " ".join(f"v(a{k})" for k in range(1, STAGES + 1)) + " i(vsup)")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def crossings(time, value, level, rising):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    result = []
    for i in index:
        if bool(above[i + 1]) != rising:
            continue
        fraction = (level - value[i]) / (value[i + 1] - value[i])
        result.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(result)


def measure(data, vin):
    """Stage delays, period and energy per transition from a ring waveform"""
    time = data[:, 0]
    nodes = data[:, 1:1 + STAGES]
    current = -data[:, 1 + STAGES]
    half = vin / 2
    rises = [crossings(time, nodes[:, k], half, True) for k in range(STAGES)]
    falls = [crossings(time, nodes[:, k], half, False) for k in range(STAGES)]
    if len(rises[0]) < 4:
        return None
    period = float(np.mean(np.diff(rises[0][1:])))

    # output rise follows input fall
    rise_delays, fall_delays = [], []
    for k in range(STAGES):
        source = (k - 1) % STAGES
        for edge in rises[k][1:]:
            before = falls[source][falls[source] < edge]
            if len(before):
                rise_delays.append(edge - before[-1])
        for edge in falls[k][1:]:
            before = rises[source][rises[source] < edge]
            if len(before):
                fall_delays.append(edge - before[-1])

    # energy over the last whole period
    start, stop = rises[0][-2], rises[0][-1]
    window = (time >= start) & (time <= stop)
    charge = np.trapezoid(current[window], time[window]) if hasattr(np, "trapezoid") \
        else np.trapz(current[window], time[window])
    swing = float(np.min(np.max(nodes[window], axis=0) - np.min(nodes[window], axis=0)))
    return {
        "period_s": period,
        "rise_delay_s": float(np.median(rise_delays)),
        "fall_delay_s": float(np.median(fall_delays)),
        "energy_j": vin * charge / (2 * STAGES),
        "supply_a": charge / (stop - start),
        "swing": swing / vin,
    }


def ring(corner, vin, sizes, tag):
    stop = FIRST_STOP
    for attempt in range(ATTEMPTS):
        _, folder = run(ring_deck(corner, vin, sizes, stop), BUILD / "dls" / tag)
        data = np.loadtxt(folder / "ring.txt")
        if data.ndim != 2 or data.shape[1] != 2 + STAGES:
            raise SimulationError(f"{folder}: ring.txt has shape {data.shape}")
        figures = measure(data, vin)
        if figures is not None:
            return figures
        stop *= WIDEN
    return None


def cases():
    for device, sweep in FEEDBACK_SWEEP.items():
        for width, length in sweep:
            sizes = {"nmos_fb": NOMINAL["nmos"], "pmos_fb": NOMINAL["pmos"]}
            sizes[f"{device}_fb"] = (width, length)
            for corner in CORNERS:
                for vin in SUPPLIES:
                    yield device, width, length, corner, vin, sizes


def main(argv):
    selected = set(argv) if argv else None
    todo = [case for case in cases() if selected is None or case[3] in selected]
    rows, failures = [], 0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = []
        for number, (device, width, length, corner, vin, sizes) in enumerate(todo):
            tag = f"{device}_w{width}_l{length}_{corner}_{vin}"
            jobs.append((tag, (device, width, length, corner, vin),
                         pool.submit(ring, corner, vin, sizes, tag)))
        for number, (tag, key, job) in enumerate(jobs, 1):
            try:
                figures = job.result()
            except (SimulationError, OSError, ValueError) as error:
                print(f"[{number}/{len(jobs)}] FAIL {error}", flush=True)
                failures += 1
                continue
            if figures is None:
                print(f"[{number}/{len(jobs)}] {tag}: no oscillation", flush=True)
                rows.append(key + ("", "", "", "", "", 0.0))
                continue
            print(f"[{number}/{len(jobs)}] {tag}: period {figures['period_s']:.3g} s, "
                  f"swing {figures['swing']:.3f}", flush=True)
            rows.append(key + (figures["rise_delay_s"] * 1e6, figures["fall_delay_s"] * 1e6,
                               figures["period_s"] * 1e6, figures["energy_j"] * 1e18,
                               figures["supply_a"] * 1e12, figures["swing"]))

    path = TABLES / "dls_stage.csv"
    write_csv(path, SCRIPT, ["swept", "w_um", "l_um", "corner", "vin_v", "rise_delay_us", "fall_delay_us",
                             "ring_period_us", "energy_aj", "ring_supply_pa", "swing_over_vin"], rows)
    print(f"dls_stage: wrote {path.relative_to(TABLES.parent.parent)} ({len(rows)} rows)", flush=True)
    if failures:
        print(f"dls_stage: {failures} failures", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
