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

# centre lines of the VSS strap and the NW rail in the bottom rail's band
LO_VSS_STRAP = -1.07
LO_NW_RAIL = -0.45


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

    # The PF well tie sits in the VSS rail's band, so the Metal1 rail stops
    # short of it on both sides. VSS crosses it on a Metal2 strap along the
    # band's lower edge, and the tie rises to the NW rail on Metal3.
    rect(cell, "Metal1", 0.0, -1.25, 0.45, -0.25)
    rect(cell, "Metal1", 1.9, -1.25, LO_PITCH, -0.25)
    for x in (0.225, 2.04):
        cut(cell, "Via1", x, LO_VSS_STRAP)
    cut(cell, "Via1", 1.17, LO_NW_RAIL)
    box(cell, "Metal2", 1.17, LO_NW_RAIL, 0.4, 0.4)
    cut(cell, "Via2", 1.17, LO_NW_RAIL)
    return cell


def draw_ring_lo():
    top = gdstk.Cell("teadub_ring_lo")
    stage = ring_lo_stage()
    width = STAGES * LO_PITCH

    # Place the stages in one orientation
    for k in range(STAGES):
        place(top, stage, k * LO_PITCH, 0)

    # Draw the rails and the shared PI well
    rect(top, "Metal2", 0, LO_VSS_STRAP - 0.15, width, LO_VSS_STRAP + 0.15)
    rect(top, "Metal3", 0, LO_NW_RAIL - 0.2, width, LO_NW_RAIL + 0.2)
    rect(top, "Metal1", 0, 18.83, width, 19.83)
    rect(top, "NWell", 0, 14.9, width, 20.07)
    port(top, "Metal2", "VSS", 0.5, LO_VSS_STRAP)
    port(top, "Metal3", "NW", 0.5, LO_NW_RAIL)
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


# light-load speed control

# The block keeps ring_lo's rail heights, so that ring_lo's VSS and VIN rails
# run straight on into it. Its area (x0, y0, x1, y1) spans those rails and is
# kept free in the macro.
SPEED_AREA = (0.0, -1.3, 25.5, 19.83)
SPEED_WIDTH = 25.2
SPEED_NW_Y = 0.05
SPEED_VHIGH_X = 3.35

# divider columns by x and rows by y, top row first
DIVIDER_X = [1.5 + 4.93 * k for k in range(5)]
DIVIDER_ROWS = (17.0, 12.72, 8.44)

# NMOS row, its gate bars and the gate vias above them
SPEED_NMOS_Y = 0.6
SPEED_BAR_Y = 1.45
SPEED_GATE_VIA = 1.75

# NMOS chains on shared diffusion: left x, width, pad nodes and gate nodes
SPEED_CHAINS = (
    (4.92, "0.45u", ("NW", "SO", "SO2", "VSS"), ("XA", "XA", "XA")),
    (7.35, "0.15u", ("XA", "SA", "VSS", "SB", "XB"), ("XA", "XA", "XB", "XB")),
    (10.53, "0.15u", ("PC", "SC", "VSS", "SD", "GD"), ("XB", "XB", "GD", "GD")),
    (13.71, "0.15u", ("G", "SG", "VSS", "SW2", "SW1", "NW"), ("GD", "GD", "G", "G", "G")),
)

# PMOS row: wells by their left device, and the input pairs' row
VHIGH_WELL_X, VHIGH_WELL_Y = 0.8, 2.55
PAIR_Y = 2.5
TL_PAIR_X, TC_PAIR_X = 7.35, 15.15
START_X = 23.0

# input pairs: left x, widths and gate nodes, left device first
SPEED_PAIRS = (
    (TL_PAIR_X, ("0.15u", "0.18u"), ("TAP", "VIN")),
    (TC_PAIR_X, ("0.16u", "0.15u"), ("TAP", "VIN")),
)

# gate vias of the pairs: TAP rises to Metal3, VIN stays on Metal2 above it
PAIR_TAP_Y, PAIR_VIN_Y = 3.6, 4.4


def divider_element():
    """One divider PMOS, its gate and well on its source, and its own tap."""
    cell = gdstk.Cell("teadub_speed_element")
    place(cell, device("pmos", w="1u", l="0.5u", ng=1), 0, 0)

    # tie the gate to the source above the channel
    rect(cell, "GatPoly", 0.34, 1.18, 0.84, 1.53)
    box(cell, "Cont", 0.59, 1.38, 0.16, 0.16)
    rect(cell, "Metal1", 0.07, 0.0, 0.23, 1.51)
    rect(cell, "Metal1", 0.07, 1.25, 0.72, 1.51)

    # tie the well on the source side
    place(cell, device("ntap1", w="0.6u", l="0.6u"), -1.0, 0.2)
    rect(cell, "Metal1", -0.92, 0.28, -0.48, 0.72)
    rect(cell, "Metal1", -0.92, 0.35, 0.23, 0.65)
    rect(cell, "NWell", -1.24, -0.31, 1.49, 1.31)

    # land source and drain on Metal2
    jumper(cell, 0.15, 0.5)
    jumper(cell, 1.03, 0.5)
    return cell


def speed_divider(top):
    """Fifteen elements in three rows, each row from left to right."""
    element = divider_element()
    for y in DIVIDER_ROWS:
        for k, x in enumerate(DIVIDER_X):
            place(top, element, x, y)
            if k < len(DIVIDER_X) - 1:
                row(top, "Metal2", y + 0.5, x + 1.03, DIVIDER_X[k + 1] + 0.15)

    # carry each row's last drain back to the next row's first source
    first, last = DIVIDER_X[0] + 0.15, DIVIDER_X[-1] + 1.03
    turn = last + 0.87
    for upper, lower, track in ((17.0, 12.72, 15.5), (12.72, 8.44, 11.2)):
        row(top, "Metal2", upper + 0.5, last, turn + 0.15)
        column(top, "Metal2", turn, upper + 0.5, track)
        row(top, "Metal2", track, turn + 0.15, first - 0.15)
        column(top, "Metal2", first, track, lower + 0.5)

    # tie XD15's source to the VHIGH riser
    y = DIVIDER_ROWS[0] + 1.38
    rect(top, "Metal1", DIVIDER_X[0] + 0.7, y - 0.13, SPEED_VHIGH_X + 0.2, y + 0.13)
    stack(top, SPEED_VHIGH_X, y, 1, 3)
    box(top, "Metal2", DIVIDER_X[0] + 0.15, DIVIDER_ROWS[0] + 0.5, 0.4, 0.4)


