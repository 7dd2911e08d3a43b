#!/usr/bin/env python3
"""MOS gm/ID and zero-VGS tables"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from spice import (BUILD, CORNERS, LENGTHS, TABLES, WORKERS, SimulationError,
                   diffusion, header, run, write_csv)

SCRIPT = "mos_tables.py"
WIDTH = 1.0
VGS_START, VGS_STOP, VGS_STEP = -0.2, 0.5, 0.01


def deck(corner):
    vin = CORNERS[corner]["vin"]
    lines = [header(corner, f"* MOS sweep at {corner}")]

    # devices, one drain source each
    # The PMOS is mirrored to negative voltages so that one gate source sweeps both types.
    lines.append("vgs gn 0 0")
    lines.append("egp gp 0 gn 0 -1")
    for index, length in enumerate(LENGTHS):
        lines.append(f"vdn{index} dn{index} 0 {vin}")
        lines.append(f"xn{index} dn{index} gn 0 0 sg13_lv_nmos w={WIDTH}u l={length}u ng=1 {diffusion(WIDTH)}")
        lines.append(f"vdp{index} dp{index} 0 {-vin}")
        lines.append(f"xp{index} dp{index} gp 0 0 sg13_lv_pmos w={WIDTH}u l={length}u ng=1 {diffusion(WIDTH)}")

    # gate capacitance at zero VGS, then the VGS sweep
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("op")
    for index in range(len(LENGTHS)):
        lines.append(f"print @n.xn{index}.nsg13_lv_nmos[cgg] @n.xn{index}.nsg13_lv_nmos[ids]")
        lines.append(f"print @n.xp{index}.nsg13_lv_pmos[cgg] @n.xp{index}.nsg13_lv_pmos[ids]")
    lines.append(f"dc vgs {VGS_START} {VGS_STOP + VGS_STEP / 2} {VGS_STEP}")
    currents = " ".join(f"i(vdn{i}) i(vdp{i})" for i in range(len(LENGTHS)))
    lines.append("set wr_singlescale")
    lines.append(f"wrdata sweep.txt {currents}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def sweep(corner):
    figures, folder = run(deck(corner), BUILD / f"mos_{corner}")
    data = np.loadtxt(folder / "sweep.txt")
    if data.ndim != 2 or data.shape[1] != 1 + 2 * len(LENGTHS) or data.shape[0] < 10:
        raise SimulationError(f"{folder}: sweep.txt has shape {data.shape}")
    return corner, figures, data


def main():
    gmid_rows = {}
    zero_rows = []
    failures = 0
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(sweep, corner) for corner in CORNERS]
        for job in jobs:
            try:
                corner, figures, data = job.result()
            except (SimulationError, OSError, ValueError) as error:
                print(f"FAIL {error}", flush=True)
                failures += 1
                continue
            print(f"mos_tables: {corner} swept", flush=True)
            vin = CORNERS[corner]["vin"]
            vgs = data[:, 0]
            rows = []
            for index, length in enumerate(LENGTHS):
                for device, column, prefix in (("nmos", 1 + 2 * index, "xn"),
                                               ("pmos", 2 + 2 * index, "xp")):
                    current = np.abs(data[:, column]) / WIDTH
                    gm_id = np.gradient(np.log(current), vgs)
                    rows.extend((device, length, float(v), float(i), float(g))
                                for v, i, g in zip(vgs, current, gm_id))
                    model = "nsg13_lv_nmos" if device == "nmos" else "nsg13_lv_pmos"
                    key = f"@n.{prefix}{index}.{model}"
                    cgg = figures.get(f"{key}[cgg]")
                    ids = figures.get(f"{key}[ids]")
                    if cgg is None or ids is None or cgg <= 0:
                        print(f"FAIL {corner} {device} l={length}: no operating point figures", flush=True)
                        failures += 1
                        continue
                    zero_rows.append((device, length, corner, vin, abs(ids) / WIDTH * 1e12,
                                      cgg / WIDTH * 1e15, abs(ids) / (cgg * 1e15) * 1e12))
            gmid_rows[corner] = rows

    for corner, rows in gmid_rows.items():
        path = TABLES / f"gmid_{corner}.csv"
        write_csv(path, SCRIPT, ["device", "l_um", "vgs_v", "id_per_w_a_um", "gm_id_per_v"], rows)
        print(f"mos_tables: wrote {path.relative_to(TABLES.parent.parent)}", flush=True)
    zero_rows.sort(key=lambda row: (row[0], row[1], list(CORNERS).index(row[2])))
    path = TABLES / "zero_vgs.csv"
    write_csv(path, SCRIPT, ["device", "l_um", "corner", "vds_v", "id0_pa_um", "cgg_ff_um", "id0_per_cgg_pa_ff"],
              zero_rows)
    print(f"mos_tables: wrote {path.relative_to(TABLES.parent.parent)}", flush=True)

    if failures:
        print(f"mos_tables: {failures} failures", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
