"""Draw the Teadub core: teadub_ring_lo, teadub_ring_hi and teadub_sc.

    .venv/bin/python layout/core.py [CELL ...]     (default: every block)

Devices are the kit's PCells, written one at a time by layout/pcells.py in
the kit's KLayout Python ($PYTHON_EXE) into build/pcells/, and placed here
with gdstk. Each block lands in build/gds/CELL.gds with its ports labelled on
metal in its top cell. Nothing here routes by itself: every wire is drawn.
"""

import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build" / "pcells"
GDS = ROOT / "build" / "gds"

# SG13G2 layers (layer, datatype): drawing, and the text purpose for labels
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
        "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}

_devices = {}


def device(name, **params):
    """The kit's PCell NAME with PARAMS, as a gdstk cell (made once a run)."""
    key = name + "".join(f"_{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p").replace("-", "m")
    if key in _devices:
        return _devices[key]
    path = PCELLS / f"{key}.gds"
    if not path.exists():
        python = os.environ.get("PYTHON_EXE")
        if not python:
            raise SystemExit("core: PYTHON_EXE is not set; the kit's PCells need KLayout's Python")
        args = [python, str(ROOT / "layout" / "pcells.py"), str(path), name]
        args += [f"{k}={v}" for k, v in params.items()]
        subprocess.run(args, check=True)
    cell = gdstk.read_gds(str(path)).top_level()
    if len(cell) != 1:
        raise SystemExit(f"core: {path} holds {len(cell)} top cells")
    cell = cell[0]
    cell.name = key
    for text in list(cell.labels):  # the PCells' own device names are no ports
        cell.remove(text)
    _devices[key] = cell
    return cell


def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle on LAYER (a name of LAYER) with corners in um."""
    lay, dt = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))


def port(cell, layer, name, x, y):
    """Label port NAME on metal LAYER at (x, y), which must lie on a shape."""
    lay, tt = TEXT[layer]
    cell.add(gdstk.Label(name, (x, y), layer=lay, texttype=tt))


def place(cell, dev, x, y, rotation=0.0, x_reflection=False):
    cell.add(gdstk.Reference(dev, (x, y), rotation=rotation, x_reflection=x_reflection))


BLOCKS = {}


def main(argv):
    names = argv or sorted(BLOCKS)
    unknown = [n for n in names if n not in BLOCKS]
    if unknown:
        print(f"core: no block {' '.join(unknown)}; blocks: {' '.join(sorted(BLOCKS))}", file=sys.stderr)
        return 2
    GDS.mkdir(parents=True, exist_ok=True)
    for name in names:
        top = BLOCKS[name]()
        lib = gdstk.Library(name=name, unit=1e-6, precision=1e-9)
        lib.add(top, *top.dependencies(True))
        lib.write_gds(str(GDS / f"{name}.gds"))
        print(f"core: wrote build/gds/{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
