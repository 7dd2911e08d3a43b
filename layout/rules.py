"""Latch-up and wide-metal spacing check"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 drawing layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# wide-line spacing: rule, layer, width above, run above, least space (um)
SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    SPACING += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"
DISC_SIDES = 64
SEARCH_STEP = 0.005


class LayoutError(Exception):
    pass


def load(path, cell_name):
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(4)
    if not head:
        raise LayoutError(f"{path}: file is empty")
    if not (head == GDS_HEADER or head.startswith(GZIP_MAGIC)):
        raise LayoutError(f"{path}: not a GDS stream (bad header {head.hex()})")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read GDS: {str(error).split(' in Layout.read')[0]}")

    # pick the cell
    tops = layout.top_cells()
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
    elif not tops:
        raise LayoutError(f"{path}: library has no top cell")
    elif len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops)[:10])
        raise LayoutError(f"{path}: {len(tops)} top cells ({names}), choose one with --cell")
    else:
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} has no shapes")
    return layout, cell


def read_layers(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(layer, datatype))
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return regions


def disc(radius):
    # Place the vertices on the circle with one at 0 degrees, so the reach along
    # the axes and diagonals is exact and elsewhere short by at most 0.12 %.
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disc(radius))


def latchup(regions, dbu):
    activ = regions["Activ"]
    psd = regions["pSD"]
    digisub = regions["DigiSub"]

    # Derive N+ active and ties as the kit deck does. N+ active is Activ not
    # under pSD or nSD:block, channels under GatPoly included, and a tie is
    # Activ under pSD. Both count only in p-well, which is the layout less
    # NWell, PWell:block and the 1 nm rim inside DigiSub.
    wells = regions["NWell"] + regions["PWell.block"] + (digisub - digisub.sized(-1))
    nplus = activ - (psd + regions["nSD.block"]) - wells
    ties = (activ & psd) - wells

    if nplus.is_empty():
        return 0, "no N+ active outside an n-well"
    if ties.is_empty():
        return nplus.count(), "no substrate tie"

    # Flag every part beyond reach. The deck flags only N+ shapes with no part
    # within 20 um and grows ties in octagon steps, while the rule asks for
    # any portion, so the part beyond a Euclidean 20 um is flagged here.
    reach = round(TIE_REACH / dbu)
    far = beyond(nplus, ties, reach)
    count = nplus.overlapping(far).count()

    # bisect for the farthest N+ point
    if far.is_empty():
        low, high = 0, reach
    else:
        box = (nplus + ties).bbox()
        low, high = reach, math.ceil(math.hypot(box.width(), box.height()))
    while high - low > SEARCH_STEP / dbu:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return count, f"farthest N+ point {high * dbu:.2f} um from a tie"


def spacing(regions, dbu, metal, width, run, space, exclude=None):
    region = regions[metal]
    lines = region - regions[exclude] if exclude else region

    # Keep the wide part as the kit deck does: sizing down and up by half the
    # width drops every part that is not wider than it.
    half = round(width / 2 / dbu)
    wide = lines.sized(-half).sized(half)

    # measure as the deck does, with the run one grid step above the limit
    limit = round(space / dbu)
    projection = round(run / dbu) + 1
    pairs = region.separation_check(wide, limit, metrics=db.Region.Euclidian,
                                    min_projection=projection)

    # Add the space between two wide parts. The deck's shielded separation
    # does not see a wide line whose facing edge is itself wide, so two wide
    # lines 0.2 um apart would otherwise pass M1.e.
    pairs += wide.space_check(limit, metrics=db.Region.Euclidian, min_projection=projection)
    if pairs.is_empty():
        return 0, f"no space under {space:g} um beside a line wider than {width:g} um"

    markers = pairs.polygons(1).merged()
    closest = min(pair.distance() for pair in pairs.each()) * dbu
    return markers.count(), f"closest {closest:.3f} um beside a line wider than {width:g} um"


def check(layout, cell):
    regions = read_layers(layout, cell)
    yield ("LU.b", *latchup(regions, layout.dbu))
    for rule, metal, width, run, space in SPACING:
        # leave inductors out of TM2.bR
        exclude = "IND" if metal == "TopMetal2" else None
        yield (rule, *spacing(regions, layout.dbu, metal, width, run, space, exclude))


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules on GDS files.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args()

    failed_files = 0
    unreadable = 0
    total = 0
    for path in arguments.gds:
        print(f"== {path}", flush=True)
        try:
            layout, cell = load(path, arguments.cell)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr, flush=True)
            print("unreadable, no rule checked", flush=True)
            unreadable += 1
            continue

        print(f"cell {cell.name}, dbu {layout.dbu:g} um", flush=True)
        violations = 0
        for rule, count, figure in check(layout, cell):
            plural = "violation" if count == 1 else "violations"
            print(f"{rule}: {count} {plural}, {figure}", flush=True)
            violations += count
        total += violations
        failed_files += violations > 0

    verdict = "PASS" if unreadable == 0 and total == 0 else "FAIL"
    print(f"summary: {verdict}, {total} violations in {failed_files} of "
          f"{len(arguments.gds)} files, {unreadable} unreadable", flush=True)
    if unreadable:
        return 2
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
