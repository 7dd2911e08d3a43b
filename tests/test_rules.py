"""Layout rule check on small drawn layouts"""

import math
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "rules.py"

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

# substrate tie at the origin: 2 x 2 um Activ under pSD
TIE = [(ACTIV, 0, 0, 2, 2), (PSD, -0.5, -0.5, 2.5, 2.5)]


def draw(cell, boxes):
    for (layer, datatype), x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def write(folder, boxes, name="case.gds"):
    library = gdstk.Library()
    draw(library.new_cell("top"), boxes)
    path = folder / name
    library.write_gds(path)
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=300)
    rules = {}
    for line in result.stdout.splitlines():
        found = re.match(r"([\w.]+): (\d+) violations?, (.*)", line)
        if found:
            number = re.search(r"(\d+\.\d+) um", found.group(3))
            rules[found.group(1)] = (int(found.group(2)), float(number.group(1)) if number else None)
    print(result.stdout.strip())
    if result.stderr:
        print(result.stderr.strip())
    return result, rules


def expect_only(rules, failing):
    for rule, (count, _) in rules.items():
        assert (count > 0) == (rule in failing), f"{rule} reports {count} violations"


# latch-up


def test_tie_30um_away_fails(tmp_path):
    print("checks: N+ area 30 um from the only tie, farthest point at 32 um")
    result, rules = run(write(tmp_path, TIE + [(ACTIV, 32, 0, 34, 2)]))
    assert result.returncode == 1
    assert rules["LU.b"][0] == 1
    assert rules["LU.b"][1] == pytest.approx(32.0, abs=0.05)
    assert "summary: FAIL" in result.stdout


def test_tie_5um_away_passes(tmp_path):
    print("checks: N+ area 5 um from a tie, farthest point at 7 um")
    result, rules = run(write(tmp_path, TIE + [(ACTIV, 7, 0, 9, 2)]))
    assert result.returncode == 0, result.stderr
    assert rules["LU.b"] == (0, pytest.approx(7.0, abs=0.05))
    assert "summary: PASS" in result.stdout


def test_diagonal_distance_is_euclidean(tmp_path):
    print("checks: N+ corner 17 um across and up from the tie corner lies 24.04 um away")
    result, rules = run(write(tmp_path, TIE + [(ACTIV, 17, 17, 19, 19)]))
    assert result.returncode == 1
    assert rules["LU.b"][0] == 1
    assert rules["LU.b"][1] == pytest.approx(17 * math.sqrt(2), rel=2e-3)


def test_nplus_part_beyond_reach_fails(tmp_path):
    print("checks: an N+ strip from 10 um to 40 um is flagged for its far part")
    result, rules = run(write(tmp_path, TIE + [(ACTIV, 10, 0, 40, 2)]))
    assert result.returncode == 1
    assert rules["LU.b"][0] == 1
    assert rules["LU.b"][1] == pytest.approx(38.0, abs=0.05)


def test_gate_channel_counts_as_nplus(tmp_path):
    print("checks: GatPoly over the far end of an N+ area, 20.5 um from the tie")
    boxes = TIE + [(ACTIV, 17, 0, 22.5, 2), (GATPOLY, 21.8, -0.5, 22.5, 2.5)]
    result, rules = run(write(tmp_path, boxes))
    assert rules["LU.b"] == (1, pytest.approx(20.5, abs=0.05))


def test_nplus_in_nwell_not_counted(tmp_path):
    print("checks: N+ area 30 um from the tie but inside an n-well")
    boxes = TIE + [(ACTIV, 32, 0, 34, 2), (NWELL, 31, -1, 35, 3)]
    result, rules = run(write(tmp_path, boxes))
    assert result.returncode == 0, result.stderr
    assert rules["LU.b"][0] == 0


