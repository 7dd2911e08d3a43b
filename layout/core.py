"""Draw the Teadub core: teadub_ring_lo, teadub_ring_hi and teadub_sc.

    .venv/bin/python layout/core.py [CELL ...]     (default: every block)

Devices are the kit's PCells, written one at a time by layout/pcells.py in
the kit's KLayout Python ($PYTHON_EXE) into build/pcells/, and placed here
with gdstk. Each block lands in build/gds/CELL.gds with its ports labelled on
metal in its top cell. Nothing here routes by itself: every wire is drawn.
"""

import fcntl
import math
import os
import subprocess
import sys
import tempfile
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

        # Generate one PCell at a time, each in a temp folder of its own: the
        # kit's library writes and deletes a fixed file in the temp folder when
        # it loads, so overlapping runs failed, also from two copies of the
        # project.
        PCELLS.mkdir(parents=True, exist_ok=True)
        with open(PCELLS / ".lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not path.exists():
                with tempfile.TemporaryDirectory() as scratch:
                    subprocess.run(args, check=True, env=dict(os.environ, TMPDIR=scratch))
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


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(cell, x, y, low, high):
    """Vias from Metal<low> up to Metal<high> at (x, y), with 0.4 um pads."""
    for level in range(low, high + 1):
        box(cell, f"Metal{level}", x, y, 0.4, 0.4)
        if level < high:
            box(cell, f"Via{level}", x, y, 0.19, 0.19)


def gate_contact(cell, x, y, via_y):
    """Poly contact at (x, y) and a Via1 at (x, via_y) on one Metal1 pad."""
    box(cell, "GatPoly", x, y, 0.3, 0.3)
    box(cell, "Cont", x, y, 0.16, 0.16)
    cut(cell, "Via1", x, via_y)
    rect(cell, "Metal1", x - 0.15, min(y - 0.13, via_y - 0.145),
         x + 0.15, max(y + 0.13, via_y + 0.145))


def cut(cell, layer, x, y):
    """A 0.19 um via cut centred on (x, y)."""
    box(cell, layer, x, y, 0.19, 0.19)


# lower ring

# ring_lo stage pitch and the centre line of its Metal2 links
LO_PITCH = 4.0
STAGES = 5
LO_LINK = 14.56


def link_pad(cell, x):
    """Via1 on the link line with its Metal2 landing."""
    cut(cell, "Via1", x, LO_LINK)
    rect(cell, "Metal2", x - 0.145, LO_LINK - 0.14, x + 0.145, LO_LINK + 0.14)


def ring_lo_stage():
    cell = gdstk.Cell("teadub_ring_lo_stage")

    # Fold PF into two halves of 24 fingers
    half = device("pmos", w="12u", l="0.13u", ng=24)
    for x in (0.9, 1.94):
        place(cell, half, x, 0, rotation=math.pi / 2)
    rect(cell, "NWell", 0.09, -1.49, 2.25, 12.85)

    # Contact the gate strap only at its top end. Metal1 along the whole strap
    # would add about 2 fF from each ring node to the PF drain and source ends.
    rect(cell, "GatPoly", 1.02, 0.34, 1.32, 12.285)
    for finger in (22, 23):
        y = 0.405 + 0.51 * finger
        rect(cell, "Cont", 1.09, y - 0.08, 1.25, y + 0.08)
    rect(cell, "Metal1", 1.09, 11.495, 1.25, 13.18)

    # Run the PF drains out to the VSS bars
    rect(cell, "Metal1", 0.0, -0.25, 0.2, 11.96)
    rect(cell, "Metal1", 2.14, -0.25, 2.34, 13.58)
    for strip in range(1, 25, 2):
        y = 0.07 + 0.51 * strip
        rect(cell, "Metal1", 0.2, y, 0.4, y + 0.16)
        rect(cell, "Metal1", 1.94, y, 2.14, y + 0.16)

    # Collect the PF sources (LD) on Metal2
    for strip in range(0, 25, 2):
        y = 0.15 + 0.51 * strip
        for x in (0.65, 1.69):
            rect(cell, "Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
            cut(cell, "Via1", x, y)
    rect(cell, "Metal2", 0.5, 0.005, 0.8, 12.535)
    rect(cell, "Metal2", 1.54, 0.005, 1.84, 12.535)
    rect(cell, "Metal2", 0.5, 12.235, 1.84, 12.535)

    # Stack NI and PI on one gate line
    place(cell, device("nmos", w="0.75u", l="0.3u", ng=1), 0.34, 13.16)
    place(cell, device("pmos", w="3u", l="0.13u", ng=1), 0.425, 15.21)
    rect(cell, "Metal1", 0.41, 12.38, 0.57, 13.18)
    rect(cell, "Metal1", 1.005, 13.58, 1.25, 15.28)
    rect(cell, "GatPoly", 0.68, 13.78, 0.98, 14.96)
    rect(cell, "GatPoly", 0.765, 14.88, 0.895, 15.08)

    # Contact the input left of the gate line
    rect(cell, "GatPoly", 0.38, 14.41, 0.98, 14.71)
    rect(cell, "Cont", 0.45, 14.48, 0.61, 14.64)
    rect(cell, "Metal1", 0.425, 14.335, 0.635, 14.785)
    link_pad(cell, 0.53)

    # Take the output from the NI and PI drains
    link_pad(cell, 1.13)

    # Place NF beside PF, its gate contacted on the link line
    place(cell, device("nmos", w="12u", l="0.5u", ng=1), 2.56, 2.33)
    rect(cell, "GatPoly", 2.9, 14.43, 3.4, 14.71)
    rect(cell, "Cont", 3.07, 14.48, 3.23, 14.64)
    rect(cell, "Metal1", 3.045, 14.335, 3.255, 14.785)
    link_pad(cell, 3.15)

    # Join the PI and NF sources (LU)
    rect(cell, "Metal1", 0.495, 18.13, 0.655, 18.59)
    rect(cell, "Metal1", 0.495, 18.43, 2.79, 18.59)
    rect(cell, "Metal1", 2.63, 14.23, 2.79, 18.59)

    # Run the NF drain up to the VIN rail
    rect(cell, "Metal1", 3.51, 14.23, 3.67, 18.93)

    # Tie the PF well, the substrate and the PI well
    place(cell, device("ntap1", w="1u", l="1u"), 0.67, -1.25)
    place(cell, device("ptap1", w="1u", l="1u"), 2.65, -1.25)
    place(cell, device("ptap1", w="0.7u", l="0.7u"), 1.6, 13.18)
    place(cell, device("ntap1", w="1u", l="1u"), 1.6, 18.83)
    return cell


def draw_ring_lo():
    top = gdstk.Cell("teadub_ring_lo")
    stage = ring_lo_stage()
    width = STAGES * LO_PITCH

    # Place the stages in one orientation
    for k in range(STAGES):
        place(top, stage, k * LO_PITCH, 0)

    # Draw the rails and the shared PI well
    rect(top, "Metal1", 0, -1.25, width, -0.25)
    rect(top, "Metal1", 0, 18.83, width, 19.83)
    rect(top, "NWell", 0, 14.9, width, 20.07)
    port(top, "Metal1", "VSS", 0.5, -0.75)
    port(top, "Metal1", "VIN", 0.5, 19.33)

    # Link each stage to the gates of the next
    for k in range(STAGES):
        end = min((k + 1) * LO_PITCH + 0.675, width)
        rect(top, "Metal2", k * LO_PITCH + 0.985, LO_LINK - 0.14, end, LO_LINK + 0.14)
        port(top, "Metal2", f"A{k + 1}", k * LO_PITCH + 2.5, LO_LINK)

    # Return A5 to stage 1 on Metal3 over the VIN rail
    rect(top, "Metal2", 0, LO_LINK - 0.14, 0.675, LO_LINK + 0.14)
    for x in (0.145, width - 0.145):
        cut(top, "Via2", x, LO_LINK)
        rect(top, "Metal3", x - 0.145, LO_LINK - 0.145, x + 0.145, 19.48)
    rect(top, "Metal3", 0, 19.18, width, 19.48)
    return top


# upper ring

# ring_hi stage pitch
HI_PITCH = 34.6
QUARTER_TURN = math.pi / 2


def pad_via(cell, level, x, y):
    """Via from Metal<level> to the metal above, with landing pads."""
    low = 0.3 if level == 1 else 0.4
    box(cell, f"Metal{level}", x, y, low, low)
    cut(cell, f"Via{level}", x, y)
    box(cell, f"Metal{level + 1}", x, y, 0.4, 0.4)


def ring_hi_stage():
    cell = gdstk.Cell("teadub_ring_hi_stage")
    feedback_n = device("nmos", w="16u", l="3u", ng=1)
    input_p = device("pmos", w="8u", l="0.3u", ng=1)
    input_n = device("nmos", w="2u", l="1u", ng=1)
    feedback_p = device("pmos", w="32u", l="0.13u", ng=64)

    # draw the VIN well for XPF and the VHIGH well for XPI
    rect(cell, "NWell", 0, -0.3, HI_PITCH, 2.45)
    rect(cell, "NWell", 0.4, 4.39, 9.6, 7.5)

    # place the well taps under VIN and VHIGH
    place(cell, device("ntap1", w="1u", l="32u"), 33.0, 0, rotation=QUARTER_TURN)
    place(cell, device("ntap1", w="1u", l="8u"), 9.0, 6.25, rotation=QUARTER_TURN)

    # The substrate tie sits 0.5 um above the VHIGH tap's nBuLay rather than
    # the 0.24 um that NW.f allows, because NBL.f counts it as unrelated P+.
    place(cell, device("ptap1", w="1u", l="33u"), 33.8, 8.0, rotation=QUARTER_TURN)

    # place XPF and join its gates under the output bar
    place(cell, feedback_p, 0.8, 1.6)
    rect(cell, "GatPoly", 1.14, 2.22, 33.4, 2.64)
    rect(cell, "Metal1", 0.8, 2.31, 30.5, 2.57)
    for i in range(29):
        x = 1.4 + 1.02 * i
        rect(cell, "Cont", x, 2.36, x + 0.16, 2.52)

    # drop XPF drains to VIN and lift sources to the HD bar
    rect(cell, "Metal2", 0.8, 1.7, 33.74, 2.0)
    for j in range(65):
        x = 0.95 + 0.51 * j
        if j % 2:
            rect(cell, "Metal1", x - 0.08, 0.9, x + 0.08, 2.1)
        else:
            rect(cell, "Metal1", x - 0.145, 1.6, x + 0.145, 2.1)
            rect(cell, "Via1", x - 0.095, 1.755, x + 0.095, 1.945)

    # place XPI, XNI and XNF with their gates along the row
    place(cell, input_p, 9.2, 4.7, rotation=QUARTER_TURN)
    place(cell, input_n, 12.2, 2.8, rotation=QUARTER_TURN)
    place(cell, feedback_n, 29.2, 2.8, rotation=QUARTER_TURN)

    # contact the input and run poly on to the XNI gate
    rect(cell, "GatPoly", 0.55, 4.98, 1.1, 5.4)
    rect(cell, "Cont", 0.66, 5.11, 0.82, 5.27)
    rect(cell, "Metal1", 0.61, 5.06, 0.87, 5.32)
    rect(cell, "GatPoly", 9.3, 5.04, 9.9, 5.34)
    rect(cell, "GatPoly", 9.6, 3.14, 9.9, 5.34)
    rect(cell, "GatPoly", 9.6, 3.14, 10.1, 4.14)

    # tie the XNF gate to the XPF poly bar
    rect(cell, "GatPoly", 29.3, 2.22, 29.8, 6.14)

    # drop the XPI and XNI drains to the output bar
    rect(cell, "Metal1", 5.0, 2.31, 5.3, 4.93)
    rect(cell, "Metal1", 10.3, 2.31, 12.1, 3.03)

    # take the XNI source down to the HD bar
    rect(cell, "Metal1", 12.15, 4.18, 12.65, 4.48)
    rect(cell, "Via1", 12.305, 4.235, 12.495, 4.425)
    rect(cell, "Metal2", 12.2, 1.7, 12.6, 4.48)

    # route HU from XPI over XNI to XNF
    rect(cell, "Metal1", 8.7, 5.45, 9.1, 5.75)
    rect(cell, "Via1", 8.805, 5.505, 8.995, 5.695)
    rect(cell, "Metal1", 13.3, 2.8, 13.7, 3.1)
    rect(cell, "Via1", 13.405, 2.855, 13.595, 3.045)
    rect(cell, "Metal2", 8.7, 5.45, 13.65, 5.75)
    rect(cell, "Metal2", 13.35, 2.8, 13.65, 5.75)

    # raise the output at the right end
    rect(cell, "Metal1", 30.2, 2.31, 30.5, 5.32)
    return cell


def draw_ring_hi():
    top = gdstk.Cell("teadub_ring_hi")
    unit = ring_hi_stage()
    for k in range(5):
        place(top, unit, k * HI_PITCH, 0)

    # draw the rails
    left, right = -0.8, 5 * HI_PITCH
    rect(top, "Metal1", left, 0, right, 1.0)
    rect(top, "Metal1", left, 6.25, right, 7.25)
    rect(top, "Metal1", left, 8.0, right, 9.0)
    port(top, "Metal1", "VIN", 0.5 * right, 0.5)
    port(top, "Metal1", "VHIGH", 0.5 * right, 6.75)
    port(top, "Metal1", "VSS", 0.5 * right, 8.5)

    # link T1..T4 to the next stage
    for k in range(4):
        x = k * HI_PITCH
        rect(top, "Metal1", x + 30.2, 5.06, x + HI_PITCH + 0.87, 5.32)
        port(top, "Metal1", f"T{k + 1}", x + 32.0, 5.19)

    # Return T5 to stage 1 on Metal3 over the VSS rail, which keeps it off the
    # links of the other phases.
    x5 = 4 * HI_PITCH + 30.35
    for x in (x5, -0.55):
        pad_via(top, 1, x, 5.19)
        rect(top, "Metal2", x - 0.15, 5.19, x + 0.15, 8.5)
        pad_via(top, 2, x, 8.5)
    rect(top, "Metal1", -0.7, 5.06, 0.87, 5.32)
    rect(top, "Metal3", -0.75, 8.35, x5 + 0.2, 8.65)
    port(top, "Metal3", "T5", 2 * HI_PITCH, 8.5)
    return top


# switches and capacitors

# set the unit pitch, the centre tap of a 2x2 group and the array origin
SC_PITCH = 29.4
CENTRE = (25.8 + SC_PITCH) / 2
ARRAY_Y = 17.5
JOG_Y = 16.0

# place rails and the switch row by y
VSS_Y, VIN_Y, VHIGH_Y = -0.9, 4.4, 10.3
T_Y = {1: 11.4, 2: 12.2, 3: 13.0, 4: 13.8, 5: 14.6}
SWITCH_Y = 5.2
PRECHARGE_Y = 6.0

# Bottom-plate drivers sit side by side in this order, so each pair of
# neighbours shares a phase and only A5 spans the cluster.
DRIVER_ORDER = (1, 3, 5, 2, 4)
DRIVER_PITCH = 4.8

# A1 to A4 share one track in the order A2, A4, A1, A3, so phases two apart
# sit side by side. Those swing nearly together, and their coupling costs the
# ring less than a neighbour's would.
A_Y = {2: -2.4, 4: -2.4, 1: -2.4, 3: -2.4, 5: -3.8}

# run the bottom plates out of the cluster on Metal4 by y
B_Y = {1: 1.05, 4: 1.05, 2: 2.05, 3: 2.05, 5: 2.05}
B_WIDTH = 0.4


def gate_columns(cell, nmos, pmos, spacing, nmos_top, pmos_y, contact_y, via_y):
    """NMOS under PMOS at x = 0 and x = spacing, each column on one gate."""
    for x in (0.0, spacing):
        place(cell, nmos, x, 0)
        place(cell, pmos, x, pmos_y)
        rect(cell, "GatPoly", x + 0.34, nmos_top, x + 0.64, pmos_y)
        gate_contact(cell, x + 0.49, contact_y, via_y)


def driver():
    """Bottom-plate driver: PMOS pair from VIN over NMOS pair to VSS."""
    cell = gdstk.Cell("teadub_sc_driver")
    nmos = device("nmos", w="0.3u", l="0.5u", ng=1)
    pmos = device("pmos", w="1.5u", l="0.3u", ng=1)

    # place the outer pair at x = 0 and the inner pair at x = 1.6
    gate_columns(cell, nmos, pmos, 1.6, 0.3, 2.0, 1.0, 0.7)

    # Join the PMOS implants, since the two sit closer than pSD.b allows.
    rect(cell, "pSD", -0.18, 1.7, 2.76, 3.8)

    # link the series pairs
    rect(cell, "Metal1", 0.95, 0, 1.83, 0.3)
    rect(cell, "Metal1", 0.75, 2.0, 1.83, 2.3)

    # join the output for the bottom-plate strap
    rect(cell, "Metal1", 2.55, 0, 2.85, 2.3)
    rect(cell, "Metal1", 2.35, 2.0, 2.85, 2.3)
    rect(cell, "Metal1", 2.55, 0.85, 3.3, 1.25)
    stack(cell, 3.1, 1.05, 1, 4)

    # tie sources and well to the rails
    rect(cell, "Metal1", 0.07, VSS_Y, 0.23, 0)
    rect(cell, "Metal1", 0.07, 3.5, 0.23, VIN_Y)
    place(cell, device("ptap1", w="1u", l="0.3u"), -0.5, VSS_Y - 0.15)
    place(cell, device("ntap1", w="1u", l="1u"), -1.6, 2.5)
    rect(cell, "Metal1", -1.52, 2.53, -0.68, VIN_Y)
    rect(cell, "NWell", -1.84, 1.69, 2.89, 3.81)
    return cell


def switch():
    """Top-plate switch pair: NMOS pair to VIN under PMOS pair to VHIGH."""
    cell = gdstk.Cell("teadub_sc_switch")
    nmos = device("nmos", w="1u", l="1u", ng=1)
    pmos = device("pmos", w="1.5u", l="0.3u", ng=1)

    # place the outer pair at x = 0 and the inner pair at x = 2.2
    gate_columns(cell, nmos, pmos, 2.2, 1.0, 2.7, 1.75, 2.1)

    # link the series pairs
    rect(cell, "Metal1", 1.45, 0, 2.43, 0.3)
    rect(cell, "Metal1", 0.75, 2.7, 2.43, 3.0)

    # join the output for the T rail
    rect(cell, "Metal1", 3.65, 0, 3.95, 3.0)
    rect(cell, "Metal1", 2.95, 2.7, 3.95, 3.0)
    cut(cell, "Via1", 3.8, 1.5)

    # tie sources and well to the rails
    rect(cell, "Metal1", 0.07, VIN_Y - SWITCH_Y, 0.23, 0)
    rect(cell, "Metal1", 0.07, 4.2, 0.23, VHIGH_Y - SWITCH_Y)
    place(cell, device("ntap1", w="1u", l="1u"), -1.6, 3.2)
    rect(cell, "Metal1", -1.52, 3.23, -0.68, VHIGH_Y - SWITCH_Y)
    rect(cell, "NWell", -1.84, 2.39, 3.49, 4.51)

    # drop the substrate tie to the VSS rail on Metal2
    place(cell, device("ptap1", w="1u", l="0.3u"), -1.5, 0.35)
    cut(cell, "Via1", -1.0, 0.5)
    cut(cell, "Via1", -1.0, VSS_Y - SWITCH_Y)
    rect(cell, "Metal2", -1.15, VSS_Y - SWITCH_Y - 0.15, -0.85, 0.65)
    return cell


def group():
    """Four flying units around a centre tap for both plates."""
    cell = gdstk.Cell("teadub_sc_group")
    unit = device("cmim", w="25.8u", l="25.8u")
    for col in range(2):
        for row in range(2):
            place(cell, unit, col * SC_PITCH, row * SC_PITCH)
    low, high, c = -0.6, SC_PITCH + 26.4, CENTRE

    # join the plates, leaving a hole for the top-plate tap
    rect(cell, "Metal5", low, low, high, c - 1.1)
    rect(cell, "Metal5", low, c + 1.1, high, high)
    rect(cell, "Metal5", low, c - 1.1, c - 1.1, c + 1.1)
    rect(cell, "Metal5", c + 1.1, c - 1.1, high, c + 1.1)
    rect(cell, "TopMetal1", 0.3, 0.3, SC_PITCH + 25.5, SC_PITCH + 25.5)

    # take the top plate down through the hole to a Metal3 strap
    box(cell, "Metal5", c, c, 1.0, 1.0)
    box(cell, "TopVia1", c, c, 0.42, 0.42)
    box(cell, "Metal4", c, c, 1.0, 1.0)
    for dx in (-0.255, 0.255):
        for dy in (-0.255, 0.255):
            cut(cell, "Via4", c + dx, c + dy)
            cut(cell, "Via3", c + dx, c + dy)
    rect(cell, "Metal3", c - 0.4, low, c + 0.4, c + 0.5)

    # take the bottom plate down below the hole to a Metal4 strap
    for dx in (-0.205, 0.205):
        cut(cell, "Via4", c + dx, c - 1.5)
    rect(cell, "Metal4", c - 0.4, low, c + 0.4, c - 1.1)
    return cell


def shared_column(rows, top_y, exits):
    """Store or input units in one column, plates joined, taps at the bottom."""
    cell = gdstk.Cell(f"teadub_sc_shared{rows}")
    unit = device("cmim", w="25.8u", l="25.8u")
    for row in range(rows):
        place(cell, unit, 0, row * SC_PITCH)
    top = (rows - 1) * SC_PITCH
    rect(cell, "Metal5", -0.6, -0.6, 26.4, top + 26.4)
    rect(cell, "TopMetal1", 0.3, 0.3, 25.5, top + 25.5)
    top_x, bottom_x = exits

    # bring the top plate past the sheet onto its own Metal5 pad
    rect(cell, "TopMetal1", top_x - 0.82, -2.9, top_x + 0.82, 1.0)
    rect(cell, "Metal5", top_x - 0.5, -3.2, top_x + 0.5, -1.2)
    box(cell, "TopVia1", top_x, -2.2, 0.42, 0.42)
    stack(cell, top_x, -2.2, 4, 5)
    rect(cell, "Metal4", top_x - 0.3, top_y - ARRAY_Y, top_x + 0.3, -2.2)
    stack(cell, top_x, top_y - ARRAY_Y, 1, 4)

    # take the bottom plate down to VSS
    stack(cell, bottom_x, -0.3, 4, 5)
    rect(cell, "Metal4", bottom_x - 0.3, VSS_Y - ARRAY_Y, bottom_x + 0.3, -0.3)
    stack(cell, bottom_x, VSS_Y - ARRAY_Y, 1, 4)
    return cell


def precharge():
    """Diode-connected NMOS from VIN to VHIGH, with its own substrate tie."""
    cell = gdstk.Cell("teadub_sc_precharge")
    place(cell, device("nmos", w="0.15u", l="0.3u", ng=1), 0, 0)
    y = PRECHARGE_Y

    # tie gate and drain to VIN and the source to VHIGH
    rect(cell, "GatPoly", 0.30, -0.9, 0.67, -0.1)
    box(cell, "Cont", 0.45, -0.75, 0.16, 0.16)
    rect(cell, "Metal1", 0.07, -0.88, 0.58, -0.62)
    rect(cell, "Metal1", 0.07, VIN_Y - y, 0.23, 0.28)
    rect(cell, "Metal1", 0.81, 0.02, 0.97, VHIGH_Y - y)

    # drop the substrate tie to the VSS rail
    place(cell, device("ptap1", w="1u", l="0.3u"), -1.4, 0)
    cut(cell, "Via1", -0.9, 0.15)
    cut(cell, "Via1", -0.9, VSS_Y - y)
    rect(cell, "Metal2", -1.05, VSS_Y - y - 0.15, -0.75, 0.3)
    return cell


def draw_sc():
    top = gdstk.Cell("teadub_sc")
    drv, sw, grp = driver(), switch(), group()
    tap = {k: 2 * (k - 1) * SC_PITCH + CENTRE for k in range(1, 6)}
    sw_x = {k: tap[k] + 3.4 for k in tap}
    a_taps = {j: [] for j in tap}
    t_taps = {j: [] for j in tap}

    # place group k with its switch pair
    for k in tap:
        after, before = k % 5 + 1, (k - 2) % 5 + 1
        place(top, grp, 2 * (k - 1) * SC_PITCH, ARRAY_Y)
        place(top, sw, sw_x[k], SWITCH_Y)

        # jog the top-plate strap aside and drop it onto its T rail
        x = tap[k] + 1.5
        rect(top, "Metal3", tap[k] - 0.4, JOG_Y - 0.4, x + 0.4, ARRAY_Y - 0.6)
        cut(top, "Via3", x, JOG_Y)
        rect(top, "Metal4", x - 0.4, T_Y[k] - 0.3, x + 0.4, JOG_Y + 0.4)
        cut(top, "Via3", x, T_Y[k])
        t_taps[k].append(x)

        # raise the switch gates and output to the T rails
        for dx, plate in ((0.49, before), (2.69, after), (3.8, k)):
            x = sw_x[k] + dx
            bottom = SWITCH_Y + (1.35 if plate == k else 1.95)
            rect(top, "Metal2", x - 0.15, bottom, x + 0.15, T_Y[plate] + 0.2)
            cut(top, "Via2", x, T_Y[plate])
            t_taps[plate].append(x)

    # Cluster the drivers under group 3, with driver 3's output 1.8 um right
    # of its tap. Switch 3's Metal2 drop to VSS then passes between drivers 3
    # and 5, over 1.2 um from either A4 gate drop.
    first_x = tap[3] + 1.8 - 3.1 - DRIVER_PITCH
    drv_x = {k: first_x + i * DRIVER_PITCH for i, k in enumerate(DRIVER_ORDER)}
    out_x = {k: drv_x[k] + 3.1 for k in drv_x}
    for k in DRIVER_ORDER:
        after, before = k % 5 + 1, (k - 2) % 5 + 1
        place(top, drv, drv_x[k], 0)

        # drop the driver gates to the A rails
        for dx, phase in ((0.49, before), (2.09, after)):
            x = drv_x[k] + dx
            rect(top, "Metal2", x - 0.15, A_Y[phase] - 0.2, x + 0.15, 0.85)
            cut(top, "Via2", x, A_Y[phase])
            a_taps[phase].append(x)

    # merge the driver wells
    rect(top, "NWell", drv_x[DRIVER_ORDER[0]] - 1.84, 1.69, drv_x[DRIVER_ORDER[-1]] + 2.89, 3.81)

    # draw each ring rail only as long as its taps need
    for prefix, rails, taps, width in (("A", A_Y, a_taps, 0.24), ("T", T_Y, t_taps, 0.3)):
        for j, y in rails.items():
            left, right = min(taps[j]) - 0.3, max(taps[j]) + 0.3
            rect(top, "Metal3", left, y - width / 2, right, y + width / 2)
            port(top, "Metal3", f"{prefix}{j}", left + 0.15, y)

    # run each bottom-plate strap down to its track
    half = B_WIDTH / 2
    for k in tap:
        rect(top, "Metal4", tap[k] - 0.4, B_Y[k] - half, tap[k] + 0.4, ARRAY_Y - 0.6)

    # run B1 and B4 level with their outputs
    rect(top, "Metal4", tap[1] - 0.4, B_Y[1] - half, out_x[1] + half, B_Y[1] + half)
    rect(top, "Metal4", out_x[4] - half, B_Y[4] - half, tap[4] + 0.4, B_Y[4] + half)

    # jog B3 back to its tap clear of the driver gates
    rect(top, "Metal4", out_x[3] - half, 1.05 - half, out_x[3] + half, B_Y[3] + half)
    rect(top, "Metal4", tap[3] - 0.4, B_Y[3] - half, out_x[3] + half, B_Y[3] + half)

    # bridge B2 on Metal5 over the outputs of drivers 5 and 3, then turn left
    drop_x = tap[3] - 1.6
    stack(top, out_x[2], 1.05, 4, 5)
    stack(top, drop_x, 1.05, 4, 5)
    rect(top, "Metal5", drop_x - half, 1.05 - half, out_x[2] + half, 1.05 + half)
    rect(top, "Metal4", drop_x - half, 1.05 - half, drop_x + half, B_Y[2] + half)
    rect(top, "Metal4", tap[2] - 0.4, B_Y[2] - half, drop_x + half, B_Y[2] + half)

    # run B5 right and bridge it on Metal5 over the B4 strap
    y = B_Y[5]
    rect(top, "Metal4", out_x[5] - half, 1.05 - half, out_x[5] + half, y + half)
    rect(top, "Metal4", out_x[5] - half, y - half, tap[4] - 1.2 + half, y + half)
    stack(top, tap[4] - 1.2, y, 4, 5)
    stack(top, tap[4] + 1.2, y, 4, 5)
    rect(top, "Metal5", tap[4] - 1.2 - half, y - half, tap[4] + 1.2 + half, y + half)
    rect(top, "Metal4", tap[4] + 1.2 - half, y - half, tap[5] + 0.4, y + half)

    # place the input units left of the array and the store unit right of it
    inputs_x, store_x = -SC_PITCH, 10 * SC_PITCH
    place(top, shared_column(2, VIN_Y, (8.9, 16.9)), inputs_x, ARRAY_Y)
    place(top, shared_column(1, VHIGH_Y, (8.9, 16.9)), store_x, ARRAY_Y)

    # place the precharge right of stage 5
    pre_x = sw_x[5] + 7.8
    place(top, precharge(), pre_x, PRECHARGE_Y)

    # draw the supply rails
    rect(top, "Metal1", inputs_x + 8.4, VIN_Y - 0.3, pre_x + 0.5, VIN_Y + 0.3)
    rect(top, "Metal1", inputs_x + 16.4, VSS_Y - 0.3, store_x + 17.4, VSS_Y + 0.3)
    rect(top, "Metal1", sw_x[1] - 2.0, VHIGH_Y - 0.3, store_x + 9.4, VHIGH_Y + 0.3)
    port(top, "Metal1", "VIN", inputs_x + 8.9, VIN_Y)
    port(top, "Metal1", "VSS", inputs_x + 16.9, VSS_Y)
    port(top, "Metal1", "VHIGH", store_x + 8.9, VHIGH_Y)
    return top


BLOCKS = {
    "teadub_ring_lo": draw_ring_lo,
    "teadub_ring_hi": draw_ring_hi,
    "teadub_sc": draw_sc,
}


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