def speed_nmos(top):
    """NMOS stacks on shared diffusion, one gate bar for each gate node."""
    y = SPEED_NMOS_Y
    gates = {}
    for x0, width, pads, nodes in SPEED_CHAINS:
        wide = width == "0.45u"
        pitch, offset, poly_top = (0.51, 0.405, 0.63) if wide else (0.57, 0.435, 0.405)
        nmos = device("nmos", w=width, l="0.13u", ng=1)
        for i, node in enumerate(nodes):
            place(top, nmos, x0 + i * pitch, y)
            gate = x0 + offset + i * pitch
            rect(top, "GatPoly", gate - 0.065, y + poly_top - 0.01, gate + 0.065, y + 1.0)
            gates.setdefault(node, []).append(gate)

        # drop VSS to the rail and widen the inner pads to the Metal1 area rule
        for i, node in enumerate(pads):
            x = x0 + 0.15 + i * pitch
            if node == "VSS":
                rect(top, "Metal1", x - 0.08, -0.25, x + 0.08, y + 0.28)
            elif node in ("NW", "PC"):
                jumper(top, x, y + 0.15)
            elif node in ("XA", "XB", "GD", "G"):
                reach = SPEED_GATE_VIA if node == "G" else SPEED_BAR_Y
                rect(top, "Metal1", x - 0.08, y + 0.02, x + 0.08, reach)
            else:
                rect(top, "Metal1", x - 0.08, y - 0.15, x + 0.08, y + 0.45)

    # join each node's gates on one bar and contact it once
    contacts = {"XA": 7.5, "XB": 9.78, "GD": 12.96, "G": 15.3}
    for node, xs in gates.items():
        rect(top, "GatPoly", min(xs) - 0.065, y + 0.7, max(xs) + 0.065, y + 1.0)
        x = contacts[node]
        gate_contact(top, x, SPEED_BAR_Y, SPEED_GATE_VIA)
        box(top, "Metal2", x, SPEED_GATE_VIA, 0.29, 0.29)

    # G's own drain, under the GD bar
    jumper(top, 13.86, SPEED_GATE_VIA)


def pair_gates(x):
    return (x + 0.87, x + 3.15)


def input_pair(top, x, widths, nodes):
    """Two PMOS side by side in one orientation, on one tail and one well."""
    y = PAIR_Y
    place(top, device("pmos", w=widths[0], l="1u", ng=1), x, y)
    place(top, device("pmos", w=widths[1], l="1u", ng=1), x + 2.28, y)

    # contact both gates above and take both drains up to Metal2
    for gate, node in zip(pair_gates(x), nodes):
        rect(top, "GatPoly", gate - 0.15, y + 0.35, gate + 0.15, y + 0.6)
        if node == "TAP":
            gate_contact(top, gate, y + 0.68, PAIR_TAP_Y)
            stack(top, gate, PAIR_TAP_Y, 2, 3)
        else:
            gate_contact(top, gate, y + 0.68, PAIR_VIN_Y)
    for drain in (x + 0.15, x + 2.43):
        jumper(top, drain, y + 0.15)

    # join the sources and the tap under the drains
    rect(top, "Metal1", x + 1.39, y - 0.4, x + 1.79, y + 0.35)
    rect(top, "Metal1", x + 3.79, y - 0.4, x + 3.95, y + 0.28)
    place(top, device("ntap1", w="0.6u", l="0.6u"), x + 4.45, y)
    rect(top, "Metal1", x + 1.39, y - 0.4, x + 4.97, y - 0.2)
    rect(top, "Metal1", x + 4.53, y - 0.4, x + 4.97, y + 0.52)

    # The two sit closer than pSD.b allows, so their implants are joined.
    rect(top, "pSD", x + 1.9, y - 0.225, x + 2.12, y + 0.525)
    rect(top, "NWell", x - 0.31, y - 0.31, x + 5.29, y + 0.84)
    stack(top, x + 1.59, y + 0.15, 1, 4)