def test_pplus_in_nwell_is_no_tie(tmp_path):
    print("checks: P+ active inside an n-well does not tie the substrate")
    boxes = TIE + [(NWELL, -1, -1, 3, 3), (ACTIV, 7, 0, 9, 2)]
    result, rules = run(write(tmp_path, boxes))
    assert result.returncode == 1
    assert rules["LU.b"][0] == 1
    assert "no substrate tie" in result.stdout


def test_tie_in_child_cell(tmp_path):
    print("checks: a tie drawn in a placed child cell is found")
    library = gdstk.Library()
    tap = library.new_cell("tap")
    draw(tap, TIE)
    top = library.new_cell("top")
    top.add(gdstk.Reference(tap, (10, 0)))
    draw(top, [(ACTIV, 17, 0, 19, 2)])
    path = tmp_path / "child.gds"
    library.write_gds(path)
    result, rules = run(path)
    assert result.returncode == 0, result.stderr
    assert rules["LU.b"] == (0, pytest.approx(7.0, abs=0.05))


# wide-line spacing


def pair(layer, width, length, gap, neighbour=0.2, shift=0.0):
    return [(layer, 0, 0, width, length),
            (layer, width + gap, shift, width + gap + neighbour, length + shift)]


@pytest.mark.parametrize("gap, count", [(0.2, 1), (0.25, 0)])
def test_metal1_wide_line(tmp_path, gap, count):
    print(f"checks: 0.5 um Metal1 line, 5 um long, neighbour at {gap} um")
    result, rules = run(write(tmp_path, pair(METAL[1], 0.5, 5, gap)))
    expect_only(rules, {"M1.e"} if count else set())
    if count:
        assert rules["M1.e"] == (1, pytest.approx(gap, abs=1e-3))
    assert result.returncode == (1 if count else 0)


@pytest.mark.parametrize("overlap, count", [(0.8, 0), (1.0, 0), (1.2, 1)])
def test_metal1_parallel_run(tmp_path, overlap, count):
    print(f"checks: neighbour at 0.2 um beside a wide Metal1 line over {overlap} um")
    boxes = pair(METAL[1], 0.5, 5, 0.2, shift=5 - overlap)
    result, rules = run(write(tmp_path, boxes))
    assert rules["M1.e"][0] == count
    assert result.returncode == (1 if count else 0)


@pytest.mark.parametrize("number", [2, 3, 4, 5])
@pytest.mark.parametrize("width, count", [(0.4, 1), (0.35, 0)])
def test_metaln_wide_line(tmp_path, number, width, count):
    print(f"checks: {width} um Metal{number} line with a neighbour at 0.23 um")
    result, rules = run(write(tmp_path, pair(METAL[number], width, 5, 0.23)))
    expect_only(rules, {f"M{number}.e"} if count else set())
    if count:
        assert rules[f"M{number}.e"] == (1, pytest.approx(0.23, abs=1e-3))


@pytest.mark.parametrize("gap, count", [(0.5, 1), (0.7, 0)])
def test_metal3_very_wide_line(tmp_path, gap, count):
    print(f"checks: 12 um Metal3 line, 20 um long, neighbour at {gap} um")
    result, rules = run(write(tmp_path, pair(METAL[3], 12, 20, gap, neighbour=0.3)))
    expect_only(rules, {"M3.f"} if count else set())
    if count:
        assert rules["M3.f"] == (1, pytest.approx(gap, abs=1e-3))


@pytest.mark.parametrize("gap, count", [(4, 1), (5.5, 0)])
def test_topmetal2_wide_line(tmp_path, gap, count):
    print(f"checks: 6 um TopMetal2 line, 60 um long, neighbour at {gap} um")
    result, rules = run(write(tmp_path, pair(TOPMETAL2, 6, 60, gap, neighbour=2)))
    expect_only(rules, {"TM2.bR"} if count else set())
    if count:
        assert rules["TM2.bR"] == (1, pytest.approx(gap, abs=1e-3))


def test_topmetal2_inductor_exempt(tmp_path):
    print("checks: a wide TopMetal2 line under IND is not checked for TM2.bR")
    boxes = pair(TOPMETAL2, 6, 60, 4, neighbour=2) + [(IND, -1, -1, 7, 61)]
    result, rules = run(write(tmp_path, boxes))
    assert rules["TM2.bR"][0] == 0


def test_two_wide_lines(tmp_path):
    print("checks: two 0.5 um Metal1 lines 0.2 um apart")
    result, rules = run(write(tmp_path, pair(METAL[1], 0.5, 5, 0.2, neighbour=0.5)))
    assert rules["M1.e"] == (1, pytest.approx(0.2, abs=1e-3))


def test_narrow_tail_of_wide_shape(tmp_path):
    print("checks: a neighbour at 0.2 um beside the narrow tail of a wide Metal1 shape")
    boxes = [(METAL[1], 0, 0, 0.5, 5), (METAL[1], 0, 5, 0.2, 10), (METAL[1], 0.4, 5.5, 0.6, 10)]
    result, rules = run(write(tmp_path, boxes))
    assert rules["M1.e"][0] == 0
    assert result.returncode == 0


# several files


def test_one_bad_file_fails_the_run(tmp_path):
    print("checks: a clean file and a failing file give a failing summary")
    clean = write(tmp_path, TIE + [(ACTIV, 7, 0, 9, 2)], "clean.gds")
    failing = write(tmp_path, pair(METAL[1], 0.5, 5, 0.2), "failing.gds")
    result, _ = run(clean, failing)
    assert result.returncode == 1
    assert result.stdout.count("== ") == 2
    assert "1 violations in 1 of 2 files" in result.stdout


# unusable input


def expect_refused(result, message):
    assert result.returncode not in (0, 1)
    assert message in result.stderr
    assert "PASS" not in result.stdout


def test_missing_file(tmp_path):
    print("checks: a missing file fails")
    result, _ = run(tmp_path / "absent.gds")
    expect_refused(result, "no such file")


def test_zero_byte_file(tmp_path):
    print("checks: a zero-byte file fails")
    path = tmp_path / "zero.gds"
    path.write_bytes(b"")
    result, _ = run(path)
    expect_refused(result, "file is empty")


def test_garbled_file(tmp_path):
    print("checks: a file of garbled bytes fails")
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(7, 256)) * 16)
    result, _ = run(path)
    expect_refused(result, "not a GDS stream")


def test_garbled_after_header(tmp_path):
    print("checks: a GDS header followed by garbled bytes fails")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 256)) * 16)
    result, _ = run(path)
    expect_refused(result, "cannot read GDS")


def test_truncated_file(tmp_path):
    print("checks: a GDS cut in half fails")
    path = write(tmp_path, pair(METAL[1], 0.5, 5, 0.25) * 20)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    result, _ = run(path)
    expect_refused(result, "cannot read GDS")


def test_empty_library(tmp_path):
    print("checks: a library with no cell fails")
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(path)
    result, _ = run(path)
    expect_refused(result, "no top cell")


def test_empty_cell(tmp_path):
    print("checks: a top cell with no shapes fails")
    result, _ = run(write(tmp_path, []))
    expect_refused(result, "has no shapes")


def test_several_top_cells(tmp_path):
    print("checks: two top cells without --cell fail, and --cell picks one")
    library = gdstk.Library()
    draw(library.new_cell("first"), TIE + [(ACTIV, 7, 0, 9, 2)])
    draw(library.new_cell("second"), pair(METAL[1], 0.5, 5, 0.2))
    path = tmp_path / "two.gds"
    library.write_gds(path)
    result, _ = run(path)
    expect_refused(result, "2 top cells")
    result, rules = run(path, "--cell", "first")
    assert result.returncode == 0, result.stderr
    result, _ = run(path, "--cell", "third")
    expect_refused(result, "no cell named third")