def speed_vhigh_well(top):
    """XPO and XPC on one gate, XMT and XCT2 above, all on VHIGH."""
    x, y = VHIGH_WELL_X, VHIGH_WELL_Y
    place(top, device("pmos", w="0.45u", l="2u", ng=1), x, y)
    place(top, device("pmos", w="0.15u", l="2u", ng=1), x - 0.03, y + 0.9)
    place(top, device("pmos", w="0.5u", l="0.5u", ng=1), x + 1.5, y + 1.85)
    place(top, device("pmos", w="0.75u", l="0.5u", ng=2), x + 2.9, y + 1.85)

    # Keep the well under 3 um tall: a wider well grows a generated nBuLay
    # that notches the tap's own under NBL.a.
    rect(top, "NWell", x - 0.34, y - 0.31, x + 5.27, y + 2.66)
    rect(top, "pSD", x - 0.21, y - 0.3, x + 2.89, y + 1.6)

    # join the XPO and XPC gates and tie them to XPC's drain (PC)
    rect(top, "GatPoly", x + 0.34, y + 0.63, x + 2.34, y + 0.795)
    box(top, "Cont", x + 1.34, y + 0.71, 0.16, 0.16)
    box(top, "Metal1", x + 1.34, y + 0.71, 0.26, 0.26)
    rect(top, "Metal1", x + 1.26, y + 0.58, x + 1.42, y + 1.62)
    rect(top, "Metal1", x + 0.04, y + 1.33, x + 1.42, y + 1.62)
    rect(top, "Metal1", x + 0.04, y + 0.92, x + 0.2, y + 1.62)
    jumper(top, x + 0.75, y + 1.475)

    # take XPO's drain (NW) up to Metal2
    jumper(top, x + 0.15, y + 0.225)

    # Tie the XMT and XCT2 gates to the VHIGH column. XCT2's fingers are
    # 0.375 um, so it sits apart from XMT and its gate ties sit lower.
    rect(top, "GatPoly", x + 1.84, y + 2.53, x + 2.34, y + 2.88)
    box(top, "Cont", x + 2.09, y + 2.73, 0.16, 0.16)
    rect(top, "Metal1", x + 1.96, y + 2.6, x + 2.64, y + 2.86)
    for gate in (x + 3.49, x + 4.37):
        rect(top, "GatPoly", gate - 0.25, y + 2.405, gate + 0.25, y + 2.755)
        box(top, "Cont", gate, y + 2.6, 0.16, 0.16)
    rect(top, "Metal1", x + 2.45, y + 2.47, x + 4.89, y + 2.73)
    for source in (x + 3.05, x + 4.81):
        rect(top, "Metal1", source - 0.08, y + 2.2, source + 0.08, y + 2.73)

    # collect the VHIGH sources and the tap on one Metal1 column
    rect(top, "Metal1", x + 2.45, y, x + 2.64, y + 2.86)
    place(top, device("ntap1", w="0.6u", l="0.6u"), x + 3.2, y + 0.4)
    rect(top, "Metal1", x + 3.28, y + 0.48, x + 3.72, y + 0.92)
    rect(top, "Metal1", x + 2.45, y + 0.55, x + 3.5, y + 0.85)
    stack(top, SPEED_VHIGH_X, y + 0.7, 1, 3)

    # lift the tails TL and TC
    stack(top, x + 1.65, y + 2.1, 1, 4)
    stack(top, x + 3.93, y + 2.05, 1, 3)


def speed_start(top):
    """XST in a VIN well of its own, its gate on VHIGH."""
    x, y = START_X, PAIR_Y
    place(top, device("pmos", w="0.15u", l="0.13u", ng=1), x, y)
    gate = x + 0.435
    rect(top, "GatPoly", gate - 0.065, y + 0.35, gate + 0.065, y + 0.6)
    gate_contact(top, gate, y + 0.68, 3.6)
    stack(top, gate, 3.6, 2, 3)
    jumper(top, x + 0.15, y + 0.15)

    # tie the source and the well to VIN
    place(top, device("ntap1", w="0.6u", l="0.6u"), x + 1.35, y)
    rect(top, "Metal1", x + 1.43, y + 0.08, x + 1.87, y + 0.52)
    rect(top, "Metal1", x + 0.64, y + 0.02, x + 1.5, y + 0.28)
    jumper(top, x + 1.65, y + 0.3)
    rect(top, "NWell", x - 0.31, y - 0.31, x + 2.19, y + 0.84)


def cap_exit(top, x, y, cap_edge):
    """A top plate taken past its sheet to a Metal5 pad at (x, y), and down to Metal3."""
    low, high = sorted((y - 0.7 if cap_edge > y else y + 0.7, cap_edge))
    rect(top, "TopMetal1", x - 0.82, low, x + 0.82, high)
    rect(top, "Metal5", x - 0.5, y - 1.0, x + 0.5, y + 1.0)
    box(top, "TopVia1", x, y, 0.42, 0.42)
    stack(top, x, y, 3, 5)


def speed_caps(top):
    """XCT over the left of the divider and XCB over its right."""
    place(top, device("cmim", w="7u", l="7u"), 2.0, 9.5)
    place(top, device("cmim", w="6.5u", l="6.5u"), 16.0, 9.5)

    # XCT's top plate (VHIGH) lands on the riser, its sheet (TAP) on TAP's column
    cap_exit(top, SPEED_VHIGH_X, 18.7, 15.65)
    stack(top, 9.3, 12.0, 3, 5)

    # XCB's top plate (TAP) leaves downward, its sheet (VSS) meets XD1's drain
    cap_exit(top, 17.0, 7.3, 10.0)
    stack(top, 22.8, 9.4, 3, 5)


def speed_wires(top):
    x_vhigh = SPEED_VHIGH_X

    # NW from XPO and both ends of the NMOS row to the left edge
    row(top, "Metal2", SPEED_NW_Y, 0, 16.855)
    column(top, "Metal2", VHIGH_WELL_X + 0.15, SPEED_NW_Y, VHIGH_WELL_Y + 0.225)
    for x in (5.07, 16.71):
        column(top, "Metal2", x, SPEED_NW_Y, SPEED_NMOS_Y + 0.15)

    # XA, XB and G from the pairs' drains down to their gate vias
    for x in (7.5, 9.78):
        column(top, "Metal2", x, SPEED_GATE_VIA, PAIR_Y + 0.15)
    column(top, "Metal2", 15.3, SPEED_GATE_VIA, PAIR_Y + 0.15, width=0.4)
    row(top, "Metal2", SPEED_GATE_VIA, 13.86, 15.3, width=0.28)

    # GD under the gate vias from XC2's drain to its bar
    column(top, "Metal2", 12.96, 1.255, SPEED_GATE_VIA)
    row(top, "Metal2", 1.255, 12.81, 17.73, width=0.28)
    column(top, "Metal2", 17.58, 1.255, PAIR_Y + 0.15)

    # G on to XST's drain on Metal3
    stack(top, 15.3, 2.2, 2, 3)
    column(top, "Metal3", 15.3, SPEED_GATE_VIA, 2.2, width=0.4)
    stack(top, START_X + 0.15, SPEED_GATE_VIA, 2, 3)
    row(top, "Metal3", SPEED_GATE_VIA, 15.3, START_X + 0.15)
    column(top, "Metal2", START_X + 0.15, SPEED_GATE_VIA, PAIR_Y + 0.15)

    # PC from XNC1's drain to XPC on Metal3
    column(top, "Metal2", 10.68, SPEED_NMOS_Y + 0.15, 2.05)
    stack(top, 10.68, 2.05, 2, 3)
    stack(top, 1.55, 2.05, 2, 3)
    row(top, "Metal3", 2.05, 1.55, 10.68)
    column(top, "Metal2", 1.55, 2.05, VHIGH_WELL_Y + 1.475)

    # TL and TC from the VHIGH well's tails to the pairs on Metal4
    tail_y = VHIGH_WELL_Y + 2.1
    row(top, "Metal4", tail_y, VHIGH_WELL_X + 1.65, TL_PAIR_X + 1.59)
    column(top, "Metal4", TL_PAIR_X + 1.59, tail_y, PAIR_Y + 0.15)
    column(top, "Metal3", VHIGH_WELL_X + 3.93, tail_y, 5.5, width=0.4)
    stack(top, VHIGH_WELL_X + 3.93, 5.5, 3, 4)
    row(top, "Metal4", 5.5, VHIGH_WELL_X + 3.93, TC_PAIR_X + 1.59)
    column(top, "Metal4", TC_PAIR_X + 1.59, 5.5, PAIR_Y + 0.15)

    # TAP from the divider and both caps to the pair gates
    gates = {"TAP": [9.3], "VIN": []}
    for x, _, nodes in SPEED_PAIRS:
        for gate, node in zip(pair_gates(x), nodes):
            gates[node].append(gate)
    row(top, "Metal3", PAIR_TAP_Y, min(gates["TAP"]), max(gates["TAP"]))
    column(top, "Metal3", 9.3, PAIR_TAP_Y, DIVIDER_ROWS[1] + 0.5)
    stack(top, 9.3, DIVIDER_ROWS[1] + 0.5, 2, 3)
    row(top, "Metal3", 7.3, 9.3, 17.0)

    # VIN from the rail to XST and the pair gates
    x_vin = START_X + 1.65
    row(top, "Metal2", PAIR_VIN_Y, min(gates["VIN"]) - 0.15, x_vin + 0.15)
    column(top, "Metal2", x_vin, PAIR_Y + 0.3, 19.33)
    jumper(top, x_vin, 19.33)

    # VHIGH from the top edge to the VHIGH well, and on Metal4 to XST's gate
    column(top, "Metal3", x_vhigh, VHIGH_WELL_Y + 0.7, 19.83)
    stack(top, x_vhigh, 6.5, 3, 4)
    stack(top, START_X + 0.435, 6.5, 3, 4)
    row(top, "Metal4", 6.5, x_vhigh, START_X + 0.435)
    column(top, "Metal3", START_X + 0.435, 3.6, 6.5)

    # VSS from XD1's drain and XCB's sheet down to the rail
    x_vss = 24.1
    stack(top, DIVIDER_X[-1] + 1.03, DIVIDER_ROWS[2] + 0.5, 1, 3)
    rect(top, "Metal3", DIVIDER_X[-1] + 0.83, DIVIDER_ROWS[2] + 0.35, x_vss + 0.15, 9.6)
    column(top, "Metal3", x_vss, -0.75, 9.6)
    stack(top, x_vss, -0.75, 1, 3)


def draw_speed():
    top = gdstk.Cell("teadub_speed")
    width = SPEED_WIDTH

    # rails, with substrate ties under VSS
    rect(top, "Metal1", 0, -1.25, width, -0.25)
    rect(top, "Metal1", 0, 18.83, width, 19.83)
    for x in (2.0, 12.0, 21.0):
        place(top, device("ptap1", w="1u", l="1u"), x, -1.25)

    speed_divider(top)
    speed_nmos(top)
    speed_vhigh_well(top)
    for x, widths, nodes in SPEED_PAIRS:
        input_pair(top, x, widths, nodes)
    speed_start(top)
    speed_caps(top)
    speed_wires(top)

    port(top, "Metal1", "VSS", 0.5, -0.75)
    port(top, "Metal1", "VIN", 0.5, 19.33)
    port(top, "Metal2", "NW", 0.2, SPEED_NW_Y)
    port(top, "Metal3", "VHIGH", SPEED_VHIGH_X, 19.6)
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


# macro

# Place ring_lo under the driver cluster and ring_hi left of it, in one band
# below sc, and take the sc frame as the macro's.
LO_X, LO_Y = 139.0, -23.7
HI_X, HI_Y = -36.0, -11.03

# ring_lo phase links, their jog tracks over ring_lo and the sc gate drops
# they reach: (ring side x, track y, drop x), or no track for a straight drop
LO_LINK_Y = LO_Y + LO_LINK
PHASE_ROUTE = {
    1: (142.0, -8.5, 150.79),
    2: (144.39, None, 144.39),
    3: (150.0, -6.9, 155.59),
    4: (153.0, -7.7, 149.19),
}
DROP_BOTTOM = -2.6

# ring_hi top-plate risers by x, and the stage gaps that carry its supplies
T_RISER = {1: HI_X + 33.0, 2: 30.75, 3: HI_X + 2 * HI_PITCH + 31.0,
           4: HI_X + 3 * HI_PITCH + 31.0, 5: 45.0}
HI_GAP = [HI_X + 34.17 + m * HI_PITCH for m in range(4)]

# Tie ring_lo's rails up at the right of the cluster, clear of the phases.
LO_VIN_X, LO_VSS_X = 163.2, 165.2
VHIGH_PIN_X = 292.5

# teadub_speed sits right of ring_lo's rail risers, in the band down to the
# bottom edge
SPEED_X = 167.0

# pgood sits over C_store in the array's free corner, its PG port on the edge
PG_X, PG_Y = 297.4, 50.0


def t_rail_left(k):
    """Left end of sc's Metal3 rail for top plate T_k."""
    tap = 2 * (k - 1) * SC_PITCH + CENTRE
    switch_x = {j: 2 * (j - 1) * SC_PITCH + CENTRE + 3.4 for j in range(1, 6)}
    after_of, before_of = (k - 2) % 5 + 1, k % 5 + 1
    return min(tap + 1.5, switch_x[k] + 3.8, switch_x[after_of] + 2.69,
               switch_x[before_of] + 0.49) - 0.3


def column(cell, layer, x, y0, y1, width=0.3):
    rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def row(cell, layer, y, x0, x1, width=0.3):
    rect(cell, layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def wire_phases(top):
    """Phases from ring_lo's links to the gate drops of sc."""
    for k, (ring_x, track_y, drop_x) in PHASE_ROUTE.items():
        port(top, "Metal2", f"A{k}", drop_x, DROP_BOTTOM - 0.5)
        if track_y is None:
            column(top, "Metal2", ring_x, LO_LINK_Y, DROP_BOTTOM + 0.1)
            continue
        column(top, "Metal2", ring_x, LO_LINK_Y, track_y + 0.15)
        row(top, "Metal3", track_y, min(ring_x, drop_x) - 0.15, max(ring_x, drop_x) + 0.15)
        column(top, "Metal2", drop_x, track_y - 0.15, DROP_BOTTOM + 0.1)
        for x in (ring_x, drop_x):
            cut(top, "Via2", x, track_y)

    # drop A5 from ring_lo's return line onto its sc gate drop
    a5_x, a5_y = 139.59, LO_Y + 19.33
    cut(top, "Via2", a5_x, a5_y)
    rect(top, "Metal2", a5_x - 0.15, a5_y - 0.15, a5_x + 0.15, -3.9)
    port(top, "Metal2", "A5", a5_x, a5_y + 0.2)


def wire_plates(top):
    """Top plates from ring_hi's links up to sc's T rails."""
    link_y = HI_Y + 5.19
    for k in range(1, 5):
        x = T_RISER[k]
        pad_via(top, 1, x, link_y)
        column(top, "Metal2", x, link_y, T_Y[k] + 0.15)
        port(top, "Metal2", f"T{k}", x, VSS_Y + 2.0)
        cut(top, "Via2", x, T_Y[k])
        row(top, "Metal3", T_Y[k], x - 0.15, t_rail_left(k) + 1.0)

    # T5 leaves ring_hi on its Metal3 return line
    x, y = T_RISER[5], HI_Y + 8.5
    cut(top, "Via2", x, y)
    column(top, "Metal2", x, y - 0.15, T_Y[5] + 0.15)
    port(top, "Metal2", "T5", x, VSS_Y + 2.0)
    cut(top, "Via2", x, T_Y[5])


def wire_supplies(top, left, bottom):
    """Rails of the rings onto sc's rails, and the VIN, VSS and VHIGH pins."""

    # merge ring_hi's VSS rail with sc's across the gap
    rect(top, "Metal1", -13.0, HI_Y + 8.0, HI_X + 5 * HI_PITCH, VSS_Y + 0.3)

    # lift ring_hi's VIN and VHIGH rails in two stage gaps
    for x, y, rail_y in ((HI_GAP[2], HI_Y + 0.5, VIN_Y), (HI_GAP[3], HI_Y + 6.75, VHIGH_Y)):
        pad_via(top, 1, x, y)
        column(top, "Metal2", x, y, rail_y)
        pad_via(top, 1, x, rail_y)

    # run ring_lo's rails out right and up to sc's
    for x, y, rail_y, low in ((LO_VIN_X, LO_Y + 19.33, VIN_Y, LO_Y + 19.33),
                              (LO_VSS_X, LO_Y - 0.75, VSS_Y, bottom)):
        rect(top, "Metal1", LO_X + 19.0, y - 0.5, x + 0.25, y + 0.5)
        stack(top, x, y, 1, 3)
        stack(top, x, rail_y, 1, 3)
        column(top, "Metal3", x, low, rail_y)
    port(top, "Metal3", "VSS", LO_VSS_X, bottom + 0.1)

    # take VIN to the left edge from the input capacitors' tap
    row(top, "Metal3", VIN_Y, left, -20.3)
    port(top, "Metal3", "VIN", left + 0.1, VIN_Y)


def wire_speed(top):
    """NW from ring_lo to teadub_speed, and the speed block's supplies."""

    # take NW off ring_lo's rail onto Metal2, clear of the riser's VSS vias
    x, y = LO_X + 21.45, LO_Y + LO_NW_RAIL
    row(top, "Metal3", y, LO_X + 19.5, x + 0.2, width=0.4)
    cut(top, "Via2", x, y)
    column(top, "Metal2", x, y - 0.15, LO_Y + SPEED_NW_Y + 0.15)
    row(top, "Metal2", LO_Y + SPEED_NW_Y, x - 0.15, SPEED_X + 0.5)
    port(top, "Metal2", "NW", x + 1.0, LO_Y + SPEED_NW_Y)

    # run ring_lo's VSS and VIN rails on into the block
    for y in (LO_Y - 0.75, LO_Y + 19.33):
        rect(top, "Metal1", LO_VIN_X, y - 0.5, SPEED_X + 0.5, y + 0.5)

    # drop VHIGH from sc's rail onto the block's pad
    x = SPEED_X + SPEED_VHIGH_X
    stack(top, x, VHIGH_Y, 1, 3)
    column(top, "Metal3", x, VHIGH_Y, LO_Y + 19.33)


def draw_teadub():
    top = gdstk.Cell("teadub")
    sc, ring_lo, ring_hi = draw_sc(), draw_ring_lo(), draw_ring_hi()
    place(top, sc, 0, 0)
    place(top, ring_lo, LO_X, LO_Y)
    place(top, ring_hi, HI_X, HI_Y)
    speed = draw_speed()
    place(top, speed, SPEED_X, LO_Y)
    (left, bottom), _ = top.bounding_box()
    _, (right, height) = sc.bounding_box()

    wire_phases(top)
    wire_plates(top)
    wire_supplies(top, left, bottom)
    wire_speed(top)

    # keep the speed block inside its area
    (x0, y0), (x1, y1) = speed.bounding_box()
    area_x0, area_y0, area_x1, area_y1 = SPEED_AREA
    if x0 < area_x0 or y0 < area_y0 or x1 > area_x1 or y1 > area_y1:
        raise SystemExit("core: teadub_speed outgrows its area right of ring_lo")

    # bring VHIGH from sc's rail to the top edge
    stack(top, VHIGH_PIN_X, VHIGH_Y, 1, 3)
    column(top, "Metal3", VHIGH_PIN_X, VHIGH_Y, height)
    port(top, "Metal3", "VHIGH", VHIGH_PIN_X, height - 0.1)

    # feed pgood from that riser and from sc's VSS rail
    place(top, draw_pgood(), PG_X, PG_Y)
    row(top, "Metal3", PG_Y - 1.0, VHIGH_PIN_X, PG_X + 7.27)
    column(top, "Metal3", PG_X + 7.12, PG_Y - 1.15, PG_Y + 0.1)
    stack(top, PG_X + 8.8, VSS_Y, 1, 3)
    column(top, "Metal3", PG_X + 8.8, VSS_Y, PG_Y + 0.1)
    rect(top, "Metal3", right - 0.5, PG_Y + 7.8, right, PG_Y + 8.1)
    port(top, "Metal3", "PG", right - 0.1, PG_Y + 7.95)
    return top


# power-good detector

# place the detector's rows by y
PG_RAIL_Y = 1.6
PG_LONG_Y = 3.5
PG_NMOS_Y = 5.7
PG_PMOS_Y = 7.8
PG_WELL_Y = 8.7
PG_MIRROR_Y = 10.3
PG_DIODE_Y = 14.1

# Metal2 tracks between the short rows, and the gate contacts below the NMOS
PG_Y_TRACK = 6.65
PG_X2_TRACK = 7.25
PG_GATE_Y = 5.25

# port columns and the right edge
PG_VHIGH_X = 7.12
PG_VSS_X = 8.8
PG_RIGHT = 23.0


def poly_contact(cell, x, y):
    """Poly pad with one contact and its Metal1 landing at (x, y)."""
    box(cell, "GatPoly", x, y, 0.3, 0.3)
    box(cell, "Cont", x, y, 0.16, 0.16)
    box(cell, "Metal1", x, y, 0.26, 0.26)


def jumper(cell, x, y):
    """Via1 at (x, y) with landings on Metal1 and Metal2."""

    # The Metal1 landing is 0.33 um tall so that a lone one still meets the
    # 0.09 um2 of M1.d.
    box(cell, "Metal1", x, y, 0.29, 0.33)
    cut(cell, "Via1", x, y)
    box(cell, "Metal2", x, y, 0.29, 0.29)


def pgood_references(top):
    """Substrate rail, the zero-VGS pair XR1 and XQ1, and XQ2 under the rail."""
    place(top, device("ptap1", w="21.4u", l="1u"), 0.5, PG_RAIL_Y)

    # place XR1 and XQ1 side by side, drains left
    long_nmos = device("nmos", w="0.15u", l="10u", ng=1)
    for x in (0.5, 11.76):
        place(top, long_nmos, x, PG_LONG_Y)

    # tie their gates down to the rail
    for x in (5.0, 16.0):
        rect(top, "GatPoly", x - 0.15, PG_LONG_Y - 0.6, x + 0.15, PG_LONG_Y - 0.05)
        poly_contact(top, x, PG_LONG_Y - 0.45)
        rect(top, "Metal1", x - 0.13, PG_RAIL_Y + 0.95, x + 0.13, PG_LONG_Y - 0.32)

    # XQ2 hangs mirrored below the rail, so its width grows downward, away
    # from every other shape, and a resized XQ2 still draws a matching layout.
    place(top, device("nmos", w="0.15u", l="3u", ng=1), 18.76, 0.85, x_reflection=True)
    rect(top, "GatPoly", 20.48, 0.9, 20.78, 1.45)
    poly_contact(top, 20.63, 1.3)
    rect(top, "Metal1", 20.5, 1.3, 20.76, PG_RAIL_Y + 0.05)
    rect(top, "Metal1", 18.83, 0.57, 18.99, PG_RAIL_Y + 0.05)

    # run q from XQ2 past the rail end to XQ1
    rect(top, "Metal1", 22.27, 0.57, 22.43, PG_NMOS_Y + 0.3)
    jumper(top, 22.35, PG_NMOS_Y + 0.15)


def pgood_nmos(top):
    """Short NMOS row: limits, Schmitt pull-down, XON and XF."""
    y = PG_NMOS_Y
    short = device("nmos", w="0.15u", l="0.13u", ng=1)
    limit = device("nmos", w="0.15u", l="1u", ng=1)

    # place XNL, XN1, XN2, XN3, XR2, XON and XF
    place(top, limit, 1.9, y)
    place(top, short, 3.95, y)
    place(top, short, 5.07, y)
    place(top, short, 6.4, y)
    place(top, limit, 9.5, y)
    place(top, device("nmos", w="0.6u", l="0.13u", ng=1), 13.0, y)
    place(top, short, 17.5, y)

    # drop the VSS terminals over the long gates to the rail
    for x, top_y in ((2.05, y + 1.13), (9.65, y + 0.28), (13.66, y + 0.6), (18.22, y + 0.28)):
        rect(top, "Metal1", x - 0.08, PG_RAIL_Y + 0.95, x + 0.08, top_y)

    # tie the XNL and XR2 gates to their VSS drops
    for x, drop in ((2.77, 2.05), (10.37, 9.65)):
        rect(top, "GatPoly", x - 0.15, PG_GATE_Y - 0.15, x + 0.15, y - 0.05)
        poly_contact(top, x, PG_GATE_Y)
        rect(top, "Metal1", drop - 0.08, PG_GATE_Y - 0.13, x + 0.13, PG_GATE_Y + 0.13)

    # bridge nl and nm, and take nm on to XN3
    rect(top, "Metal1", 3.41, y + 0.02, 4.18, y + 0.28)
    rect(top, "Metal1", 4.59, y + 0.02, 5.3, y + 0.28)
    for x in (5.22, 6.55):
        jumper(top, x, y + 0.15)
    rect(top, "Metal2", 5.075, y + 0.005, 6.695, y + 0.295)

    # join x1, r1 and x2 to the long pair below
    rect(top, "Metal1", 0.57, PG_LONG_Y + 0.02, 0.73, PG_PMOS_Y + 0.28)
    rect(top, "Metal1", 11.01, PG_LONG_Y + 0.02, 11.17, y + 0.28)
    rect(top, "Metal1", 11.83, PG_LONG_Y + 0.02, 11.99, PG_X2_TRACK)

    # take q from XF over to XQ1's drain column
    jumper(top, 17.65, y + 0.15)
    rect(top, "Metal2", 17.505, y + 0.005, 22.495, y + 0.295)


def pgood_gates(top):
    """Gate straps between the short rows, and the x2 and Y tracks."""
    y = PG_NMOS_Y

    # join the x2 gates of XN1, XN2, XP1 and XP2 on one poly bar
    bar = PG_X2_TRACK
    rect(top, "GatPoly", 2.57, bar - 0.15, 5.57, bar + 0.15)
    for x0, x1 in ((4.32, 4.45), (5.44, 5.57)):
        rect(top, "GatPoly", x0, y + 0.3, x1, bar)
    for x0 in (2.57, 4.57):
        rect(top, "GatPoly", x0, bar, x0 + 1.0, PG_PMOS_Y - 0.05)
    poly_contact(top, 3.0, bar)
    jumper(top, 3.0, bar)
    rect(top, "Metal2", 2.855, bar - 0.15, 11.92, bar + 0.15)
    stack(top, 11.92, bar, 1, 3)

    # Run the Y gates of XN3, XON and XF up into XP3 and XOP. XOP's long gate
    # carries Y between XON and XF.
    for x0 in (6.77, 13.34, 17.87):
        rect(top, "GatPoly", x0, y + 0.3, x0 + 0.13, PG_PMOS_Y - 0.05)

    # tap Y at the XN3 and XON gates and at the XN2 and XP2 drains
    for x in (6.835, 13.405):
        poly_contact(top, x, PG_Y_TRACK)
        jumper(top, x, PG_Y_TRACK)
    rect(top, "Metal1", 5.71, y + 0.02, 5.87, PG_PMOS_Y + 0.28)
    jumper(top, 5.79, PG_Y_TRACK)
    rect(top, "Metal2", 5.645, PG_Y_TRACK - 0.15, 13.55, PG_Y_TRACK + 0.15)

    # Jog the XS gate right to its contact on XNL's VSS drop, clear of x1.
    rect(top, "GatPoly", 0.87, 6.55, 1.0, PG_PMOS_Y - 0.05)
    rect(top, "GatPoly", 0.87, 6.55, 2.2, 6.85)
    poly_contact(top, 2.05, 6.7)


def pgood_pmos(top):
    """Short PMOS row, the VHIGH rail and the mirror pair XD and XM."""
    y = PG_PMOS_Y

    # place XS, XP1, XP2, XP3 and XOP
    place(top, device("pmos", w="0.15u", l="0.13u", ng=1), 0.5, y)
    schmitt = device("pmos", w="0.15u", l="1u", ng=1)
    for x in (2.2, 4.2, 6.2):
        place(top, schmitt, x, y)
    place(top, device("pmos", w="0.15u", l="10u", ng=1), 11.6, y)

    # bridge pm and take it on to XP3
    rect(top, "Metal1", 3.71, y + 0.02, 4.43, y + 0.28)
    for x in (4.35, 6.35):
        jumper(top, x, y + 0.15)
    rect(top, "Metal2", 4.205, y + 0.005, 6.495, y + 0.295)

    # take XP3's drain to the VSS column
    jumper(top, 7.79, y + 0.15)
    rect(top, "Metal2", 7.645, y + 0.005, PG_VSS_X, y + 0.295)
    stack(top, PG_VSS_X, y + 0.15, 2, 3)

    # raise k1 from XS and PG from XOP
    stack(top, 1.22, y + 0.15, 1, 3)
    stack(top, 22.19, y + 0.15, 1, 3)

    # draw the VHIGH rail and tie the XP1 and XOP sources to it
    place(top, device("ntap1", w="22u", l="1u"), 0.5, PG_WELL_Y)
    for x in (2.35, 11.75):
        rect(top, "Metal1", x - 0.08, y + 0.02, x + 0.08, PG_WELL_Y + 0.05)

    # place XD and XM side by side, drains left, and join their implants
    mirror = PG_MIRROR_Y
    place(top, device("pmos", w="0.3u", l="10u", ng=1), 0.5, mirror)
    place(top, device("pmos", w="1.2u", l="10u", ng=1), 11.78, mirror)
    rect(top, "pSD", 11.3, mirror - 0.3, 11.7, mirror + 0.6)
    for x in (11.03, 22.31):
        rect(top, "Metal1", x - 0.08, PG_WELL_Y + 0.03, x + 0.08, mirror + 0.3)
    rect(top, "NWell", 0, 7.0, 22.85, 11.9)

    # land x2 on XM's drain
    rect(top, "Metal3", 11.77, PG_X2_TRACK, 12.07, mirror + 0.15)
    stack(top, 11.92, mirror + 0.15, 1, 3)

    # contact both gates above and strap g from XD's drain to XM's gate
    contact_y = 12.05
    for x, gate_top in ((1.3, mirror + 0.48), (12.6, mirror + 1.38)):
        rect(top, "GatPoly", x - 0.15, gate_top - 0.05, x + 0.15, contact_y + 0.15)
        poly_contact(top, x, contact_y)
        jumper(top, x, contact_y)
    rect(top, "Metal2", 1.155, contact_y - 0.15, 12.745, contact_y + 0.15)
    rect(top, "Metal1", 0.57, contact_y - 0.145, 1.445, contact_y + 0.145)


def pgood_diodes(top):
    """XK0 and XK1, each in a well tied to its own source."""
    y = PG_DIODE_Y

    # place XK0 and XK1, each with a tap above it
    place(top, device("pmos", w="0.15u", l="0.13u", ng=1), 0.58, y)
    place(top, device("pmos", w="0.3u", l="1u", ng=1), 4.4, y)
    tap = device("ntap1", w="1u", l="1u")
    place(top, tap, 0.5, y + 0.9)
    place(top, tap, 5.3, y + 0.9)

    # The wells stand 2.2 um apart and their taps 3.3 um, because ntap1 draws
    # nBuLay, which NBL.d keeps 2.2 um from the other well and NBL.c 3.2 um
    # from the other tap's.
    rect(top, "NWell", 0.2, y - 0.35, 1.8, y + 2.14)
    rect(top, "NWell", 4.0, y - 0.35, 6.6, y + 2.14)

    # run g from XD's drain up to XK0's source and well
    rect(top, "Metal1", 0.57, PG_MIRROR_Y, 0.81, y + 0.95)

    # contact the XK0 gate below and right, and take k0 to XK1
    rect(top, "GatPoly", 0.95, y - 0.7, 1.08, y - 0.05)
    rect(top, "GatPoly", 0.95, y - 0.7, 1.75, y - 0.4)
    poly_contact(top, 1.6, y - 0.55)
    rect(top, "Metal1", 1.22, y - 0.68, 1.38, y + 0.3)
    rect(top, "Metal1", 1.22, y - 0.68, 4.63, y - 0.42)
    rect(top, "Metal1", 4.47, y - 0.68, 4.63, y + 1.2)
    rect(top, "Metal1", 4.47, y + 0.93, 5.4, y + 1.2)

    # contact the XK1 gate below and tie it to the drain
    rect(top, "GatPoly", 5.09, y - 0.7, 5.39, y - 0.1)
    poly_contact(top, 5.24, y - 0.55)
    rect(top, "Metal1", 5.11, y - 0.68, 6.01, y - 0.42)
    rect(top, "Metal1", 5.85, y - 0.68, 6.01, y + 0.3)

    # bring k1 over from XS
    stack(top, 5.93, y - 0.55, 1, 3)
    rect(top, "Metal3", 1.07, PG_PMOS_Y + 0.15, 1.37, y - 0.4)
    rect(top, "Metal3", 1.07, y - 0.7, 6.08, y - 0.4)


def pgood_output(top):
    """XCPG over the mirror, and the port columns."""
    cap_x, cap_y = 16.6, 11.1
    place(top, device("cmim", w="5u", l="5u"), cap_x, cap_y)

    # take the top plate past the sheet to its own Metal5 pad
    exit_x, exit_y = 20.6, 8.9
    rect(top, "TopMetal1", exit_x - 0.82, exit_y - 0.7, exit_x + 0.82, cap_y + 0.5)
    rect(top, "Metal5", exit_x - 0.5, exit_y - 1.0, exit_x + 0.5, exit_y + 1.0)
    box(top, "TopVia1", exit_x, exit_y, 0.42, 0.42)
    stack(top, exit_x, exit_y, 3, 5)

    # run PG from XON up past XOP's drain to the right edge
    stack(top, 13.15, PG_NMOS_Y + 0.3, 1, 3)
    pg_y = PG_PMOS_Y + 0.15
    rect(top, "Metal3", 13.0, PG_NMOS_Y + 0.3, 13.3, pg_y + 0.15)
    rect(top, "Metal3", 13.0, pg_y - 0.15, PG_RIGHT, pg_y + 0.15)
    rect(top, "Metal3", exit_x - 0.15, pg_y, exit_x + 0.15, exit_y)
    port(top, "Metal3", "PG", PG_RIGHT - 0.2, pg_y)

    # take the bottom plate down the VSS column to the rail
    plate_y = 12.8
    stack(top, cap_x - 0.3, plate_y, 3, 5)
    rect(top, "Metal3", PG_VSS_X - 0.15, plate_y - 0.15, cap_x - 0.3, plate_y + 0.15)
    rect(top, "Metal3", PG_VSS_X - 0.15, 0, PG_VSS_X + 0.15, plate_y + 0.15)
    stack(top, PG_VSS_X, PG_RAIL_Y + 0.5, 1, 3)
    port(top, "Metal3", "VSS", PG_VSS_X, 0.2)

    # join XN3's drain to the VHIGH rail and run it to the bottom edge
    stack(top, PG_VHIGH_X, PG_NMOS_Y + 0.15, 1, 3)
    stack(top, PG_VHIGH_X, PG_WELL_Y + 0.5, 1, 3)
    rect(top, "Metal3", PG_VHIGH_X - 0.15, 0, PG_VHIGH_X + 0.15, PG_WELL_Y + 0.7)
    port(top, "Metal3", "VHIGH", PG_VHIGH_X, 0.2)


def draw_pgood():
    top = gdstk.Cell("teadub_pgood")
    pgood_references(top)
    pgood_nmos(top)
    pgood_gates(top)
    pgood_pmos(top)
    pgood_diodes(top)
    pgood_output(top)
    return top


BLOCKS = {
    "teadub_ring_lo": draw_ring_lo,
    "teadub_speed": draw_speed,
    "teadub_ring_hi": draw_ring_hi,
    "teadub_sc": draw_sc,
    "teadub_pgood": draw_pgood,
    "teadub": draw_teadub,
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
